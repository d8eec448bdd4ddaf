// Control and status registers on the clk_ref bus
module regs (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        reg_wr,
    input  logic [1:0]  reg_addr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [15:0] reg_wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [15:0] reg_rdata,
    input  logic [15:0] status,
    output logic        wr_ctrl,
    output logic [1:0]  w_mode,
    output logic [1:0]  w_nsel,
    output logic [3:0]  w_preset,
    output logic [1:0]  mode,
    output logic [1:0]  nsel,
    output logic        boost_en
);

    localparam logic [1:0] ADDR_CTRL = 2'd0;
    localparam logic [1:0] ADDR_STATUS = 2'd1;
    // search mode, N = 20, preset band 8
    localparam logic [8:0] CTRL_RESET = 9'h085;

    logic [8:0] ctrl;

    assign wr_ctrl = reg_wr && reg_addr == ADDR_CTRL;
    assign w_mode = reg_wdata[1:0];
    assign w_nsel = reg_wdata[3:2];
    assign w_preset = reg_wdata[7:4];

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n)
            ctrl <= CTRL_RESET;
        else if (wr_ctrl)
            ctrl <= reg_wdata[8:0];

    assign mode = ctrl[1:0];
    assign nsel = ctrl[3:2];
    assign boost_en = ctrl[8];

    always_comb
        case (reg_addr)
            ADDR_CTRL:   reg_rdata = {7'd0, ctrl};
            ADDR_STATUS: reg_rdata = status;
            default:     reg_rdata = 16'd0;
        endcase

endmodule
