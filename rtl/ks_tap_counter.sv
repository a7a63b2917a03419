// Ripple counter of TAP16 rising edges while a window from the clk domain is open.
module ks_tap_counter #(
    parameter int WIDTH = 10
) (
    input  logic             tap16,
    input  logic             rst_n,
    input  logic             clear,   // clk domain, high only while the window is closed
    input  logic             gate,    // clk domain
    output logic [WIDTH-1:0] count
);

    logic gate_meta;
    logic gate_tap;
    logic first;
    wire  [WIDTH-1:0] stage;

    // WINDOW INTO THE TAP16 DOMAIN
    always_ff @(posedge tap16 or negedge rst_n)
        if (!rst_n) begin
            gate_meta <= 1'b0;
            gate_tap  <= 1'b0;
        end else begin
            gate_meta <= gate;
            gate_tap  <= gate_meta;
        end

    // FIRST STAGE
    always_ff @(posedge tap16 or posedge clear)
        if (clear)         first <= 1'b0;
        else if (gate_tap) first <= ~first;

    assign stage[0] = first;

    // RIPPLE STAGES
    for (genvar bit_index = 1; bit_index < WIDTH; bit_index++) begin : ripple
        logic toggle;

        always_ff @(negedge stage[bit_index - 1] or posedge clear)
            if (clear) toggle <= 1'b0;
            else       toggle <= ~toggle;

        assign stage[bit_index] = toggle;
    end

    assign count = stage;

endmodule
