// Control logic of the dewfall PLL: sequencer, band search, tracking, lock detection and
// registers. Everything runs on clk_ref except the divided-edge count and the ref watchdog,
// which run on div_clk. When the watchdog finds the reference gone it parks the loop at once
// (pump off, vctrl and C1 held at vmid, lock cleared, lol set) without needing clk_ref.
module dewfall_ctrl (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        div_clk,
    input  logic        above,
    input  logic        below,
    input  logic        lock_sample,
    input  logic        reg_wr,
    input  logic [1:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic [3:0]  band,
    output logic        boost,
    output logic        cp_en,
    output logic        hold,
    output logic        shunt,
    output logic        pre,
    output logic [1:0]  hsel,
    output logic        div_rst,
    output logic        pfd_rst,
    output logic [1:0]  nsel,
    output logic        lock,
    output logic        lol,
    output logic        cal_fail
);

    logic        wr_ctrl;
    logic [1:0]  w_mode, w_nsel;
    logic [3:0]  w_preset;
    logic [1:0]  mode;
    logic        boost_en;
    logic [15:0] status;

    logic        restart, run, start, next;
    logic [2:0]  state;
    logic        hold_q, shunt_q, cp_en_q, boost_q, lol_q, lock_q;
    logic [1:0]  hsel_q;

    logic        fast, last;
    logic [3:0]  result, next_trial, gray;
    logic        up, dn, step_up, step_dn, in_hold, hold_next;
    logic        lol_event, ref_lost;

    regs u_regs (
        .clk_ref, .rst_n, .reg_wr, .reg_addr, .reg_wdata, .reg_rdata, .status,
        .wr_ctrl, .w_mode, .w_nsel, .w_preset, .mode, .nsel, .boost_en
    );

    seq u_seq (
        .clk_ref, .rst_n, .wr_ctrl, .w_mode, .w_nsel, .w_preset, .mode, .nsel, .boost_en,
        .ref_lost, .lol_event, .fast, .last, .result, .next_trial, .step_up, .step_dn,
        .hold_next, .restart, .run, .start, .next, .state, .band, .hold(hold_q),
        .shunt(shunt_q), .pre, .hsel(hsel_q), .cp_en(cp_en_q), .div_rst, .pfd_rst,
        .boost(boost_q), .lol(lol_q), .cal_fail
    );

    band_search u_band_search (
        .clk_ref, .div_clk, .rst_n, .div_rst, .start, .next, .fast, .last, .result,
        .next_trial, .gray
    );

    band_track u_band_track (
        .clk_ref, .rst_n, .run, .tracking(mode == 2'd1 || mode == 2'd2), .above, .below,
        .band, .up, .dn, .step_up, .step_dn, .in_hold, .hold_next
    );

    lock_det u_lock_det (
        .clk_ref, .div_clk, .rst_n, .div_rst, .run, .in_hold, .clear(restart), .lock_sample,
        .out_of_window(up || dn), .gray, .lock(lock_q), .lol_event, .ref_lost
    );

    // reference lost: park at once
    assign lock = lock_q && !ref_lost;
    assign lol = lol_q || ref_lost;
    assign cp_en = cp_en_q && !ref_lost;
    assign boost = boost_q && !ref_lost;
    assign hold = hold_q || ref_lost;
    assign shunt = shunt_q || ref_lost;
    assign hsel = ref_lost ? 2'd0 : hsel_q;

    assign status = {4'd0, band, 1'b0, state, ref_lost, cal_fail, lol, lock};

endmodule
