// Start-up sequencer and mode control. After reset or a restart the buffer precharges vctrl to
// vmid for 200 ns with the pump off, and pre holds the V-to-I's filter bypass closed meanwhile.
// Search mode then tries bits 3 to 0 at vmid, verifies the code at vhi (and code 0 at vlo), and
// hands over to the pump on a ref edge; the other modes hand over on the preset band at once.
// The filter's shunt is closed whenever hold is, and opens one period before the hand-over so
// that the buffer takes its charge. Loss of lock restarts the search in search and track modes
// and parks the loop in preset and hold modes, as a failed calibration does. A write that changes
// N while the loop runs restarts it, searching in track mode too, and sets lol.
module seq (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       wr_ctrl,
    input  logic [1:0] w_mode,
    input  logic [1:0] w_nsel,
    input  logic [3:0] w_preset,
    input  logic [1:0] mode,
    input  logic [1:0] nsel,
    input  logic       boost_en,
    input  logic       ref_lost,
    input  logic       lol_event,
    input  logic       fast,
    input  logic       last,
    input  logic [3:0] result,
    input  logic [3:0] next_trial,
    input  logic       step_up,
    input  logic       step_dn,
    input  logic       hold_next,
    output logic       restart,
    output logic       run,
    output logic       start,
    output logic       next,
    output logic [2:0] state,
    output logic [3:0] band,
    output logic       hold,
    output logic       shunt,
    output logic       pre,
    output logic [1:0] hsel,
    output logic       cp_en,
    output logic       div_rst,
    output logic       pfd_rst,
    output logic       boost,
    output logic       lol,
    output logic       cal_fail
);

    localparam logic [1:0] SEARCH = 2'd1, TRACK = 2'd2, HOLD = 2'd3;
    localparam logic [2:0] PRECHARGE = 3'd0, BITS = 3'd1, VERIFY = 3'd2, LOWCHECK = 3'd3,
                           HANDOVER = 3'd4, RUN = 3'd5, PARK = 3'd6;
    localparam logic [1:0] VMID = 2'd0, VHI = 2'd1, VLO = 2'd2;
    localparam logic [5:0] PRECHARGE_LAST = 6'd49;
    localparam logic [5:0] DECIDE = 6'd10;
    localparam logic [5:0] SETTLE_LAST = 6'd29;
    localparam logic [5:0] CHECK_DECIDE = SETTLE_LAST + DECIDE;

    logic [5:0] tmr;
    logic       do_search;
    logic       tracking;
    logic       halt;
    logic       n_change;

    assign run = state == RUN;
    assign tracking = mode == SEARCH || mode == TRACK;
    // Only in the run: the first write after reset often changes N from the reset value, and
    // track mode must then start from its preset band.
    assign n_change = wr_ctrl && run && w_nsel != nsel;
    assign restart = wr_ctrl && !(run && (w_mode == TRACK || w_mode == HOLD) && !n_change);
    // ref lost or lock lost: start again or park
    assign halt = !restart && (ref_lost || lol_event);
    assign start = !restart && !halt && state == PRECHARGE && tmr == PRECHARGE_LAST && do_search;
    assign next = !restart && !halt && state == BITS && tmr == DECIDE;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            state <= PRECHARGE;
            tmr <= '0;
            do_search <= 1'b1;
            band <= 4'd8;
            hold <= 1'b1;
            shunt <= 1'b1;
            pre <= 1'b1;
            hsel <= VMID;
            cp_en <= 1'b0;
            div_rst <= 1'b1;
            pfd_rst <= 1'b1;
            boost <= 1'b0;
            lol <= 1'b0;
            cal_fail <= 1'b0;
        end else begin
            // a change of N in the run is a loss of lock, so its write sets lol
            if (wr_ctrl) begin
                lol <= n_change;
                cal_fail <= 1'b0;
            end

            if (restart) begin
                state <= PRECHARGE;
                tmr <= '0;
                do_search <= w_mode == SEARCH || (w_mode == TRACK && n_change);
                band <= w_preset;
                hold <= 1'b1;
                shunt <= 1'b1;
                pre <= 1'b1;
                hsel <= VMID;
                cp_en <= 1'b0;
                div_rst <= 1'b1;
                pfd_rst <= 1'b1;
                boost <= 1'b0;
            end else if (halt) begin
                lol <= 1'b1;
                boost <= 1'b0;
                hold <= 1'b1;
                shunt <= 1'b1;
                hsel <= VMID;
                cp_en <= 1'b0;
                div_rst <= 1'b1;
                pfd_rst <= 1'b1;
                pre <= tracking;
                if (tracking) begin
                    state <= PRECHARGE;
                    tmr <= '0;
                    do_search <= 1'b1;
                end else
                    state <= PARK;
            end else
                case (state)
                    PRECHARGE:
                        if (tmr == PRECHARGE_LAST) begin
                            tmr <= '0;
                            pre <= 1'b0;
                            if (do_search) begin
                                state <= BITS;
                                band <= 4'd8;
                            end else begin
                                state <= HANDOVER;
                                shunt <= 1'b0;
                            end
                        end else
                            tmr <= tmr + 6'd1;

                    BITS:
                        if (tmr == '0) begin
                            div_rst <= 1'b0;
                            tmr <= 6'd1;
                        end else if (tmr == DECIDE) begin
                            div_rst <= 1'b1;
                            tmr <= '0;
                            if (last) begin
                                state <= VERIFY;
                                band <= result;
                                hsel <= VHI;
                            end else
                                band <= next_trial;
                        end else
                            tmr <= tmr + 6'd1;

                    // verify at vhi, or code 0 at vlo: settle, count, judge
                    VERIFY, LOWCHECK:
                        if (tmr == SETTLE_LAST) begin
                            div_rst <= 1'b0;
                            tmr <= tmr + 6'd1;
                        end else if (tmr == CHECK_DECIDE) begin
                            tmr <= '0;
                            div_rst <= 1'b1;
                            if (state == LOWCHECK ? fast : !fast && band == 4'd15) begin
                                cal_fail <= 1'b1;
                                state <= PARK;
                                hold <= 1'b1;
                                shunt <= 1'b1;
                                hsel <= VMID;
                                cp_en <= 1'b0;
                                pfd_rst <= 1'b1;
                            end else if (state == VERIFY && fast && band == 4'd0) begin
                                state <= LOWCHECK;
                                hsel <= VLO;
                            end else begin
                                state <= HANDOVER;
                                shunt <= 1'b0;
                                if (state == VERIFY && !fast)
                                    band <= band + 4'd1;
                            end
                        end else
                            tmr <= tmr + 6'd1;

                    HANDOVER: begin
                        state <= RUN;
                        hold <= 1'b0;
                        shunt <= 1'b0;
                        hsel <= VMID;
                        cp_en <= 1'b1;
                        div_rst <= 1'b0;
                        pfd_rst <= 1'b0;
                    end

                    RUN: begin
                        if (step_up)
                            band <= band + 4'd1;
                        else if (step_dn)
                            band <= band - 4'd1;
                        boost <= boost_en && hold_next;
                    end

                    default: ;
                endcase
        end

endmodule
