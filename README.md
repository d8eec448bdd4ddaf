# dewfall-synth

dewfall-synth is clocking IP for a system on chip: an integer-N charge-pump PLL with a banded
ring oscillator on ASAP7 (low-threshold FinFETs, 0.7 V ±5 %, −20 to 110 °C). From a 250 MHz
reference it gives 4.0, 5.0 or 6.0 GHz (N = 16, 20, 24) into 20 fF. It is designed at
transistor level in ngspice: every analog block is a hand-written SPICE subcircuit in `analog/`.
Its band is chosen at start-up by a counting binary search (divided edges counted over eight
reference periods, one bit at a time from the MSB, then a verify count at the window's top) and
kept through temperature by window tracking. The control logic that does this is synthesisable
SystemVerilog in `rtl/` (described in `doc/logic.md`), and a sampled z-domain model with a
cycle-by-cycle time model in `dewfall/model/` carries the loop through search, lock, noise and
temperature ramps from each corner's own transistor benches.

This is a pre-layout design: nothing analog is drawn on ASAP7, resistors and capacitors are
ideal with ±15 % corner spread, every net carries an estimated 0.15 fF wire load.

## Block diagram

```
 ref ─► PFD ─up,dn─► CP ─icp─► LPF ─vctrl─┬─► V2I + bias ─iring─► RING 3 inv + C band ─┬─► outbuf ─► clk_out, 20 fF
         ▲   │        ▲ vdum               ├─► UGB: vdum = vctrl; in hold drives vctrl │
   rst ──┤   │        └──────── UGB ◄──────┤      to vmid / vhi / vlo from the ladder   │
         │   └─lk, lkd─► SAMPLER + latch ─► lock_sample                                 │
         │                                 └─► 2 StrongARM vs ladder vlo, vhi ─► above, below
         └──── div ◄── COUNTER ÷8/10/12 ◄── TSPC ÷2 ◄─────────────────────────────────┘
 LOGIC (rtl/, SystemVerilog): sequencer · band search · tracking · lock and LOL · registers
```

| block | file | circuit |
|---|---|---|
| `pfd` | analog/pfd.sp | tri-state PFD of two static edge flip-flops, one-gate AND reset (26.7 ps pulse at tt), `lk`/`lkd` for the sampler, `rst` input for the search hand-over |
| `sampler` | analog/sampler.sp | master-slave flip-flop plus metastability latch: q = 1 when the phase error exceeds Δ |
| `bias` | analog/bias.sp | OTA forcing vdd/2 across one resistor: 10 µA with no Vt in it, copied to pump and buffer, and ×8 (80 µA) to the V-to-I |
| `cp` | analog/cp.sp | current-steering pump, ~100 µA, each source group one 4-device stack with `m` (32 units in the UP source, DN sink and replica), replica-biased DN sink; `boost` adds 0.2 of the pump (32 units a side) |
| `ugb` | analog/ugb.sp | unity-gain buffer for the dummy branch; in hold it drives vctrl to a ladder tap, with a second output stage switched in |
| `lpf` | analog/lpf.sp | R1 1.9 kΩ + C1 45 pF ‖ C2 = C1/24; a 470 Ω resistor and a transmission gate across R1, closed by `shunt` while the buffer holds |
| `ladder` | analog/ladder.sp | window thresholds 5/14, 7/14, 9/14 of vdd, 8.3 µA |
| `strongarm` | analog/strongarm.sp | PMOS-input StrongARM with NOR SR latch, evaluates on ref's falling edge, 200 kΩ / 0.1 pF input filters against kickback |
| `v2i` | analog/v2i.sp | resistor-degenerated V-to-I with a Vgs-cancelling replica, fixed current and replica copy filtered at 100 kHz (bypassed while `pre` is high), mirrored ×4 into the ring's supply |
| `ring` | analog/ring.sp | three current-fed stacked inverters, 4-bit binary switched-capacitor bank per stage with a resistor keeper on every bottom plate, restoring tap |
| `tspc2` | analog/tspc2.sp | TSPC divide-by-two |
| `count` | analog/count.sp | divide by 8/10/12 on the ÷2 clock |
| `outbuf` | analog/outbuf.sp | four-inverter chain into 20 fF |
| `pll` | analog/pll.sp | the top level: connects the blocks, no devices of its own |

## Results

Every row of the specification, its worst figure over the corners and temperatures, and its
margin to the limit, from the whole sign-off run of b6a0062 (`.ci/run` on a clean clone with an
empty HOME, 8 cores, SIGNOFF PASS). "Model" rows come from the loop model built from that point's
own transistor benches; the jitter is an estimate from `.noise` and the impulse sensitivity on
BSIM-CMG's default noise parameters (the kit's cards leave their noise section empty), not a
transient measurement. The settling run has a behavioural oscillator and dividers fitted at the
corner and every other block on transistors; nothing is extracted, because nothing analog is
drawn. The per-corner tables and the plots are in `doc/results.md`.

