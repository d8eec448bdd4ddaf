# dewfall-synth: the control logic

The control logic (`rtl/`, top `dewfall_ctrl`) chooses the ring's band at start-up, keeps it
through temperature, and tells the system whether the loop is locked. It runs on the 250 MHz
reference (`clk_ref`), except for two small parts on the divided clock (`div_clk`): the count of
divided edges that the band search uses and the watchdog that notices a lost reference. It is
synthesisable SystemVerilog with no latches and no initial blocks, and every flop is reset by
`rst_n`.

It is built from five parts, one module a file:

| module | does |
|---|---|
| `seq` | the sequencer: precharge, search, verify, hand-over, run and park, and the analog controls |
| `band_search` | the divided-edge count, its flag into `clk_ref`, and the successive-approximation register |
| `band_track` | window tracking: band steps, the 300 ns hold and the 1 µs blanking |
| `lock_det` | lock, loss of lock (sampler and slip window), and the reference watchdog |
| `regs` | the control register and the status word |

`dewfall/model/ctrl.py` (class `Controller`) is a Python model of the same flops, written so that it
makes the same decision at every edge. The time model's scenarios use it, and the logic bench
runs it beside the RTL and counts every difference as a failure.

## Ports

| port | dir | width | meaning |
|---|---|---|---|
| `clk_ref` | in | 1 | reference clock, 4.0 ns |
| `rst_n` | in | 1 | asynchronous reset, active low. After power-up it must stay low for at least 1 µs once vdd is within its range |
| `div_clk` | in | 1 | divided clock (up to about 0.85 GHz at band 15, vctrl at vdd, ff) |
| `above`, `below` | in | 1 | window comparators, evaluated on ref's falling edge |
| `lock_sample` | in | 1 | lock sampler: 1 when the phase error exceeded Δ in the period |
| `reg_wr` | in | 1 | register write strobe, taken on a rising `clk_ref` edge |
| `reg_addr` | in | 2 | register address |
| `reg_wdata` | in | 16 | write data |
| `reg_rdata` | out | 16 | read data of the addressed register (combinational) |
| `band` | out | 4 | band code of the capacitor bank |
| `boost` | out | 1 | pump ×1.2, during the 300 ns after a band step when enabled |
| `cp_en` | out | 1 | pump on |
| `hold` | out | 1 | buffer drives vctrl to the tap chosen by `hsel` |
| `shunt` | out | 1 | closes the filter's shunt across R1, so that the buffer charges C1 too: high with `hold`, low from one period before the hand-over |
| `pre` | out | 1 | closes the V-to-I's filter bypass: high in reset and through every precharge |
| `hsel` | out | 2 | tap: 0 vmid, 1 vhi, 2 vlo |
| `div_rst` | out | 1 | divider held in reset (divided clock low) |
| `pfd_rst` | out | 1 | PFD held cleared |
| `nsel` | out | 2 | divide ratio: 0 for N = 16, 1 for 20, 2 for 24 |
| `lock` | out | 1 | lock flag |
| `lol` | out | 1 | a loss of lock was seen (sticky) |
| `cal_fail` | out | 1 | no band can hold the reference (sticky) |

Every output except `reg_rdata` comes straight from a flop, apart from the reference-lost gating
described below.

## Registers

| address | name | bits | reset | meaning |
|---|---|---|---|---|
| 0 | CTRL | [1:0] mode | 1 | 0 preset, 1 search, 2 track, 3 hold |
| | | [3:2] nsel | 1 | divide ratio, as the `nsel` output |
| | | [7:4] preset band | 8 | band used by preset and track modes at start |
| | | [8] boost enable | 0 | pump ×1.2 during the hold after each band step |
| 1 | STATUS | [0] lock, [1] lol, [2] cal_fail, [3] reference lost | | read only |
| | | [6:4] state | | 0 precharge, 1 search, 2 verify, 3 low check, 4 hand-over, 5 run, 6 park |
| | | [11:8] band | | the band code |

A write to CTRL clears `lol` and `cal_fail`. It also restarts the sequencer from precharge, with
the new preset band, unless the loop is running and the write only moves between track and hold
modes (with N unchanged); such a write changes the mode in place and the loop keeps its lock.
A write that changes N while the loop runs (state 5) restarts it and sets `lol` instead of
clearing it (see "Modes").

## Modes

| mode | start | tracking | loss of lock | change of N in the run |
|---|---|---|---|---|
| search | precharge, band search, verify | yes | a new search | `lol`, a new search |
| track | precharge, then the preset band | yes | a new search | `lol`, a new search |
| preset | precharge, then the preset band | no | park | `lol`, the written preset band |
| hold | as preset | no (the band is frozen) | park | `lol`, the written preset band |

Hold mode is meant for a running loop whose band should not move for a while: we write hold, and
later track, without disturbing lock. After reset the logic starts in search mode at N = 20 on
its own, so a system that never writes a register still gets a locked clock.

