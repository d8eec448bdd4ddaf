# dewfall-synth: results

These per-corner tables are from the whole sign-off runs named in each, 9972eac and before,
and were not refreshed in the landing of b6a0062, whose cost cuts moved some of them (the loop's
static error, f(15, vhi)); the README's results table is from the whole run of b6a0062.

Every figure names the run that made it. "Schematic" means the block's own deck on its
transistors (`make bench B=NAME`, `signoff sim` at the corner named); "transistors, osc bench"
and "loop bench" are the sign-off command's benches; nothing here is from an extracted layout
(nothing analog is drawn). Figures not yet met, and rows not yet built, stand in
`signoff/pending`.

## The loop (loop bench, N = 20)

All figures from the whole sign-off run of commit 9972eac (`.ci/run` on a clean clone with an
empty HOME, 8 cores; its time and verdict are in the Sign-off section); schematic, nothing
extracted.

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| preset_band (N = 20) | 10 | 12 | 7 | the band the search on transistors chose in the whole run of 2fa1f58; the fit must lock it inside the window (`make search` runs the search again) |
| settled (1) | 1 | 1 | 1 | settling run: behavioural oscillator and dividers fitted at the corner, every other block transistors, 3 R1·C1 from 1.5, 1.5 and 2.3 mV below lock; the last-ten mean moved 0.24, 0.35, 0.22 ps |
| start_error_ps (≥ 100) | 132.2 | 132.6 | 131.2 | settling run |
| lock_error_ps, largest of the last ten cycles (≤ 25) | 1.72 | 1.80 | 1.89 | settling run |
| static_phase_error_ps, mean of the last ten (≤ 8 at ss) | 1.25 | 1.44 | 1.28 | settling run |
| model_error_pct (≤ 20) | 1.03 | 1.38 | 1.50 | the time model, its oscillator the settling run's own, against the settling run |
| count_error, divided periods whose ring count differs from 20 (0) | 0 | 0 | 0 | two ten-cycle runs, whole IP on transistors |
| correction_ok (1) | 1 | 1 | 1 | two ten-cycle runs from the PFD-held run's lock state, ±50 ps |
| power_mw, whole IP at 5 GHz into 20 fF (≤ 20 at tt) | 2.56 | 2.04 | 3.20 | ten-cycle runs |
| handover_step_mv, vctrl's step as the shunt opens and the pump takes over | 0.063 | 0.023 | 0.072 | hand-over run: bias, pump, buffer, filter, ladder, comparators and V-to-I on transistors, PFD held |

The ten-cycle runs start from the lock state of a PFD-held run of the whole IP: vctrl and C1 at
the fit's lock voltage, trimmed by the held run's own ring, with the first divided edge 50 ps
behind or ahead of ref. They run beside the settling run, and their errors count from its settled
error. In every run the ring runs 12 ns before the dividers' release, while its band bank's off
plates settle on their keepers (11.7 ns to 0.02 % at ss). The errors and C1's move
against the half of Icp·Σ|e|/C1 that the check asks for:

| run | tt | ss | ff |
|---|---|---|---|
| +50 ps | +49.3 → −7.5 ps, C1 +0.355 mV (0.187) | +48.6 → −4.4 ps, C1 +0.300 mV (0.150) | +45.1 → −9.0 ps, C1 +0.412 mV (0.239) |
| −50 ps | −50.7 → +2.6 ps, C1 −0.415 mV (0.211) | −51.1 → +1.5 ps, C1 −0.332 mV (0.169) | −50.7 → +6.8 ps, C1 −0.492 mV (0.278) |

The plot is the tt settling run of the same sign-off run.

![Lock at tt](plots/lock_tt.png)

## Range (osc bench: transistors, all 16 bands at vlo, vmid, vhi)

Transistors (bias, V-to-I, ring with its band bank, ladder; the ring loaded by the ÷2 and the
output buffer into 20 fF), the `osc` bench in the whole sign-off run of commit 9972eac. The
one-band steps run at ss 110 °C and ff −20 °C at each corner's own wire load, as design review
R4 asks, and print the ring's drift over the 20 ns after the carry step; the other points run no
steps. Each tuning run takes 50 steps a cycle at its band's frequency (at most 4 ps),
the step runs 2 ps, and every run starts from its tap's operating point.

