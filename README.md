# dewfall-synth

dewfall-synth is clocking IP for a system on chip: an integer-N charge-pump PLL with a banded
ring oscillator on ASAP7 (low-threshold FinFETs, 0.7 V ±5 %, −20 to 110 °C). From a 250 MHz
reference it gives 4.0, 5.0 or 6.0 GHz (N = 16, 20, 24) into 20 fF. It is designed at
transistor level in ngspice: every analog block is a hand-written SPICE subcircuit in `analog/`.
Its band is chosen at start-up by a counting binary search (divided edges counted over eight
reference periods, one bit at a time from the MSB, then a verify count at the window's top) and
kept through temperature by window tracking.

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
 LOGIC (to be built): sequencer · band search · tracking · lock and LOL · registers
```

| block | file | circuit |
|---|---|---|
| `pfd` | analog/pfd.sp | tri-state PFD of two static edge flip-flops, one-gate AND reset (26.7 ps pulse at tt), `lk`/`lkd` for the sampler, `rst` input for the search hand-over |
| `sampler` | analog/sampler.sp | master-slave flip-flop plus metastability latch: q = 1 when the phase error exceeds Δ |
| `bias` | analog/bias.sp | OTA forcing vdd/2 across one resistor: 10 µA with no Vt in it, copied to pump, buffer and V-to-I |
| `cp` | analog/cp.sp | current-steering pump, ~100 µA, every source group split into 32 unit instances, replica-biased UP source |
| `ugb` | analog/ugb.sp | unity-gain buffer for the dummy branch; in hold it drives vctrl to a ladder tap |
| `lpf` | analog/lpf.sp | R1 1.9 kΩ + C1 45 pF ‖ C2 = C1/24 |
| `ladder` | analog/ladder.sp | window thresholds 5/14, 7/14, 9/14 of vdd, 8.3 µA |
| `strongarm` | analog/strongarm.sp | PMOS-input StrongARM with NOR SR latch, evaluates on ref's falling edge, input filters against kickback |
| `v2i` | analog/v2i.sp | resistor-degenerated V-to-I with a Vgs-cancelling replica, fixed current filtered at 400 kHz, mirrored ×16 into the ring's supply |
| `ring` | analog/ring.sp | three current-fed stacked inverters, 4-bit binary switched-capacitor bank per stage, restoring tap |
| `tspc2` | analog/tspc2.sp | TSPC divide-by-two |
| `count` | analog/count.sp | divide by 8/10/12 on the ÷2 clock |
| `outbuf` | analog/outbuf.sp | four-inverter chain into 20 fF |
| `pll` | analog/pll.sp | the top level: connects the blocks, no devices of its own |

## Results

RESULTS_TABLE

## Use

    make loop     # the main job: the loop bench at typical (band search, settling run, ten cycles on transistors)
    make test     # the tests, then the whole sign-off run (this is CI's command)

Other targets: `make osc` (the oscillator bench at typical), `make bench B=pfd` (one block's deck
at typical), `make plots` (the PNGs in docs/plots from the last typical runs). Set `CORNER=ss`
or `CORNER=ff` for another corner.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`).
`make test` runs the project's own tests and then `signoff run signoff/dewfall.toml` whole, on
every corner; its last line is the verdict. **Only SIGNOFF PASS is signed off.** SIGNOFF OPEN
means that everything that failed stands on the pending list, `signoff/pending`, which CI prints:
every row not met, and every bench, part and planted fault not built yet, each with its reason.

The configuration `signoff/dewfall.toml` includes `signoff/dewfall.limits.toml`, a byte copy of
the specification's locked limits. Its benches: the block decks in `benches/` (run with
`make bench B=NAME`), and two command benches in the Python package `dewfall/`: `osc` (every
band's tuning at the window's edges at both temperatures, the highest frequency, the 30 one-band
steps) and `loop` (band search on transistors, settling run, ten reference cycles on transistors
alone).

## Layout of the repository

`analog/` blocks · `benches/` block decks (behavioural stand-ins for the loop's settling run in
`benches/behav/`) · `dewfall/` measurements and command benches · `tests/` · `signoff/` ·
`docs/` design rules, design notes, review table, logic description, plots · `Makefile` ·
`.ci/run` (installs what the project uses, then runs `make test`).