A new N moves the output by 20 to 50 %, one to four bands on the tt and ss tables. A write that
changes N while the loop runs therefore restarts it in every mode, and the written mode decides
what follows the precharge, as in the last column. A driver that changes N alone writes the old
preset band back with it, so track mode searches after such a write rather than start from that
band. Tracking from there walks one band per 1 µs of blanking and took 1.6 to 2.8 µs to relock
(review of the second landing, S6). Preset and hold modes start from the written band, as any
write in those modes does, so the driver writes the new N's preset band in the same write (at tt,
band 12 for 6 GHz). The loop parks only if that band then loses lock. Parking at once would leave
the loop off until a second write (review of the changes, T4). The write also sets `lol` to tell
the system that the clock went away, and the next write clears it as usual. Outside the run a
change of N is an ordinary write, with no `lol`, and track mode then starts from its preset
band. This matters for the first write after reset, which often changes N from the reset value
of 20 (the bench's temperature ramps at N = 16 and 24 start that way, in track mode on a chosen
band). On the logic bench the loop relocks 0.86 to 0.96 µs after the write with a search and
0.43 to 0.60 µs from the written band, at tt and ss, within the 1.5 µs lock time.

## Start-up sequence

The counts below are in reference periods and are the ones the design uses (the architecture's
lock-time budget, *dewfall-synth: architecture and budgets*, "Budgets", has the same steps).

1. **Precharge** (50 periods, 200 ns). `hold` with `hsel` = vmid brings vctrl up to vmid, and
   the closed shunt brings C1 along with it. The pump is off, the PFD and the divider are held.
   `pre` stands from reset to the edge that ends the precharge, so the V-to-I's filter bypass
   keeps its mirror gates on their diodes while the bias settles, which at slow devices and
   −20 °C outlasts the precharge unless `rst_n` was held for 1 µs after power-up (Ports). It
   falls one period before the first count releases the divider.
2. **Search** (4 × 11 periods). For bit 3 down to 0 the trial code (the code so far with this
   bit set) goes on `band` with the divider held; the divider is released on the next ref edge
   k. The divided clock's count sets a flag on its 8th edge, and the flag crosses into `clk_ref`
   through two flops, so the sequencer reads it at edge k + 10: set means the 8th divided edge
   came before ref edge k + 8, so the ring is fast and the bit is cleared.
3. **Verify** (39 periods). With the code c that the search left, `hsel` = vhi and the buffer
   settles for 29 periods (116 ns) before one more count. Fast at vhi keeps c, slow takes c + 1
   (design review R1). Code 15 still slow at vhi is `cal_fail`.
4. **Low check** (39 periods, code 0 only). If the verify kept code 0, the same count runs at vlo.
   Code 0 still fast at vlo is `cal_fail` (design review R2: cal_fail is judged at the window's
   edges, where the range rows are).
5. **Hand-over** (1 period). The divider is reset once more and the shunt opens, while the
   buffer still holds vctrl, so that the buffer takes the gate's charge. On the next ref edge k
   the divider is released, the PFD's reset falls, `hold` falls and the pump turns on, all from
   the same flops. The first divided edge comes about one reference period after edge k, so it meets
   ref edge k + 1 at a PFD that is already out of reset (second plan review, case 2). The pump
   takes over from where the buffer left vctrl: vhi after a verify, vlo after a low check.

From reset to the hand-over a search takes 135 periods (0.54 µs), which leaves about 0.9 µs of
the 1.5 µs lock time for acquisition and lock detection.

## Running: tracking, lock and loss of lock

**Tracking** acts in search and track modes whenever the loop runs, before lock as well as
after. `above` (or `below`) read on four consecutive rising edges steps the band up (or down)
by one. The bits change together in one flop update. After a step the lock flag is held for 75
periods (300 ns) and tracking is blanked for 250 periods (1 µs). The code stops at 0 and 15
without wrapping, and the comparator that points past an end is ignored there, for tracking and
for lock (second plan review, case 4). A comparator offset at the end bands therefore cannot
hold the lock flag down.

**Lock** rises after 16 consecutive periods with `lock_sample` low and no comparator out of the
window, counted outside the hold.

**Loss of lock** is judged only while locked and outside the 300 ns hold:

- 64 consecutive periods with `lock_sample` high (second plan review, case 3: at the slow corner
  the phase error after a top-band step has a tail set by R1·C1 that outlasts the hold, and 32
  would trip on it);
- a slip window that did not see exactly 8 divided edges in 8 reference periods. The divided
  edges are counted in the `div_clk` domain in a 4-bit Gray code, which is sampled through two
  flops on ref's falling edge. In lock the divided edges sit on ref's rising edges, half a
  period from the sampling edge, so edge jitter cannot move an edge across a window's boundary
  (second plan review, case 1). A window starts only once the loop is locked and out of the hold.

