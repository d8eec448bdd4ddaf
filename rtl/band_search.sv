// Counting band search. The divided clock's edges are counted from the divider's release; the
// flag "eight edges have come" is monotonic, so it crosses to clk_ref through two flops, and
// the sequencer reads it ten ref edges after the release. The successive-approximation
// register keeps the code found so far and the bit on trial. The count also goes out Gray
// coded for the slip window in lock_det.
module band_search (
    input  logic       clk_ref,
    input  logic       div_clk,
    input  logic       rst_n,
    input  logic       div_rst,
    input  logic       start,
    input  logic       next,
    output logic       fast,
    output logic       last,
    output logic [3:0] result,
    output logic [3:0] next_trial,
    output logic [3:0] gray
);

    logic       div_clr;
    logic [3:0] count;
    logic [3:0] count_next;
    logic       flag;
    logic       sync1, sync2;
    logic [3:0] acc;
    logic [1:0] bit_index;
    logic [3:0] trial;

    // divider domain, cleared while the divider is held
    assign div_clr = !rst_n || div_rst;
    assign count_next = count + 4'd1;

    always_ff @(posedge div_clk or posedge div_clr)
        if (div_clr) begin
            count <= '0;
            gray <= '0;
            flag <= 1'b0;
        end else begin
            count <= count_next;
            gray <= count_next ^ (count_next >> 1);
            flag <= flag || count == 4'd7;
        end

    // flag into clk_ref
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            sync1 <= 1'b0;
            sync2 <= 1'b0;
        end else begin
            sync1 <= flag;
            sync2 <= sync1;
        end

    assign fast = sync2;

    // successive approximation
    assign trial = acc | (4'd1 << bit_index);
    assign result = fast ? acc : trial;
    assign next_trial = result | (4'd1 << (bit_index - 2'd1));
    assign last = bit_index == 2'd0;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            acc <= '0;
            bit_index <= 2'd3;
        end else if (start) begin
            acc <= '0;
            bit_index <= 2'd3;
        end else if (next) begin
            acc <= result;
            if (!last)
                bit_index <= bit_index - 2'd1;
        end

endmodule
