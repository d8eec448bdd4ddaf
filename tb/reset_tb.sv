// Reset test: every output bit must be 0 or 1 in reset, just after it, and a few edges later
`timescale 1ps / 1fs
module reset_tb;

    logic        clk_ref = 1'b0;
    logic        div_clk = 1'b0;
    logic        rst_n;
    logic        above = 1'b0;
    logic        below = 1'b0;
    logic        lock_sample = 1'b0;
    logic        reg_wr = 1'b0;
    logic [1:0]  reg_addr = 2'd1;
    logic [15:0] reg_wdata = 16'd0;
    logic [15:0] reg_rdata;
    logic [3:0]  band;
    logic        boost, cp_en, hold, shunt, pre, div_rst, pfd_rst, lock, lol, cal_fail;
    logic [1:0]  hsel, nsel;

    dewfall_ctrl dut (.*);

    logic [33:0] outputs;
    assign outputs = {reg_rdata, band, boost, cp_en, hold, shunt, pre, hsel, div_rst, pfd_rst,
                      nsel, lock, lol, cal_fail};

    integer unknown = 0;
    integer looks = 0;

    task automatic look(input string when);
        integer count = 0;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                count++;
        if (count != 0)
            $display("%s: %0d unknown output bits (%b)", when, count, outputs);
        unknown += count;
        looks++;
    endtask

    initial begin
        #10 rst_n = 1'b0;
        #1000;
        look("in reset");
        reg_addr = 2'd0;
        #1 look("in reset, CTRL addressed");
        reg_addr = 2'd1;
        #1000 rst_n = 1'b1;
        #1 look("after reset");
        repeat (4) begin
            #1000 clk_ref = 1'b1;
            div_clk = 1'b1;
            #1000 clk_ref = 1'b0;
            div_clk = 1'b0;
        end
        look("four edges after reset");
        $display("reset_checks = %0d", looks);
        $display("reset_unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