Loss of lock sets `lol` and clears `lock`. In search and track modes a new search starts; in
preset and hold modes the loop parks.

**Park** turns the pump off, holds vctrl and C1 at vmid with the shunt closed, resets the PFD
and the divider and keeps the band. It is left only by a register write or reset, so a reference that no band can hold gives
`cal_fail` once and then nothing toggles (design review R7).

## The shunt and the bypass

The shunt follows `hold` everywhere but in the hand-over's period, and `pre` marks the
precharge. This table lists every edge at which either of them moves.

| event | `hold` | `shunt` | `pre` |
|---|---|---|---|
| reset | high | high | high |
| restart by a write (a change of N in the run included) | high | high | high for 50 periods |
| loss of lock, search and track modes | high | high | high for 50 periods |
| loss of lock, preset and hold modes (park) | high | high | low |
| `cal_fail` at the verify or the low check (park) | high | high | low |
| end of the precharge | | low if the hand-over follows | low |
| end of the verify or the low check, into the hand-over | high | low | low |
| hand-over | low | low | low |
| reference lost | high at once | high at once | unchanged |

A write in the hand-over's period restarts the sequencer, which closes the shunt again before
`hold` has fallen. `pre` rises with every precharge, not only the first. After a restart the bias
has long settled and the mirror gates already sit on their diodes, so closing the bypass moves
nothing, and one rule then covers a write or a reset in the middle of the first precharge.

## Reference lost

The watchdog counts divided edges in two counters on `div_clk`, one held clear while `clk_ref` is
high and the other while it is low. A reference stuck at either level lets one counter reach 4,
and a flop then sets `ref_lost` at once. While `ref_lost` stands, `lock` is forced low, `lol`
high, `cp_en` low, `hold` high and `hsel` to vmid, with no `clk_ref` edge needed (design review
R6; second plan review, case 5), and `shunt` is forced high with `hold`. Two `clk_ref` flops
hold `ref_lost` for two edges after the reference comes back; the sequencer then records `lol` and starts a new search (search and track
modes) or parks (preset and hold modes). While the divider is held both counters are clear.

We count at a fixed level of `clk_ref` rather than passing a toggle across because the divided
clock is slower than the reference during most search trials: a toggle sampled at that rate
aliases and reads as a stuck reference (see the design notes).

## Clock-domain crossings

| from | to | signal | how |
|---|---|---|---|
| `div_clk` | `clk_ref` rising | search flag (8th divided edge seen) | monotonic flag, two flops |
| `div_clk` | `clk_ref` falling | divided-edge count | 4-bit Gray code, two flops |
| `div_clk` | outputs | `ref_lost` | the watchdog's flop gates the outputs, two `clk_ref` flops release it |
| `clk_ref` | `div_clk` counters | `div_rst`, `clk_ref` level | asynchronous clears; `div_rst` changes only while the divider is held |

## Verification

The logic bench (`python3 -m dewfall.logic`, Icarus under cocotb) closes the loop around the
time model (`dewfall.timemodel.Plant`) and runs `Controller` on the same periods. Every case
checks its own outcome and that the RTL and the reference agree at every edge, outputs and
STATUS word alike. Every case also checks `pre` and `shunt` against their rule over its whole
run. `pre` must stand for exactly 50 periods from reset, from each of the bench's writes and
resets or from a loss of lock (counted from the last of these), only beside the precharge's other
outputs, and the divider must be released one period after it falls. `shunt` must never stand
without `hold`, must rise with it, and may be open with `hold` high for one period only, followed
by the hand-over or by a restart that closes it again. The cases use each corner's tuning tables
from the blocks bench where `tests/cases` holds them, and otherwise tables built from the range
figures of *dewfall-synth*, "Results". In hold the time model lets C1 follow vctrl through R1, and
through R1 beside a 600 Ω shunt while `shunt` stands (the middle of the shunt's budget, which no
bench measures yet).

