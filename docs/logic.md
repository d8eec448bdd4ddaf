# dewfall-synth: the control logic (to be built)

The logic (`rtl/`, synthesisable SystemVerilog, top `dewfall_ctrl`) is not built yet; it stands on
the pending list. This page is its description: the behaviour of the architecture document
(*dewfall-synth: architecture and budgets*, sections "Band plan" and "Logic"), with the rules that
the second review of the plan added. Each rule names the review case that asked for it; its
test is listed with the logic bench cases it needs.

## Modes and outputs
Modes preset, search, track and hold (register block). Outputs band[3:0], boost, cp_en, hold,
hsel[1:0], div_rst, pfd_rst, nsel[1:0], lock, lol, cal_fail. Clocks: `clk_ref` (4.0 ns) and `div_clk`
(the divided clock, for the reference watchdog and the search's counter).

## Rules
1. **Search hand-over (second review, case 2).** `pfd_rst` is held high through search and verify.
   The divider is released (`div_rst` falls) on ref edge k; `pfd_rst` falls after ref edge k and
   before the first divided edge, so that this edge is compared with ref edge k+1. The transistor
   loop run releases both this way.
2. **Slip count sampled away from the edges (second review, case 1).** In lock, divided and ref
   edges coincide within the static error and jitter, so a window that starts and ends on ref edges
   can read 7 or 9 edges with nothing slipped. The divided-edge count is kept in the div_clk domain,
   Gray coded, and sampled on ref's falling edge, half a period away from the divided edges in
   lock; only windows that start after the 300 ns hold count. Test: a logic-bench case with ±10 ps
   of edge jitter in lock: no loss of lock.
3. **Loss of lock after a band step (second review, case 3).** A band step at the slow corner at
   6 GHz leaves a phase-error tail set by R1·C1 that outlasts the 300 ns hold; loss of lock from the
   sampler needs 64 consecutive high samples after the hold (not 32). The temperature-ramp rows run
   at all three N and report the worst. Test: model ramp at N = 16, 20, 24 and the logic bench's ramp
   case.
4. **End bands (second review, case 4).** The band code stops at 0 and 15 (no wrap). In band 0 `below`
   is ignored and in band 15 `above` is ignored, for lock and for tracking. Test: logic-bench cases
   with the target just above f(0, vlo) and just below f(15, vhi), with a comparator that reads
   out of window all the time.
5. **Reference lost (design review R6; second review, case 5).** A watchdog on div_clk (no ref
   edge in 4 divided cycles) asynchronously clears `lock`, sets `lol`, turns the pump off
   (`cp_en` = 0) and asserts `hold` (vctrl to vmid), without needing clk_ref; these are released
   through clk_ref flip-flops when the reference returns. Test: logic-bench cases with the
   reference stuck high and stuck low.
6. **Calibration fails (design review R2, R7).** `cal_fail` is judged at the window's edges (code 0
   still fast at vlo, or code 15 still slow at vhi); it parks the loop (pump off, vctrl held at
   vmid) and stays set until reset or a register write; loss of lock in preset and hold modes parks
   too. Tests: references too slow and too fast for any band.
7. **Search with verify (design review R1).** Binary search at vmid by counting divided edges over
   eight ref periods, then one verify count at vhi keeps c if it is fast there, else takes c + 1;
   tracking acts before lock too.
