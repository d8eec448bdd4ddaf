# dewfall-synth

dewfall-synth is clocking IP for a system on chip: an integer-N charge-pump PLL with a banded
ring oscillator on ASAP7 (low-threshold FinFETs, 0.7 V ±5 %, −20 to 110 °C). From a 250 MHz
reference it gives 4.0, 5.0 or 6.0 GHz (N = 16, 20, 24) into 20 fF. It is designed at
transistor level in ngspice: every analog block is a hand-written SPICE subcircuit in `analog/`.
Its band is chosen at start-up by a counting binary search (divided edges counted over eight
reference periods, one bit at a time from the MSB, then a verify count at the window's top) and
kept through temperature by window tracking. The control logic that does this is synthesisable
SystemVerilog in `rtl/` (described in `docs/logic.md`), and a sampled z-domain model with a
cycle-by-cycle time model in `dewfall/` carries the loop through search, lock, noise and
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
| `bias` | analog/bias.sp | OTA forcing vdd/2 across one resistor: 10 µA with no Vt in it, copied to pump, buffer and V-to-I |
| `cp` | analog/cp.sp | current-steering pump, ~100 µA, each source group one 4-device stack with `m` (32 units in the UP source, DN sink and replica; boost 8 wide units), replica-biased DN sink |
| `ugb` | analog/ugb.sp | unity-gain buffer for the dummy branch; in hold it drives vctrl to a ladder tap |
| `lpf` | analog/lpf.sp | R1 1.9 kΩ + C1 45 pF ‖ C2 = C1/24 |
| `ladder` | analog/ladder.sp | window thresholds 5/14, 7/14, 9/14 of vdd, 8.3 µA |
| `strongarm` | analog/strongarm.sp | PMOS-input StrongARM with NOR SR latch, evaluates on ref's falling edge, 200 kΩ / 0.1 pF input filters against kickback |
| `v2i` | analog/v2i.sp | resistor-degenerated V-to-I with a Vgs-cancelling replica, fixed current filtered at 400 kHz, mirrored ×16 into the ring's supply |
| `ring` | analog/ring.sp | three current-fed stacked inverters, 4-bit binary switched-capacitor bank per stage, restoring tap |
| `tspc2` | analog/tspc2.sp | TSPC divide-by-two |
| `count` | analog/count.sp | divide by 8/10/12 on the ÷2 clock |
| `outbuf` | analog/outbuf.sp | four-inverter chain into 20 fF |
| `pll` | analog/pll.sp | the top level: connects the blocks, no devices of its own |

## Results

Every figure names the run that made it. "Schematic" means the block's own deck on its
transistors (`make bench B=NAME`, `signoff sim` at the corner named); "transistors, osc bench"
and "loop bench" are the sign-off command's benches; nothing here is from an extracted layout
(nothing analog is drawn). Figures not yet met, and rows not yet built, stand in
`signoff/pending`.

### The loop (loop bench, N = 20)

All figures from the whole sign-off run of commit 2fa1f58 (`.ci/run` on a clean clone with an
empty HOME: SIGNOFF OPEN, 52 minutes on 8 cores); schematic, nothing extracted.

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| search_code, band chosen by the counting search (N = 20) | 10 | 12 | 7 | band search on transistors (ring, ÷2, counter, V-to-I, bias, buffer holding vmid) |
| start_error_ps (≥ 100) | 137.9 | 138.0 | 137.8 | settling run: behavioural oscillator and dividers fitted at the corner, every other block transistors |
| lock_error_ps, largest of the last ten cycles (≤ 25) | 3.01 | 3.65 | 1.90 | settling run |
| static_phase_error_ps, mean of the last ten (≤ 8 at ss) | 2.68 | 3.41 | 1.70 | settling run |
| count_error, periods whose ring count differs from 20 (0) | 0 | 0 | 0 | ten cycles, whole IP on transistors |
| correction_ok (1) | 1 | 1 | 1 | ten cycles, whole IP on transistors: a 50 ps offset falls to 9.1 ps (tt), 31.2 ps (ss), −1.6 ps (ff), C1 rising 0.47, 0.46, 0.53 mV |
| power_mw, whole IP at 5 GHz into 20 fF (≤ 20 at tt) | 2.15 | 1.71 | 2.69 | ten cycles, whole IP on transistors |

The settling run starts 2 mV below the lock voltage with 138 ps of phase error and settles in
about 0.2 µs (about 60 reference cycles). The ten-cycle run starts in lock: a short run of the
whole IP with the PFD held in reset measures its ring at the oscillator fit's lock voltage
(0.09–0.11 % slow at every corner, the fit being the oscillator's alone), the start voltage is
trimmed by the fit's Kv (+0.7 to +0.8 mV), and ref is placed 50 ps ahead of the first divided
edge: an offset the pump must remove with the right sign.

![Lock at tt](docs/plots/lock_tt.png)

### Range (osc bench: transistors, all 16 bands at vlo, vmid, vhi)

Transistors (bias, V-to-I, ring with its band bank, ladder; the ring loaded by the ÷2 and the
output buffer into 20 fF), the `osc` bench of the sign-off command at each corner and both ends
of the temperature range: the whole sign-off runs of commits 4ffeb11, e9ab9f0 and 2fa1f58 (each
on a clean clone with an empty HOME) printed the same figures at every point. The one-band steps ran at
every point in the earlier `signoff sim` runs (the tt excursions below); the whole run now runs
them at ss and ff, as design review R4 asks, with the figures below again.

| corner, temperature | f(0, vlo) GHz (≤ 4.0) | f(15, vhi) GHz (≥ 6.0) | smallest overlap % (≥ 30) | highest f, band 15 at vdd, GHz | Kv/f over bands (1/V) | largest one-band step excursion (rad of ring phase) | power mW |
|---|---|---|---|---|---|---|---|
| tt −20 °C | 2.112 | 8.947 | 101.2 | 10.19 | 1.06–1.30 | 1.33 | 1.75 |
| tt 110 °C | 2.258 | 8.684 | 110.9 | 9.69 | 0.92–1.19 | 1.05 | 1.82 |
| ss −20 °C | 1.545 | 7.265 | 83.1 | 8.25 | 1.08–1.37 | 0.92 | 1.35 |
| ss 110 °C | 1.634 | 6.989 | 96.2 | 7.72 | 0.94–1.27 | 0.93 | 1.39 |
| ff −20 °C | 2.947 | 10.89 | 126.1 | 12.34 | 1.00–1.21 | 1.18 | 2.29 |
| ff 110 °C | 3.150 | 10.58 | 129.9 | 11.81 | 0.86–1.08 | 0.81 | 2.40 |

With every wire load doubled (stretch rows) the figures move by under 0.5 %: f(15, vhi) is
6.96 GHz at ss 110 °C, the tightest point. The bank spans 2.43–7.98 GHz at tt, vmid (3.3 : 1).
Kv/f spreads from 0.86 to 1.37 /V over corners and bands, wider than the plan's ≈ 1.25 /V: the
loop's bandwidth rows (model, not built yet) must be judged on these measured values.

![Tuning curves at tt](docs/plots/tuning_tt.png)

### Blocks (schematic decks, at tt / ss / ff)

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
| ugb | hold settling, 0.1 V step (ns) | 18 | 85 | 10 | ≤ 120 |
| ugb | precharge 0 V → vmid (ns) | 105 | 140 | 73 | ≤ 200 |
| ring + v2i + bias | highest frequency, band 15, vctrl = vdd (GHz) | 9.97 | 7.71 | 12.34 | dividers must count there |
| ring + v2i + bias | Kv/f, band 8 at vmid (1/V) | 1.28 | 1.28 | 1.23 | ≈ 1.25 |
| ring + v2i + bias | power (mW) | 1.68 | 1.31 | 2.19 | ≈ 3 |
| tspc2 + count | ÷16 / ÷20 / ÷24 and count at 16.1 GHz | exact, 1 | exact, 1 | exact, 1 | count at every ring frequency |
| strongarm | kickback on vctrl, both (mV) | 0.043 | 0.026 | 0.063 | ≤ 0.1 |
| strongarm | resolution (ps) | 92 | 88 | 90 | < 2000 |
| outbuf | rise / fall into 20 fF at 6 GHz (ps) | 11.8 / 11.9 | 19.8 / 18.6 | 7.5 / 7.9 | ≤ 25 |

The ss column of the block decks is the ss corner (110 °C, 0.665 V); the ring's range at both
temperatures is in the osc bench's table above.

## Use

    make loop     # the main job: the loop bench at typical (preset band, settling run, ten cycles on transistors)
    make test     # the tests, then the whole sign-off run (this is CI's command)

Other targets: `make search` (the loop bench with the band search on transistors first, which
must choose the preset band), `make osc` (the oscillator bench), `make logic` (the logic
bench), `make bench B=NAME` (any bench: ring, div, outbuf, osc, loop, blocks, margin, logic),
`make plots` (the PNGs in docs/plots from the last runs). Set `CORNER=ss` or `CORNER=ff` for
another corner.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`).
`make test` runs the project's own tests and then `signoff run signoff/dewfall.toml` whole, on
every corner; its last line is the verdict. **Only SIGNOFF PASS is signed off.** SIGNOFF OPEN
means that everything that failed stands on the pending list, `signoff/pending`, which CI prints:
every row not met, and every bench, part and planted fault not built yet, each with its reason.

The configuration `signoff/dewfall.toml` includes `signoff/dewfall.limits.toml`, a byte copy of
the specification's locked limits, and adds two rows of the project's own (`lock_settled`, the
settling run's own check, and `filter_margin`, the margin bench's phase margin that the planted
filter fault is aimed at). Its benches:

| bench | what it runs | points |
|---|---|---|
| `loop` | the preset band's fit, the PFD-held run, the settling run, two ten-cycle runs on transistors alone, the model's agreement | tt, ss, ff |
| `blocks` | the pfd, cp, ugb and strongarm decks, the ring's tuning table, pump currents, vctrl's .ac and ripple, then the model: spur, bandwidth, margin, jitter, lock time, ramps | each corner at −20 and 110 °C |
| `osc` | every band's tuning at vlo, vmid, vhi, the highest frequency, the 30 one-band steps at ss and ff | each corner at −20 and 110 °C, and at doubled wire load |
| `margin` | the preset band's bandwidth and margin from the pump, vctrl's .ac and three tuning runs | tt, ss, ff |
| `logic` | the cocotb cases around the time model, the RTL beside its Python reference, the Icarus reset test | once |
| `ring`, `div`, `outbuf` | the block decks in `benches/` | tt, ss, ff |

Two faults are planted by the sign-off run: `logic_slip_rising_edge` (the slip window sampled on
ref's rising edge, caught by the logic bench) and `lpf_swap` (C1 and C2 swapped, caught by the
margin bench's phase margin).

## Layout of the repository

`analog/` blocks · `benches/` block decks (behavioural stand-ins for the loop's settling run in
`benches/behav/`) · `rtl/` control logic · `tb/` its cocotb bench and Icarus reset test ·
`dewfall/` model, measurements and command benches · `tests/` (`cases/` the logic bench's tuning
tables, `faults/` the planted faults) · `signoff/` · `docs/` block descriptions, design rules,
design notes, review table, logic description, plots · `Makefile` ·
`.ci/run` (installs what the project uses, then runs `make test`).
