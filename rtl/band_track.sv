// Window tracking. Four consecutive comparator samples out of the window step the band by one,
// then the lock flag is held for 300 ns and tracking is blanked for 1 us. The end codes do not
// wrap, and the comparator that points past an end is ignored there.
module band_track (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       run,
    input  logic       tracking,
    input  logic       above,
    input  logic       below,
    input  logic [3:0] band,
    output logic       up,
    output logic       dn,
    output logic       step_up,
    output logic       step_dn,
    output logic       in_hold,
    output logic       hold_next
);

    localparam logic [6:0] HOLD_CYCLES = 7'd75;
    localparam logic [7:0] BLANK_CYCLES = 8'd250;

    logic [1:0] up_cnt, dn_cnt;
    logic [6:0] hold_tmr;
    logic [7:0] blank_tmr;
    logic       armed;
    logic       step;

    assign up = above && band != 4'd15;
    assign dn = below && band != 4'd0;
    assign armed = tracking && blank_tmr == '0;
    assign step_up = run && armed && up && up_cnt == 2'd3;
    assign step_dn = run && armed && !step_up && dn && dn_cnt == 2'd3;
    assign step = step_up || step_dn;
    assign in_hold = hold_tmr != '0;
    assign hold_next = step || hold_tmr > 7'd1;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            up_cnt <= '0;
            dn_cnt <= '0;
            hold_tmr <= '0;
            blank_tmr <= '0;
        end else if (!run) begin
            up_cnt <= '0;
            dn_cnt <= '0;
            hold_tmr <= '0;
            blank_tmr <= '0;
        end else begin
            hold_tmr <= step ? HOLD_CYCLES : (in_hold ? hold_tmr - 7'd1 : '0);
            blank_tmr <= step ? BLANK_CYCLES : (blank_tmr != '0 ? blank_tmr - 8'd1 : '0);
            if (step || !armed) begin
                up_cnt <= '0;
                dn_cnt <= '0;
            end else begin
                up_cnt <= up ? up_cnt + 2'd1 : '0;
                dn_cnt <= dn ? dn_cnt + 2'd1 : '0;
            end
        end

endmodule
