// Shows in the clk domain that DIVCK is running.
module ks_activity (
    input  logic clk,
    input  logic rst_n,
    input  logic edge_in,
    output logic active          // high for one clk after each eighth edge seen
);

    logic [2:0] stage;
    logic       last;
    logic       stage_sync;

    // DIVIDE BY EIGHT
    // DIVCK runs at the reference, twice the clk rate, so it is divided before sampling.
    always_ff @(posedge edge_in or negedge rst_n)
        if (!rst_n) stage[0] <= 1'b0;
        else        stage[0] <= ~stage[0];

    for (genvar bit_index = 1; bit_index < 3; bit_index++) begin : ripple
        always_ff @(negedge stage[bit_index - 1] or negedge rst_n)
            if (!rst_n) stage[bit_index] <= 1'b0;
            else        stage[bit_index] <= ~stage[bit_index];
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
