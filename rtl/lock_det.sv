// Lock and loss-of-lock detection. Lock is 16 consecutive ref cycles with the sampler low and
// both comparators in the window. Once locked, loss of lock is 64 consecutive sampler-high
// cycles, or a slip window that did not see exactly 8 divided edges; neither is judged in the
// 300 ns after a band step. The ref watchdog runs on div_clk and sets ref_lost asynchronously,
// which the top level uses to park the loop without clk_ref.
module lock_det (
    input  logic       clk_ref,
    input  logic       div_clk,
    input  logic       rst_n,
    input  logic       div_rst,
    input  logic       run,
    input  logic       in_hold,
    input  logic       clear,
    input  logic       lock_sample,
    input  logic       out_of_window,
    input  logic [3:0] gray,
    output logic       lock,
    output logic       lol_event,
    output logic       ref_lost
);

    logic       good;
    logic       lock_set;
    logic [3:0] lock_cnt;
    logic [5:0] hi_cnt;
    logic       arm;
    logic [1:0] lost;

    // slip window, on ref's falling edge
    logic [3:0] g1, g2;
    logic [3:0] current;
    logic [3:0] base;
    logic [3:0] wcnt;
    logic       slip;

    // watchdog
    logic       div_clr, clr_high, clr_low;
    logic [2:0] low_cnt, high_cnt;
    logic [2:0] low_next, high_next;
    logic       wd;

    // lock and loss of lock
    assign good = !out_of_window && !lock_sample;
    assign lol_event = run && lock && !in_hold && ((lock_sample && hi_cnt == 6'd63) || slip);
    assign lock_set = run && !lock && !in_hold && good && lock_cnt == 4'd15;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            lock <= 1'b0;
            lock_cnt <= '0;
            hi_cnt <= '0;
            arm <= 1'b0;
        end else begin
            if (!run || clear || ref_lost || lol_event)
                lock <= 1'b0;
            else if (lock_set)
                lock <= 1'b1;
            lock_cnt <= (run && !in_hold && !lock && good && !lock_set) ? lock_cnt + 4'd1 : '0;
            hi_cnt <= (run && lock && !in_hold && lock_sample) ? hi_cnt + 6'd1 : '0;
            arm <= run && lock && !in_hold;
        end

    // Gray count of divided edges, sampled half a period away from the edges in lock
    assign current = g2 ^ (g2 >> 1) ^ (g2 >> 2) ^ (g2 >> 3);

    always_ff @(negedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            g1 <= '0;
            g2 <= '0;
            base <= '0;
            wcnt <= '0;
            slip <= 1'b0;
        end else begin
            g1 <= gray;
            g2 <= g1;
            slip <= 1'b0;
            if (!arm)
                wcnt <= '0;
            else if (wcnt == 4'd0) begin
                base <= current;
                wcnt <= 4'd1;
            end else if (wcnt == 4'd8) begin
                slip <= current - base != 4'd8;
                base <= current;
                wcnt <= 4'd1;
            end else
                wcnt <= wcnt + 4'd1;
        end

    // Ref watchdog: two counts of divided edges, one cleared while clk_ref is high and one
    // while it is low, so a reference stuck at either level lets one of them reach 4.
    assign div_clr = !rst_n || div_rst;
    assign clr_high = div_clr || clk_ref;
    assign clr_low = div_clr || !clk_ref;
    assign low_next = low_cnt == 3'd4 ? 3'd4 : low_cnt + 3'd1;
    assign high_next = high_cnt == 3'd4 ? 3'd4 : high_cnt + 3'd1;

    always_ff @(posedge div_clk or posedge clr_high)
        if (clr_high)
            low_cnt <= '0;
        else
            low_cnt <= low_next;

    always_ff @(posedge div_clk or posedge clr_low)
        if (clr_low)
            high_cnt <= '0;
        else
            high_cnt <= high_next;

    always_ff @(posedge div_clk or posedge div_clr)
        if (div_clr)
            wd <= 1'b0;
        else
            wd <= low_next == 3'd4 || high_next == 3'd4;

    // The reference may be gone, so the watchdog's own flop sets ref_lost, and two clk_ref
    // flops hold it until the reference has been back for two edges.
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n)
            lost <= 2'b00;
        else if (wd)
            lost <= 2'b11;
        else
            lost <= {lost[0], 1'b0};

    assign ref_lost = wd || lost[1];

endmodule
