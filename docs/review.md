# dewfall-synth: review table

Each finding of the design review of the plan (*Design review of the plan*, R1–R10) and each case
of the second review of the plan has its test or run here, with its status at the last run named.
"Open" means the test is named but not yet built or not yet met; every such item also stands in
`signoff/pending`.

## Design review of the plan

| finding | test or run | belongs to | status |
|---|---|---|---|
| R1 search leaves vctrl above the window | verify count at vhi in the band search on transistors (`loop` bench, `dewfall/search.py`, log lines `search: verify`); model and cocotb cases with the target in the top third of a step above vmid at ss | transistors now; logic and model to come | search with verify on transistors in the loop bench (whole sign-off run of this change): tt band 10 (fast at vhi, kept), ss band 12 (kept), ff band 7 (kept); the loop then settles at tt and ss with vctrl inside the window (0.384 V, 0.380 V); the model and cocotb cases are not built (pending: `dewfall:spec:lock_time`, `logic`) |
| R2 cal_fail judged at the window's edges | cocotb case with the target between f(0, vlo) and f(0, vmid): locks, no cal_fail | logic | not built (pending: `logic`) |
| R3 slow band ramp holds a phase offset | bits switch at once (ring bench, `osc` one-band steps); model ramp rows with measured step sizes; one transistor run of a top-band step in lock at ss | oscillator, model | one-band steps run in the `osc` bench; model ramps and the ss step run not built (pending) |
| R4 ramped binary carry passes far codes | `osc` bench: each of the 30 one-band steps, up and down, abrupt, printing `step_excursion_max_rad` and each step's bit skew | oscillator | runs in `signoff run` at ss and ff, both temperatures, at the corner's own wire load, as R4 asks (before this change at every point: largest excursion 1.33 rad of ring phase at tt −20 °C, the 8→7 carry, about 0.07 rad at the PFD; 0.81–1.33 rad over all twelve points, `signoff sim osc`, transistors); the bits switch within 6–7 ps (ring deck) |
| R5 lock sampler inputs and threshold | `pfd` deck: q = 0 at \|error\| <= Δ/2 and q = 1 at >= 2Δ, both signs, at tt, ss, ff | pfd, sampler | met at tt, ss, ff and at ss −20 °C and ff 110 °C, 0.665 V (`pfd` deck, schematic); Δ = 30 ps tt, 40 ps ss, 25.5 ps ff |
| R6 losing the reference gives a false lock | cocotb cases, reference stuck high and stuck low | logic | not built (pending: `logic`) |
| R7 reference outside every band; divider range | `osc` bench prints `f_max_ghz` (band 15, vctrl at vdd) at every corner; `div` deck counts at that frequency; cocotb references too slow and too fast | oscillator, dividers, logic | highest ring frequency 12.34 GHz (ff −20 °C, `osc`); the dividers count at 16.1 GHz at tt, ss, ff (`div` deck) and to 23 GHz at ss (scratch sweep); logic cases not built (pending: `logic`) |
| R8 phase margin at the bandwidth edge | `phase_margin` row over every band, N, vctrl position and R, C at ±15 %, with the sampling lag | model | not built (pending: `dewfall:spec:phase_margin`) |
| R9 static phase error with mismatch | pump groups split into 32 unit instances; `static_phase_error_mismatch` row | cp, mismatch bench | pump built with 32-unit groups; mismatch bench not built (pending) |
| R10 jitter at the worst corner | `jitter` row at both temperatures at every corner, noise by source plotted | model | not built (pending: `dewfall:spec:jitter`) |

## Second review of the plan (cases found by reading the plan)

| case | test or run | belongs to | status |
|---|---|---|---|
| 1 slip count reads 7 or 9 in lock | rule 2 of the logic's description (*dewfall-synth: the control logic*); logic-bench case with edge jitter in lock | logic | not built (pending: `logic_slip_window`) |
| 2 PFD has no reset at the search hand-over | `pfd` has an `rst` input; `pfd` deck checks up = dn = 0 while rst is high; the loop bench's transistor run releases the dividers on a ref edge and the PFD after it | pfd, logic | fixed in the circuit; the logic's part not built (pending: `logic`) |
| 3 phase-error tail after a band step trips loss of lock | rule 3: 64 sampler-high cycles after the hold; ramp rows at N = 16, 20, 24 | logic, model | not built (pending: `logic_lol_after_step`) |
| 4 comparator offset at the end bands blocks lock | rule 4: code stops at 0 and 15; `below` ignored in band 0, `above` in band 15 | logic | not built (pending: `logic_end_bands`) |
| 5 reference stops, logic has no clock | rule 5: asynchronous clear of lock, lol set, pump off, hold; logic-bench case | logic | not built (pending: `logic_ref_lost`) |