| corner, temperature | f(0, vlo) GHz (≤ 4.0) | f(15, vhi) GHz (≥ 6.0) | smallest overlap % (≥ 30) | highest f, band 15 at vdd, GHz | Kv/f over bands (1/V) | largest one-band step excursion (rad of ring phase) | drift over the 20 ns after the carry step, % (aim 0.02) | power mW |
|---|---|---|---|---|---|---|---|---|
| tt −20 °C | 2.112 | 8.952 | 100.8 | 10.20 | 1.06–1.30 |  |  | 2.13 |
| tt 110 °C | 2.257 | 8.700 | 110.0 | 9.71 | 0.92–1.19 |  |  | 2.24 |
| ss −20 °C | 1.545 | 7.261 | 83.1 | 8.25 | 1.09–1.37 |  |  | 1.64 |
| ss 110 °C | 1.633 | 6.996 | 96.2 | 7.74 | 0.94–1.27 | 1.32 | 0.038 | 1.71 |
| ff −20 °C | 2.947 | 10.926 | 124.4 | 12.38 | 1.00–1.21 | 0.79 | 0.079 | 2.81 |
| ff 110 °C | 3.149 | 10.629 | 128.1 | 11.86 | 0.86–1.09 |  |  | 2.96 |

With every wire load doubled (stretch rows, same run) the frequencies move by under 0.5 %: f(15, vhi)
is 6.967 GHz at ss 110 °C, the tightest point. The bank spans 2.43–7.98 GHz at tt, vmid
(3.3 : 1). Kv/f spreads from 0.86 to 1.37 /V over corners and bands, wider than the plan's
≈ 1.25 /V; the model's bandwidth rows below are judged on these measured values.

![Tuning curves at tt](plots/tuning_tt.png)

## The model (blocks bench: each corner's transistor benches, then the model)

The `blocks` bench at each corner and both ends of the temperature range, in the whole sign-off
run of 9972eac. It runs the pfd, cp, ugb and strongarm decks, the ring's tuning table (17 runs,
the other bands in 1/f between them), the pump's currents over the window at three resistor
scales, an `.ac` of vctrl with every block on it and the pump's ripple in lock, all on
transistors; the figures below are the model's from those alone. Bandwidth and margin are the
sampled loop's (`dewfall/model/loopmodel.py`) over N = 16, 20, 24, every band that holds the target,
vctrl at vlo, vmid and vhi, and R and C each at 0.85, 1 and 1.15 of nominal. The bandwidth is
the open-loop gain's unity crossover, where the margin is read. The closed-loop −3 dB bandwidth is
wider. Lock time and the ramps are the time model's (`dewfall/model/timemodel.py`) with the
logic's Python reference making the decisions. Jitter is an estimate from `.noise` and the
impulse sensitivity function, on BSIM-CMG's default noise parameters (the kit's model cards
leave their noise section empty), not a transient measurement.

| figure (limit) | tt −20 °C | tt 110 °C | ss −20 °C | ss 110 °C | ff −20 °C | ff 110 °C |
|---|---|---|---|---|---|---|
| reference spur, dBc (≤ −35) | −63.4 | −62.2 | −64.9 | −64.2 | −60.9 | −60.3 |
| smallest bandwidth, boost off and on, MHz (≥ 5) | 8.51 | 6.85 | 7.04 | 5.10 | 8.29 | 7.24 |
| largest bandwidth, boost off and on, MHz (≤ 12.5) | 11.35 | 11.17 | 10.86 | 10.48 | 12.13 | 11.30 |
| smallest phase margin, boost off and on, ° (≥ 50) | 64.0 | 62.2 | 62.5 | 58.3 | 63.4 | 62.7 |
| jitter, 10 kHz–100 MHz at 5 GHz, ps rms (≤ 4; stretch 3) | 1.64 | 1.77 | 1.85 | 2.08 | 1.39 | 1.55 |
| of it the V-to-I and its bias, rss, ps | 1.46 | 1.53 | 1.64 | 1.82 | 1.25 | 1.36 |
| lock time from preset codes with the search, µs (≤ 1.5) | 0.916 | 0.900 | 0.972 | 0.960 | 0.816 | 0.792 |
| ramp −20 → 110 → −20 °C in 2 × 100 µs, N = 16/20/24: lock drops, slips | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| ramp, worst frequency error outside 300 ns after a step, % (≤ 0.5) | 0.017 | 0.017 | 0.019 | 0.021 | 0.011 | 0.007 |

