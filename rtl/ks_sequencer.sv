// Start-up sequencer: band search, frequency acquisition, hand-over to the sub-sampling loop, lock.
module ks_sequencer #(
    parameter int PRESET_CLK        = 64,    // filter preset settles within 1 us
    parameter int DIVIDER_RESET_CLK = 2,
    parameter int ACQUIRE_QUIET     = 2,     // quiet windows before the hand-over
    parameter int LOCK_QUIET        = 7,     // quiet windows before lock
    parameter int ACQUIRE_CLK       = 512,   // time-out, twice the FLL budget
    parameter int HANDOVER_CLK      = 256,   // time-out, twice the hand-over budget
    parameter int RETRIES           = 3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       manual,
    input  logic       force_acquire,
    input  logic       search_done,
    input  logic       search_fail,
    input  logic [2:0] quiet_windows,
    input  logic       lost,
    output logic [2:0] state,
    output logic       search_start,
    output logic       search_run,      // the search started here is still wanted
    output logic       detect_run,
    output logic [1:0] retries,
    output logic       preset,
    output logic       fllen,
    output logic       ssen,
    output logic       dzsel,
    output logic       div_rst,
    output logic       lock,
    output logic       calfail
);

    localparam logic [2:0] RESET    = 3'd0;
    localparam logic [2:0] SEARCH   = 3'd1;
    localparam logic [2:0] ACQUIRE  = 3'd2;
    localparam logic [2:0] HANDOVER = 3'd3;
    localparam logic [2:0] LOCKED   = 3'd4;
    localparam logic [2:0] FAIL     = 3'd5;

    logic [9:0] timer;
    logic [1:0] hold;
    logic       searching;
    logic       timed_out;

    assign timed_out  = timer == 10'd0;
    assign search_run = searching && state == SEARCH;

    // STATE
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state        <= RESET;
            timer        <= '0;
            hold         <= '0;
            searching    <= 1'b0;
            search_start <= 1'b0;
            detect_run   <= 1'b0;
            retries      <= '0;
            div_rst      <= 1'b1;
        end else begin
            search_start <= 1'b0;

            if (!enable) begin
                state      <= RESET;
                searching  <= 1'b0;
                detect_run <= 1'b0;
                retries    <= '0;
                div_rst    <= 1'b1;
            end else begin
                case (state)
                    RESET: begin
                        state   <= SEARCH;
                        timer   <= 10'(PRESET_CLK);
                        div_rst <= 1'b0;
                    end

                    // Dividers run during the search, because TAP16 comes from them. searching is set
                    // only here with the start and cleared on every way out of SEARCH, and search_run
                    // is high only with it in SEARCH: the band search aborts whenever SEARCH is left,
                    // and only the search started here can end it (R4-8).
                    SEARCH:
                        if (searching) begin
                            if (search_done || search_fail) searching <= 1'b0;
                            if (search_done) begin
                                state   <= ACQUIRE;
                                timer   <= 10'(ACQUIRE_CLK);
                                hold    <= 2'(DIVIDER_RESET_CLK - 1);
                                div_rst <= 1'b1;
                            end else if (search_fail) begin
                                state   <= FAIL;
                                div_rst <= 1'b1;
                            end
                        end else if (!timed_out) begin
                            timer <= timer - 10'd1;
                        end else if (manual) begin
                            state   <= ACQUIRE;
                            timer   <= 10'(ACQUIRE_CLK);
                            hold    <= 2'(DIVIDER_RESET_CLK - 1);
                            div_rst <= 1'b1;
                        end else begin
                            search_start <= 1'b1;
                            searching    <= 1'b1;
                        end

                    // The dividers and the PFD restart together, so the FLL begins from a known phase.
                    ACQUIRE:
                        if (div_rst) begin
                            if (hold == 2'd0) div_rst <= 1'b0;
                            else              hold    <= hold - 2'd1;
                        end else begin
                            detect_run <= 1'b1;
                            if (detect_run && quiet_windows >= 3'(ACQUIRE_QUIET)) begin
                                state      <= HANDOVER;
                                timer      <= 10'(HANDOVER_CLK);
                                detect_run <= 1'b0;
                            end else if (timed_out) begin
                                detect_run <= 1'b0;
                                if (retries == 2'(RETRIES)) begin
                                    state   <= FAIL;
                                    div_rst <= 1'b1;
                                end else begin
                                    retries <= retries + 2'd1;
                                    state   <= SEARCH;
                                    timer   <= 10'(PRESET_CLK);
                                end
                            end else begin
                                timer <= timer - 10'd1;
                            end
                        end

                    HANDOVER: begin
                        detect_run <= 1'b1;
                        if (detect_run && quiet_windows >= 3'(LOCK_QUIET)) begin
                            state   <= LOCKED;
                            retries <= '0;
                        end else if (timed_out) begin
                            detect_run <= 1'b0;
                            if (retries == 2'(RETRIES)) begin
                                state   <= FAIL;
                                div_rst <= 1'b1;
                            end else begin
                                retries <= retries + 2'd1;
                                state   <= SEARCH;
                                timer   <= 10'(PRESET_CLK);
                            end
                        end else begin
                            timer <= timer - 10'd1;
                        end
                    end

                    // Loss of lock hands the phase back to the FLL without a divider reset.
                    LOCKED:
                        if (lost || force_acquire) begin
                            state      <= ACQUIRE;
                            timer      <= 10'(ACQUIRE_CLK);
                            detect_run <= 1'b0;
                        end

                    FAIL: ;

                    default: state <= RESET;
                endcase
            end
        end

    // OUTPUTS
    // Registered, so the analog controls never see a decoding glitch.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            preset  <= 1'b1;
            fllen   <= 1'b0;
            ssen    <= 1'b0;
            dzsel   <= 1'b0;
            lock    <= 1'b0;
            calfail <= 1'b0;
        end else begin
            preset  <= state == RESET || state == SEARCH || state == FAIL;
            fllen   <= state == ACQUIRE || state == HANDOVER;
            ssen    <= state == HANDOVER || state == LOCKED;
            dzsel   <= state == HANDOVER || state == LOCKED;
            lock    <= state == LOCKED;
            calfail <= state == FAIL;
        end

endmodule
