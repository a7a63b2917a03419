// Reset test: every output of the logic is known from the moment reset is applied.
`timescale 1ns / 1ps
module reset_tb;

    logic       clk = 1'b0;
    logic       rst_n;                   // unknown until the first reset
    logic       tap16 = 1'b0;
    logic       divck = 1'b0;
    logic       pfd_up = 1'b0;
    logic       pfd_dn = 1'b0;
    logic [3:0] reg_addr = 4'h0;
    logic [7:0] reg_wdata = 8'h00;
    logic       reg_we = 1'b0;
    logic [7:0] reg_rdata;
    logic [3:0] band;
    logic       preset;
    logic       fllen;
    logic       ssen;
    logic       dzsel;
    logic       div_rst;
    logic       lock;
    logic       calfail;

    logic [8:0] unknown = '0;            // one flag for each output port

    ks_logic dut (.*);

    // CLOCKS: CKLOG, TAP16 and DIVCK near their rates
    always #8.163 clk = ~clk;
    always #2.041 tap16 = ~tap16;
    always #4.082 divck = ~divck;

    task automatic check();
        unknown[0] |= $isunknown(band);
        unknown[1] |= $isunknown(preset);
        unknown[2] |= $isunknown(fllen);
        unknown[3] |= $isunknown(ssen);
        unknown[4] |= $isunknown(dzsel);
        unknown[5] |= $isunknown(div_rst);
        unknown[6] |= $isunknown(lock);
        unknown[7] |= $isunknown(calfail);
        for (int address = 0; address < 16; address++) begin
            reg_addr = address[3:0];
            #0.1;
            unknown[8] |= $isunknown(reg_rdata);
        end
    endtask

    initial begin
        #5 rst_n = 1'b0;

        // Asynchronous assertion: known before any clock edge in reset.
        #1 check();
        repeat (4) @(negedge clk) check();

        rst_n = 1'b1;
        repeat (8) @(negedge clk) check();

        // PFD pulses just after reset must not make anything unknown.
        pfd_up = 1'b1;
        #0.2 pfd_up = 1'b0;
        repeat (4) @(negedge clk) check();

        $display("reset_unknown = %0d", $countones(unknown));
        if (unknown != 0) $fatal(1, "outputs unknown after reset: %b (rdata, calfail, lock, div_rst, dzsel, ssen, fllen, preset, band)", unknown);
        $finish;
    end

endmodule