| row | limit | worst | where | margin | run |
|---|---|---|---|---|---|
| f(band 0, vlo) (`range_low`) | ≤ 4 GHz | 3.149 GHz | ff 110 °C | 0.8506 | osc bench, transistors |
| f(band 15, vhi) (`range_high`) | ≥ 6 GHz | 7.034 GHz | ss 110 °C | 1.034 | osc bench, transistors |
| smallest band overlap (`band_overlap`) | ≥ 30 % | 82.93 % | ss −20 °C | 52.93 | osc bench, transistors |
| reference spur (`ref_spur`) | ≤ −35 dBc | −60.27 dBc | ff 110 °C | 25.27 | blocks bench: transistor ripple, model |
| smallest bandwidth, open-loop crossover (`bw_low`) | ≥ 5 MHz | 5.104 MHz | ss 110 °C | 0.1044 | blocks bench, model |
| largest bandwidth, open-loop crossover (`bw_high`) | ≤ 12.5 MHz | 12.13 MHz | ff −20 °C | 0.3721 | blocks bench, model |
| smallest phase margin (`phase_margin`) | ≥ 50 deg | 58.32 deg | ss 110 °C | 8.324 | blocks bench, model |
| jitter, 10 kHz to 100 MHz (`jitter`) | ≤ 4 ps | 2.082 ps | ss 110 °C | 1.918 | blocks bench, model estimate |
| lock time from preset codes (`lock_time`) | ≤ 1.5 us | 0.972 us | ss −20 °C | 0.528 | blocks bench, model |
| ramp: lock drops (`ramp_lock_held`) | ≤ 0 count | 0 count | every point | 0 | blocks bench, model |
| ramp: cycle slips (`ramp_no_slip`) | ≤ 0 count | 0 count | every point | 0 | blocks bench, model |
| ramp: frequency error (`ramp_freq_error`) | ≤ 0.5 % | 0.02143 % | ss 110 °C | 0.4786 | blocks bench, model |
| reference spur, worst of 20 seeds (`ref_spur_mismatch`) | ≤ −35 dBc | −53.42 dBc | ff | 18.42 | mismatch bench, transistors |
| static phase error, worst of 20 seeds (`static_phase_error_mismatch`) | ≤ 8 ps | 3.718 ps | ss | 4.282 | mismatch bench, transistors |
| lock error at tt (`lock_tt`) | ≤ 25 ps | 1.591 ps | tt | 23.41 | loop bench, settling run |
| lock error, every corner (`lock_corners`) | ≤ 25 ps | 1.591 ps | tt | 23.41 | loop bench, settling run |
| start error (`lock_start_error`) | ≥ 100 ps | 131.3 ps | ff | 31.33 | loop bench, settling run |
| count error (`lock_count`) | ≤ 0 count | 0 count | every corner | 0 | loop bench, transistors |
| correction of both signs (`lock_correction`) | ≥ 1 count | 1 count | every corner | 0 | loop bench, transistors |
| static phase error (`static_phase_error`) | ≤ 8 ps | 1.161 ps | ss | 6.839 | loop bench, settling run |
| power at 5 GHz (`power`) | ≤ 20 mW | 2.557 mW | tt | 17.44 | loop bench, transistors |
| model against transistors (`model_agreement`) | ≤ 20 % | 1.385 % | tt | 18.62 | loop bench, model |
| logic bench failures (`logic_bench`) | ≤ 0 count | 0 count | once | 0 | logic bench, RTL |
| logic bench cases (`logic_cases`) | ≥ 6 count | 43 count | once | 37 | logic bench, RTL |
| unknown outputs after reset (`logic_reset`) | ≤ 0 count | 0 count | once | 0 | Icarus, RTL |
| setup slack, 5 % derate (`slack_setup`) | ≥ 0 ns | 0.1062 ns | slow (SS) | 0.1062 | flow bench, routed logic |
| hold slack, 5 % derate (`slack_hold`) | ≥ 0 ns | 0.0193 ns | fast (FF) | 0.0193 | flow bench, routed logic |
| route violations (`route_clean`) | ≤ 0 count | 0 count | once | 0 | flow bench, routed logic |
| jitter (`jitter_stretch`, stretch) | ≤ 3 ps | 2.082 ps | ss 110 °C | 0.918 | blocks bench, model estimate |
| range_low, wire loads doubled (stretch) | ≤ 4 GHz | 3.148 GHz | ff 110 °C | 0.852 | osc bench, transistors |
| range_high, wire loads doubled (stretch) | ≥ 6 GHz | 7.004 GHz | ss 110 °C | 1.004 | osc bench, transistors |
| band_overlap, wire loads doubled (stretch) | ≥ 30 % | 84.00 % | ss −20 °C | 54.00 | osc bench, transistors |