The smallest bandwidth (5.10 MHz at ss 110 °C) is the case of design review L1: N = 24, band 15
at vhi with R at 0.85 and C at 1.15 of nominal; it stays above 5 MHz, by 2 %. Boost is judged
in every case as well: at ×1.2 of the pump the largest bandwidth is 12.13 MHz (ff −20 °C, N = 16,
vlo). The jitter is at most 2.08 ps (ss 110 °C), so the stretch row (3 ps) is met at every point.
The V-to-I and its bias still set it (1.25–1.82 ps), the ring gives 0.50–0.82 ps and R1
0.37–0.56 ps. With BSIM-CMG's flicker coefficients ×30 the worst point rises to 2.30 ps (`make
flicker`, design notes).

![Phase noise by source at tt](plots/phase_noise_tt.png)

The `margin` bench (the same model on the preset band alone, N = 20, from its own pump, `.ac` and
three tuning runs) gives a smallest phase margin of 65.8° at tt, 65.8° at ss and 64.2° at ff; the
planted C1/C2 swap takes it to 0.27°.

## Mismatch (mismatch bench: 20 fixed seeds, each FinFET its own threshold offset)

The pump with its PFD, sampler, buffer and bias, every matching group expanded into its units,
each FinFET with its own `delvtrand` of the corner's vt_sigma (schematic). The static phase error
comes from the expanded operating points and one short event transient a seed, the spur from
the blocks bench's ripple deck run with the seed's cells (every block on vctrl, comparators and
sampler included), and the comparators' offsets (at ss) by bisection. The replica amplifier's pair and mirror are unit
groups, so each unit draws its own offset. All figures are from the whole sign-off run of
9972eac.

| figure (limit) | tt | ss | ff |
|---|---|---|---|
| static phase error, worst seed, ps (≤ 8 at ss) | 2.78 | 3.72 | 2.23 |
| reference spur, worst seed, dBc (≤ −35) | −55.0 | −56.4 | −53.2 |
| buffer's share of the static error, ps (≤ 1 at ss, L3) | | 0.135 | |
| window comparators' offset, worst seed, mV (≤ 15 at ss) | | 8.57 | |
| pump's UP/DN mismatch, worst seed, % (R9's budget 4 at ss) | 3.62 | 3.63 | 4.19 |

With no offsets the seeds' spur is the blocks bench's within 0.02 dB at ff and 1.1 dB above it at
ss, where the two benches take Kv from different bands (pending). The planted fault
`pump_group_short` (the UP group 24 units of 32) gives 16.1 ps at ss in the whole sign-off
run of 9972eac and is caught.

## Power-up (powerup bench: vdd ramped from 0, the logic in reset, no node set in the IP)

| figure (limit) | tt | ss | ff |
|---|---|---|---|
| ring running full-swing from, ns (≤ 300) | 87.4 | 76.9 | 84.9 |
| bias current, µA (7 to 14) | 9.71 | 7.92 | 12.07 |
| bias settled to 1 %, ns after the ramp's start, worse ramp (≤ 300) | 189 | 216 | 161 |
| vctrl and C1 precharged to vmid, ns after the ramp, worse ramp (≤ 200) | 107 | 133 | 77 |
| V-to-I's current settled to 1 %, ns, worse ramp (≤ 300) | 224 | 257 | 180 |

Whole sign-off run of 9972eac, each figure the worse of the 100 ns and the 1 µs ramp. The logic
holds the V-to-I's filter bypass (`pre`) through reset and the precharge, and closes the shunt
across R1 while the buffer holds, so C1 follows vctrl. Before these changes (the whole run of
3a9ef73) the precharge took 469, 625 and 333 ns and the V-to-I missed at ss with 322 ns.

The ss column is 110 °C; the power-up bench does not run ss at −20 °C. There, with `rst_n`
released as a 5 ns or a 100 ns ramp ends, the bias has not settled when the precharge ends, and
the search fails (`cal_fail`, or a lock later than 1.5 µs). The 1 µs reset of *dewfall-synth: the
control logic*, "Ports", avoids this (pending: `powerup_ss_cold`).

## Crossings and doubled wire loads

Every block deck and the osc bench at the specification's crossings are in `doc/crossings.md`
(`make crossings`); the blocks and margin benches with every wire load doubled, beside a whole
sign-off run, in `doc/wires2.md` (`make wires2`). Both come from runs before the second review's
repairs (V-to-I, shunt, keepers, boost) and were not run again (pending: `review_S9_documents`).
The osc bench's doubled-wire rows are in the whole run of 9972eac and are met.

## The logic (logic bench: RTL in Icarus under cocotb, around the time model)

43 cases, 0 failures, and no output unknown after reset in the Icarus reset test (whole sign-off
run of 9972eac). Every case checks the logic's `pre` and `shunt` against their rule. In every case the Python reference of the logic runs beside the RTL on the same
periods and agrees with it decision by decision. The cases: the search at N = 16, 20 and 24 on
each corner's measured tuning tables (tests/cases, generated by the blocks bench), the target in
the top third of a step above vmid at ss (R1), the target between f(0, vlo) and f(0, vmid) (R2),
references too slow and too fast for every band (cal_fail once, then parked), the reference
stuck high and stuck low, ±10 ps of reference jitter in lock, a temperature-driven step between
bands 14 and 15 at ss, both end bands with a comparator out of window all the time, a reset in
mid-search, mode changes in mid-run, temperature ramps at N = 16, 20 and 24, and N changed in
lock (20 → 24 and 24 → 16) in every mode at tt and ss, where the loop restarts, sets `lol` and
relocks in 0.44 to 0.92 µs. The design of the logic is in `doc/logic.md`.

## The logic's layout (the stock ORFS flow, OpenSTA at SS and FF)

The logic routes with no violation, and its worst slack with a 5 % derate is 0.113 ns for setup
(SS) and 0.020 ns for hold (FF). SS gives 0.062 ns of hold and FF 0.291 ns of setup (the flow
bench in the whole sign-off run of 9a5f4c1). The flow and its planted fault added about 6 minutes
to that run's wall time and about 20 CPU-minutes, which would take the run past its 240
CPU-minutes, so they are out of the sign-off run for now: `make flow` runs them, and the three
rows stand on the pending list with these figures. The clocks are `clk_ref` at 4.0 ns and `div_clk` at 1.25 ns,
the divided rate of the ring's highest frequency, 12.34 GHz at N = 16, with a margin. The
constraints and the corners are described in `doc/logic.md`, "Layout".

## Blocks (schematic decks, at tt / ss / ff)

From the block decks (`make bench B=NAME` or `signoff sim` at each corner, commits 2fa1f58 and
before; the pump and the comparators again after their rewrite in the `m` form, with the same
figures within the last digit but for the kickback). The pfd, cp, ugb and strongarm decks also
run inside the blocks bench at every point of the sign-off run, which prints their figures with
the deck's name in front (`pfd_reset_pulse_ps`, `cp_up_ua_vmid`, ...).

| block | figure | tt | ss | ff | limit or budget |
|---|---|---|---|---|---|
| pfd | reset pulse in lock (ps) | 26.7 | 35.3 | 21.3 | 20–30 at tt |
| pfd | up/dn skew (ps) | 0.30 | 0.37 | 0.28 | ≤ 2 |
| pfd + sampler | lock threshold Δ, + / − (ps) | 29.8 / 31.2 | 39.6 / 39.6 | 25.5 / 25.5 | ≈ 30 |
| pfd + sampler | R5: q = 0 at 0, ±15 ps and q = 1 at ±60 ps | pass | pass | pass | both signs |
| cp | UP current at vmid (µA) | 100.5 | 80.9 | 125.8 | ≈ 100 |
| cp | UP/DN mismatch over the window, no mismatch (%) | 0.13 | 0.22 | 0.10 | ≤ 4 worst seed (R9: not yet run on seeds in a bench; 5.2 % worst of 12 seeds in a scratch run) |
| cp | leakage on vctrl, pump off (nA) | 0.064 | 0.093 | 0.108 | ≤ 50 |
| cp + lpf + ugb | ripple on vctrl in lock (mV p-p) | 0.186 | 0.145 | 0.229 | — |
| ugb | tracking error vdum − vctrl (mV) | 0.31 | 0.30 | 0.25 | ≤ 5 |
| ugb | hold settling with the shunt closed, 0.1 V step, worse temperature (ns; blocks bench, 9972eac) | 64.6 | 105.3 | 42.6 | ≤ 120 |
| ugb | precharge of vctrl and C1 to vmid from 0 V and from vdd, worse temperature (ns; blocks bench, 9972eac) | 120.7 | 158.1 | 87.9 | ≤ 200 |
| ring + v2i + bias | highest frequency, band 15, vctrl = vdd (GHz) | 9.97 | 7.71 | 12.34 | dividers must count there |
| ring + v2i + bias | Kv/f, band 8 at vmid (1/V) | 1.28 | 1.28 | 1.23 | ≈ 1.25 |
| ring + v2i + bias | power (mW) | 1.68 | 1.31 | 2.19 | ≈ 3 |
| tspc2 + count | ÷16 / ÷20 / ÷24 and count at 16.1 GHz | exact, 1 | exact, 1 | exact, 1 | count at every ring frequency |
| strongarm | kickback on vctrl, both (mV) | 0.037 | 0.027 | 0.065 | ≤ 0.1 |
| strongarm | input branch on vctrl (pF) | 0.101 | 0.116 | 0.086 | ≤ 0.2 (design review L2) |
| strongarm | resolution (ps) | 92 | 88 | 90 | < 2000 |
| outbuf | rise / fall at 6 GHz into 20 fF × the corner's capacitor scale (17, 20 and 23 fF at ff, tt and ss) (ps) | 11.8 / 11.9 | 19.8 / 18.6 | 7.5 / 7.9 | ≤ 25 |

The ss column of the block decks is the ss corner (110 °C, 0.665 V); the ring's range at both
temperatures is in the osc bench's table above.

