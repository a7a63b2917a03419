// Shows in the clk domain that DIVCK is running.
module ks_activity (
    input  logic clk,
    input  logic rst_n,
    input  logic edge_in,
    output logic active          // high for one clk after each eighth edge seen
);

    logic       first;
    wire  [2:0] stage;
    logic       last;
    logic       stage_sync;

    // DIVIDE BY EIGHT
    // DIVCK runs at the reference, twice the clk rate, so it is divided before sampling.
    always_ff @(posedge edge_in or negedge rst_n)
        if (!rst_n) first <= 1'b0;
        else        first <= ~first;

    assign stage[0] = first;

    for (genvar bit_index = 1; bit_index < 3; bit_index++) begin : ripple
        logic toggle;

        always_ff @(negedge stage[bit_index - 1] or negedge rst_n)
            if (!rst_n) toggle <= 1'b0;
            else        toggle <= ~toggle;

        assign stage[bit_index] = toggle;
    end

    // CHANGE DETECT
    ks_sync sync (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (stage[2]),
        .q     (stage_sync)
    );

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            last   <= 1'b0;
            active <= 1'b0;
        end else begin
            last   <= stage_sync;
            active <= stage_sync != last;
        end

endmodule
