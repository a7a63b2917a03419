// Band search: binary search on TAP16 counts, then a walk to the neighbour band, keeping the nearer count.
// It runs only while the sequencer holds run high, and aborts to idle with the counter cleared when run falls.
module ks_band_search #(
    parameter int SETTLE_CLK = 4,   // 5 clk, above the vco band_settle_ns
    parameter int READ_CLK   = 3,   // two TAP16 edges and the ripple, at the slowest TAP16
    parameter int TOLERANCE  = 5,   // counts in 128 clk, about 1 % of the target
    parameter int WALK_MAX   = 3    // covers a wrong early decision
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,     // high while the sequencer's own search runs; low aborts it
    input  logic       start,   // one clk, with run: starts a new search from any phase
    input  logic [9:0] count,
    output logic       counter_clear,
    output logic       gate,
    output logic [3:0] band,
    output logic       done,
    output logic       fail,
    output logic [9:0] last_count,
    output logic [7:0] window
);

    typedef enum logic [2:0] {IDLE, SETTLE, COUNT, READ, DECIDE} phase_t;

    localparam logic [2:0] WALK = 3'd4;

    phase_t phase;
    logic [7:0] timer;
    logic [2:0] step;                 // binary steps 0-3, then the walk
    logic [3:0] result;
    logic [3:0] best_band;
    logic signed [10:0] best_error;
    logic [1:0] walks;

    // COUNT AGAINST TARGET
    // TAP16 runs at twice the reference and clk at half, so the target is four counts a clk.
    logic signed [10:0] error;
    logic faster;
    logic [3:0] bit_mask;
    logic [3:0] result_next;
    logic [3:0] neighbour;
    logic at_end;
    logic crossed;
    logic nearer;
    logic [10:0] error_size;
    logic [10:0] best_size;

    localparam logic [10:0] LIMIT = 11'(TOLERANCE);

    function automatic logic [10:0] magnitude(input logic signed [10:0] value);
        return value < 0 ? -value : value;
    endfunction

    assign error       = $signed({1'b0, last_count}) - $signed({1'b0, window, 2'b00});
    assign faster      = error > 0;                    // more bank capacitance needed
    assign bit_mask    = 4'b1000 >> step;
    assign result_next = faster ? band : result;
    assign neighbour   = faster ? band + 4'd1 : band - 4'd1;
    assign at_end      = faster ? band == 4'd15 : band == 4'd0;
    assign crossed     = error == 0 || faster != (best_error > 0);
    assign error_size  = magnitude(error);
    assign best_size   = magnitude(best_error);
    assign nearer      = error_size < best_size;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase         <= IDLE;
            timer         <= '0;
            step          <= '0;
            result        <= '0;
            band          <= 4'd8;
            best_band     <= 4'd8;
            best_error    <= '0;
            walks         <= '0;
            counter_clear <= 1'b1;
            gate          <= 1'b0;
            done          <= 1'b0;
            fail          <= 1'b0;
            last_count    <= '0;
            window        <= 8'd16;
        end else begin
            done <= 1'b0;
            fail <= 1'b0;

            if (!run) begin
                // ABORT: the sequencer left SEARCH, so no result of this search may reach it.
                // The band stays, since ACQUIRE and LOCKED use it with run low.
                phase         <= IDLE;
                timer         <= '0;
                step          <= '0;
                walks         <= '0;
                gate          <= 1'b0;
                counter_clear <= 1'b1;
            end else if (start) begin
                step          <= '0;
                result        <= '0;
                band          <= 4'd8;
                walks         <= '0;
                window        <= 8'd16;
                gate          <= 1'b0;
                counter_clear <= 1'b1;
                timer         <= 8'(SETTLE_CLK);
                phase         <= SETTLE;
            end else case (phase)
                IDLE: ;

                // BAND SETTLING, COUNTER CLEARED
                SETTLE: begin
                    if (timer == 8'd1) counter_clear <= 1'b0;
                    if (timer == 8'd0) begin
                        gate  <= 1'b1;
                        timer <= window - 8'd1;
                        phase <= COUNT;
                    end else begin
                        timer <= timer - 8'd1;
                    end
                end

                // WINDOW OPEN
                COUNT:
                    if (timer == 8'd0) begin
                        gate  <= 1'b0;
                        timer <= 8'(READ_CLK - 1);
                        phase <= READ;
                    end else begin
                        timer <= timer - 8'd1;
                    end

                // WINDOW CLOSED, COUNT COMES TO REST
                READ:
                    if (timer == 8'd0) begin
                        last_count    <= count;
                        counter_clear <= 1'b1;
                        phase         <= DECIDE;
                    end else begin
                        timer <= timer - 8'd1;
                    end

                DECIDE:
                    if (step != WALK && step != 3'd3) begin
                        result <= result_next;
                        band   <= result_next | (bit_mask >> 1);
                        step   <= step + 3'd1;
                        window <= window << 1;
                        timer  <= 8'(SETTLE_CLK);
                        phase  <= SETTLE;
                    end else if (step == 3'd3) begin
                        // last binary step: its band starts the walk
                        best_band  <= band;
                        best_error <= error;
                        if (error == 0 || at_end) begin
                            done  <= error_size <= LIMIT;
                            fail  <= error_size > LIMIT;
                            phase <= IDLE;
                        end else begin
                            band  <= neighbour;
                            walks <= 2'd1;
                            step  <= WALK;
                            timer <= 8'(SETTLE_CLK);
                            phase <= SETTLE;
                        end
                    end else if (crossed) begin
                        // target lies between this band and the best so far
                        if (!nearer) band <= best_band;
                        done  <= (nearer ? error_size : best_size) <= LIMIT;
                        fail  <= (nearer ? error_size : best_size) > LIMIT;
                        phase <= IDLE;
                    end else begin
                        // still on the same side: step on
                        best_band  <= band;
                        best_error <= error;
                        if (walks == 2'(WALK_MAX) || at_end) begin
                            done  <= error_size <= LIMIT;
                            fail  <= error_size > LIMIT;
                            phase <= IDLE;
                        end else begin
                            band  <= neighbour;
                            walks <= walks + 2'd1;
                            timer <= 8'(SETTLE_CLK);
                            phase <= SETTLE;
                        end
                    end

                default: phase <= IDLE;
            endcase
        end

endmodule