| case | checks |
|---|---|
| search, tt / ss / ff, N = 16, 20, 24 | lock within 375 reference periods (1.5 µs at 250 MHz), the band's window holds the target, no loss of lock, no cal_fail |
| R1, ss, N = 24, target 80 % of a step above vmid | lock in time, vctrl inside the window |
| R2, ss, N = 16, target between f(0, vlo) and f(0, vmid) | lock on band 0, no cal_fail |
| reference too slow (tt, N = 16) and too fast (tt, N = 24) | cal_fail once, parked with the shunt closed and `pre` low, no output toggles, never locked |
| reference stuck high and stuck low | lock cleared, lol set, pump off, vctrl held and the shunt closed within four periods of the last edge |
| 10 ps rms edge jitter in lock (seed 11) | no loss of lock over 1000 periods |
| step 14 → 15 in lock at ss, from heating | the step comes, lock held through its tail, no slip |
| end bands, the outer comparator reading out of window (15 mV offset) | lock, the band stays at 0 or 15 |
| reset in the middle of the search | lock in time after the reset |
| mode changes: hold, track, preset, search at N = 24 | hold and track keep the lock with `pre` low and the shunt open; preset and search restart (`pre` for 50 periods) and lock in time; lol only from the change of N |
| N changed in lock, 20 → 24 and 24 → 16, in each mode, tt and ss | relock within 375 periods, on a band whose window holds the target (the written band in preset and hold modes), `pre` for 50 periods from the write, lol set at the write and kept, lock held 250 periods, no cal_fail |
| vctrl and C1 upset to 0 V in lock on band 0 (tt, N = 16), search and preset modes | lock lost and lol set; search mode: `pre` for 50 periods from the loss of lock and a relock; preset mode: parked with the shunt closed and `pre` low, then a write, `pre` for 50 periods and a relock |
| a write in the hand-over's period (tt, preset mode) | the write closes the shunt again with the pump off, then lock on the preset band |
| −20 → 110 °C in 100 µs at N = 16, 20 and 24 (tt, track mode, vctrl starting 8 mV inside the edge that the drift crosses) | at least one band step, lock held, no slip |

The Icarus reset test (`tb/reset_tb.sv`) counts output bits that are X or Z in reset, just after
it and four edges later; any is a failure. The planted fault `tests/faults/logic_slip_rising_edge.patch`
samples the slip window on ref's rising edge and fails the bench.

## Layout

The logic is placed and routed by the kit's stock OpenROAD flow (ORFS, at `$FLOW_HOME`) on
ASAP7's RVT cells. The flow bench (`python3 -m dewfall.flow`, or `make flow`) runs it from
`flow/config.mk` and `flow/constraint.sdc` into `$SIGNOFF_DIR`, or `build/flow` by hand, in every
sign-off run. The flow stops after detailed routing, because fill, the GDS merge and the final
report bear on no row. The bench then reads the routed database into OpenSTA, one Liberty corner
a session, extracts it with the platform's own OpenRCX rules (the call of the flow's final report),
sets the 5 % derate early and late, and prints the worst setup and hold slack over both corners
and the violations that the detailed router left.

ASAP7's Liberty comes at SS (0.63 V, 100 °C) and FF (0.77 V, 25 °C), which are the slow and fast
corners here. They bracket the specification's supplies, but no view exists at its 110 °C and
−20 °C. Synthesis maps at SS, and the flow repairs both corners (`CORNERS = slow fast`) with
20 ps of hold margin, from the same derated SDC that the bench reads.

| constraint | value | why |
|---|---|---|
| `clk_ref` period | 4000 ps | the reference, 250 MHz |
| `div_clk` period | 1250 ps | 12.34 GHz (osc bench, ff, −20 °C, band 15, vctrl at vdd) over N = 16 is 1296 ps |
| clock uncertainty | 20 ps | both clocks |
| derate | 0.95 early, 1.05 late | the specification's |
| `rst_n`, `lock_sample`, register bus | 800 ps after `clk_ref` rises | 20 % of the period |
| `above`, `below` | 400 ps after `clk_ref` falls | the comparators decide on the falling edge |
| outputs | 800 ps before `clk_ref` rises | 20 % of the period |
| drive and load | BUFx2, 2 fF | |
| paths between the clocks | 1250 ps without clock latency, no hold check | see below |

The two clocks are not declared as asynchronous groups, because not every crossing goes through
a synchroniser. The watchdog's flop reaches the `clk_ref` flops and the outputs directly, and
`div_rst`, `rst_n` and the level of `clk_ref` clear the `div_clk` counters. Every path between
the clocks is instead held to one divided period of logic and wire with the clocks' latency left
out, and has no hold or removal check. The tightest setup path is one of them: the watchdog's
flop through the STATUS word to `reg_rdata`, which has 450 ps once the output delay is taken.

| corner | setup slack | hold slack |
|---|---|---|
| slow (SS) | 0.106 ns | 0.063 ns |
| fast (FF) | 0.288 ns | 0.019 ns |

The router left no violation (whole sign-off run of b6a0062). Synthesis gives 654 cells (89 µm²,
104 flops), placed at 36 % of the core on a 21 µm die. The bench took about 3 minutes and
4.3 CPU-minutes on two threads, three fifths of it in detailed routing (`signoff sim` on d97cd9b).
The flow's LVS target is not run, because it fails as installed: the ASAP7 platform gives no
`CDL_FILE`. The planted fault `tests/faults/flow_period_in_ns.patch`
writes the divided clock's period in ns (1.25) into the SDC, whose unit is ps. The setup slack
then falls to −1.07 ns and the `slack_setup` row fails.
