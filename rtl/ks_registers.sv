// Register block: control, status, band, window and the last count.
module ks_registers (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic       enable,
    output logic       manual,
    output logic       force_acquire,   // one clk
    output logic [3:0] manual_band,
    input  logic [2:0] state,
    input  logic       lock,
    input  logic       calfail,
    input  logic [1:0] retries,
    input  logic [3:0] band,
    input  logic [7:0] window,
    input  logic [9:0] last_count
);

    localparam logic [3:0] CONTROL    = 4'h0;
    localparam logic [3:0] STATUS     = 4'h1;
    localparam logic [3:0] BAND       = 4'h2;
    localparam logic [3:0] WINDOW     = 4'h3;
    localparam logic [3:0] COUNT_LOW  = 4'h4;
    localparam logic [3:0] COUNT_HIGH = 4'h5;

    logic [7:0] count_low;
    logic [1:0] count_high;

    assign count_low  = last_count[7:0];
    assign count_high = last_count[9:8];

    // WRITE
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            enable        <= 1'b1;
            manual        <= 1'b0;
            force_acquire <= 1'b0;
            manual_band   <= 4'd8;
        end else begin
            force_acquire <= 1'b0;
            if (reg_we && reg_addr == CONTROL) begin
                enable        <= reg_wdata[0];
                manual        <= reg_wdata[1];
                force_acquire <= reg_wdata[2];
            end
            if (reg_we && reg_addr == BAND) manual_band <= reg_wdata[3:0];
        end

    // READ
    always_comb
        case (reg_addr)
            CONTROL:    reg_rdata = {6'b0, manual, enable};
            STATUS:     reg_rdata = {1'b0, retries, calfail, lock, state};
            BAND:       reg_rdata = {manual_band, band};
            WINDOW:     reg_rdata = window;
            COUNT_LOW:  reg_rdata = count_low;
            COUNT_HIGH: reg_rdata = {6'b0, count_high};
            default:    reg_rdata = 8'h00;
        endcase

endmodule