## Use

    make loop     # the main job: the loop bench at typical (preset band, settling run, ten cycles on transistors)
    make test     # the tests beside the whole sign-off run (this is CI's command)

Other targets: `make search` (the loop bench with the band search on transistors first, which
must choose the preset band), `make osc` (the oscillator bench), `make logic` (the logic
bench), `make flow` (the logic's flow bench alone), `make bench B=NAME` (any bench: ring, div, outbuf, osc,
loop, blocks, margin, logic),
`make plots` (the PNGs in doc/plots from the last runs), `make wires2` (the blocks, margin and
loop benches with every wire load doubled, and `doc/wires2.md` beside the last whole sign-off
run), and three runs outside the sign-off run whose results stand in the design notes: `make
flicker` (the worst jitter with BSIM-CMG's flicker coefficients ×1, ×10 and ×30), `make
phase-noise` (the phase-noise plot by source from a blocks point) and `make r3step` (the whole IP
on transistors through a top-band step in lock at ss, 110 °C, about an hour of one core). Set
`CORNER=ss` or `CORNER=ff` for another corner.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`).
`make test` runs the project's own tests beside `signoff run signoff/dewfall.toml` whole, on
every corner; its last line is the verdict. **Only SIGNOFF PASS is signed off.** SIGNOFF OPEN
means that everything that failed stands on the pending list, `signoff/pending`, which CI prints:
every row not met, and every bench, part and planted fault not built yet, each with its reason.

The configuration `signoff/dewfall.toml` includes `signoff/dewfall.limits.toml`, a byte copy of
the specification's locked limits, and adds rows of the project's own: `lock_settled` (the
settling run's own check), `filter_margin` (the margin bench's phase margin that the planted
filter fault is aimed at), and the block-deck checks that the loop and the model rely on
(design review L9): the lock sampler's threshold of each sign, the comparators' kickback, the
buffer's hold settling and precharge, and the dividers' count at 16.1 GHz. Its benches:

| bench | what it runs | points |
|---|---|---|
| `loop` | the preset band's fit, the PFD-held run, the settling run and beside it two ten-cycle runs on transistors alone from the held run's lock state, the model's agreement | tt, ss, ff |
| `blocks` | the pfd, cp, ugb and strongarm decks, the ring's tuning table, pump currents, vctrl's .ac and ripple, then the model: spur, bandwidth, margin, jitter, lock time, ramps | each corner at −20 and 110 °C |
| `osc` | every band's tuning at vlo, vmid, vhi, the highest frequency, the 30 one-band steps at ss and ff | each corner at −20 and 110 °C, and at doubled wire load |
| `margin` | the preset band's bandwidth and margin from the pump, vctrl's .ac and three tuning runs | tt, ss, ff |
| `mismatch` | the pump with its PFD, sampler, buffer and bias over 20 fixed seeds, each FinFET its own threshold offset: static phase error, the spur from the blocks bench's ripple deck with every block on vctrl, the buffer's offset and, at ss, the window comparators' offsets | tt, ss, ff |
| `powerup` | vdd ramped from 0 with the logic in reset and then in its precharge, no node set inside the IP: the ring's start on transistors through a 100 ns ramp, then the bias, the V-to-I's current and the buffer's precharge through a 100 ns and a 1 µs ramp | tt, ss, ff |
| `logic` | the cocotb cases around the time model, the RTL beside its Python reference, the Icarus reset test | once |
| `flow` | the logic through the kit's stock ORFS flow to detailed routing, then OpenSTA at the slow and fast Liberty corners with a 5 % derate on the kit's own RC extraction of the routed database, and the router's violations | once |
| `div` | the dividers' deck in `benches/` (ratios, latency, power, the count at 16.1 GHz) | tt, ss, ff |
| `ring`, `outbuf` | the block decks in `benches/`, by `make bench`; no row reads them, so the sign-off run does not run them | tt, ss, ff |

The whole run starts every point at once (`signoff run -j 32`). The benches' ngspice runs share
the machine through one pool of nproc tokens (`dewfall/cores.py`, set by the Makefile's
`signoff` target) at three levels: the loop bench's chain (its fit, PFD-held run and settling run)
first, then the other benches, and last the mismatch, margin and power-up benches, whose short
chains fill the gaps. Every ngspice run's CPU time goes to a ledger, and `.ci/run` ends with the
run's wall and CPU time and the ledger's sums by bench (`python3 -m dewfall.cost`).

The whole run of b6a0062 (`.ci/run` on a clean clone with an empty HOME, 8 cores, CI=true)
ended SIGNOFF PASS: 43 of 43 items of the specification check, the four planted faults caught,
and the tests 622 passed with one listed miss. It took 21.4 minutes of wall time and
115.6 CPU-minutes, the flow and its fault included; its ngspice runs took 91.6 CPU-minutes in
1089 runs, none of which stopped and ran again (loop 33.5, blocks 22.7, osc 18.8, mismatch 9.4
and its fault 2.9, power-up 2.9, margin 0.7 and its fault 0.7). The five costliest runs were
ff's settling run (4.5 CPU-minutes), ff's two ten-cycle runs (3.7 each) and the tt and ss
settling runs (3.3 and 3.2). On the same machine the whole sign-off run of 9c5b3f3, without the
flow and the tests, took 163 CPU-minutes, its ngspice 152.6 (shared with other work, which
reads some 1.3 times high). The budget of 200 CPU-minutes is set on the slowest host that runs
CI, about 155 on the host where 9c5b3f3 took 320, so this run is not yet shown within it
(pending: `ci_time`).

Four faults are planted by the sign-off run, each a patch applied to a copy of the project:

| fault | the slip | caught by |
|---|---|---|
| `logic_slip_rising_edge` | the slip window sampled on ref's rising edge | the logic bench |
| `lpf_swap` | C1 and C2 swapped | the margin bench's phase margin (`filter_margin`) |
| `pump_group_short` | the pump's UP group 24 units of 32 | the mismatch bench's static phase error at ss |
| `flow_period_in_ns` | the divided clock's period written in ns in the SDC, whose unit is ps | the flow bench's setup slack |

## Layout of the repository

`analog/` blocks · `benches/` block decks (behavioural stand-ins for the loop's settling run in
`benches/behav/`) · `rtl/` control logic · `tb/` its cocotb bench and Icarus reset test ·
`flow/` the logic's ORFS configuration and SDC ·
`dewfall/` the command benches, measurements and ngspice plumbing, with the loop model in its own
package `dewfall/model/` (sampled loop, time model, the logic's Python reference, loop parts,
jitter) · `tests/` (`cases/` what the project writes for its tests: the logic bench's tuning
tables and the decks' stand-ins; `faults/` the planted faults) · `signoff/` · `doc/` results,
block descriptions, design rules, design notes, review table, logic description, plots ·
`Makefile` ·
`.ci/run` (installs what the project uses, then runs `make test`).
