// Lock detector: counts 16-clk windows with the divider running and no PFD pulse.
module ks_lock_detect (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,             // low clears the count
    input  logic       pulse_seen,
    input  logic       divider_active,
    output logic [2:0] quiet_windows,   // saturates at 7
    output logic       lost             // one clk at the end of a window with a pulse or no divider
);

    logic [3:0] tick;
    logic       pulsed;
    logic       running;
    logic       bad;

    assign bad = pulsed || pulse_seen || !(running || divider_active);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            tick          <= '0;
            pulsed        <= 1'b0;
            running       <= 1'b0;
            quiet_windows <= '0;
            lost          <= 1'b0;
        end else if (!run) begin
            tick          <= '0;
            pulsed        <= 1'b0;
            running       <= 1'b0;
            quiet_windows <= '0;
            lost          <= 1'b0;
        end else begin
            tick <= tick + 4'd1;
            lost <= 1'b0;

            if (tick == 4'd15) begin
                pulsed  <= 1'b0;
                running <= 1'b0;
                lost    <= bad;
                if (bad)                        quiet_windows <= '0;
                else if (quiet_windows != 3'd7) quiet_windows <= quiet_windows + 3'd1;
            end else begin
                if (pulse_seen)     pulsed  <= 1'b1;
                if (divider_active) running <= 1'b1;
            end
        end

endmodule
