// Catches a PFD output pulse of any width and shows it in the clk domain.
module ks_pulse_catch (
    input  logic clk,
    input  logic rst_n,
    input  logic pulse,
    output logic seen          // high for one clk for each clk period with a pulse
);

    logic flag;

    // Set by the pulse itself, so a pulse shorter than a clk period is not lost.
    // The first synchroniser stage samples the flag on the same edge that clears it.
    always_ff @(posedge clk or posedge pulse)
        if (pulse) flag <= 1'b1;
        else       flag <= 1'b0;

    ks_sync sync (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (flag),
        .q     (seen)
    );

endmodule
