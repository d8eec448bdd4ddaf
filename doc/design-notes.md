# dewfall-synth: design notes

Each design failure met while building the IP: what failed, its cause, its fix. Runs are named
by bench and corner; "scratch" means a deck outside the sign-off command, not kept.

## Loop and benches

- **Behavioural loop first (tt, scratch).** Behavioural PFD (XSPICE flip-flops, 25 ps reset),
  ideal 100 µA pump, the first-cut filter (1.9 kΩ, 45 pF, 1.875 pF) and an XSPICE oscillator of
  Kv/f = 1.25 /V locked at N = 20 from 300 ps and vctrl 20 mV low: vctrl 0.3500 V after 2 µs,
  phase error under 2 ps after 100 reference cycles. No failure; the filter stays as planned.
- **XSPICE oscillator stops the transistor loop.** With the XSPICE controlled oscillator and
  divider (`d_osc`, `d_fdiv`, `dac_bridge`) driving the transistor PFD, ngspice stopped with
  "timestep too small" at the first divided edge. Cause: an event forces a time point that the
  ASAP7 models cannot converge at after a long step. Fix: the behavioural oscillator and dividers
  are now analog (a quadrature oscillator at f(vctrl)/N with a tanh edge and two transistor
  inverters), `benches/behav/vcodiv_behav.sp`.
- **"Timestep too small" at clock edges after long steps.** Even two inverters driven by a pulse
  stop at a 100 ps largest step, and the loop's settling deck stopped at 5 to 20 ps. Cause: the
  default charge tolerance (`chgtol` = 1e-14 C) is far above an ASAP7 device's charge (~1e-17 C),
  so the step control does not slow down before an edge, and the models do not converge on the
  long step. Fix: `.options chgtol=1e-18` in the loop and search decks, with a largest step of
  5 ps; 20 ps with `reltol=1e-4` also ran but took more steps.
- **Supply ramps gave wrong frequencies.** Decks that ramped vdd from 0 at t = 0 measured the
  ring before the V-to-I's fixed current had settled (its gate filter is 400 kHz), and the
  buffer held vctrl at 0.59 V in place of vmid. Fix: supplies start at their level from the
  operating point, and the ring starts from `.ic` on one stage.
- **The whole transistor loop is too slow to settle in ngspice.** A scratch run of the settling
  deck (pump, buffer, PFD, sampler, comparators, bias on transistors; 1310 devices) took 33 s of
  ngspice per reference cycle (about 1100 time points of 30 ms): about 3 hours for 300 cycles,
  and the whole transistor loop more. Cause: the OSDI BSIM-CMG model costs about 20 µs a device
  and time point, and the pump's 32-unit groups of 4-device stacks alone are 825 devices. Fix,
  as the specification allows: the settling run uses the behavioural oscillator and dividers,
  and ten cycles run on transistors alone; the pump's unit count is being cut (see the pump's
  notes).
- **No operating point for the band search's deck (tt, band 11).** Gmin and source stepping
  both failed: the dividers' latches, the TSPC's dynamic nodes and the held ring have no
  preferred state at DC. Fix: `.options rshunt=1e9` (1 GΩ from every node, under 1 nA) in the
  search and loop decks, with the ring's first stage and the comparators' latches given a state
  by `.ic` and the sampler's slave latch by `.nodeset`.

- **The loop bench's oscillator fit stopped at tt** (whole sign-off run of this change): no
  operating point for band 10 at vctrl = 11/14 of vdd with the first guess of vring. Fix: the fit
  uses the osc bench's tuning runs, which try the next guess where the operating point fails.
- **A whole sign-off run timed out on two oscillator points** (ss at −20 and 110 °C, past the
  default 30 minutes a run while twelve points and three loop runs shared eight cores). Fix:
  the osc bench may take 90 minutes a point, runs at lower priority, and all benches start at
  once (`signoff run -j 16`), so the loop runs are not queued behind it.

## Oscillator core (bias, V-to-I, ring)

- **Transient aborts at ff, −20 °C** (ring deck): "timestep too small" at a 1 ps step, exit
  code 0. Cause: convergence of the ASAP7 models at that corner. Fix: 0.5 ps step at ff.
- **The ring did not start at ff, −20 °C**: the transient began at the ring's metastable DC
  point. Fix: `.ic v(xring.n1)=0`.
- **No headroom at ss in the first sizing**: 400 fins at 2.5 mA put the ring's supply at 0.61 V
  of 0.665 V, leaving the current source none. Fix: 600 fins at about 2 mA, vring ≈ 0.46 V at
  every corner.
- **Kv/f too high and unequal across bands**: 1.71–1.79 /V in bands 0–11, 1.35 in band 15.
  Cause: the ring's d ln f / d ln I is 0.6–0.8, not 1. Fix: degeneration 2.4 → 3.3 kΩ and more
  fixed current: 1.22–1.25 /V in bands 0–12 at tt; band 15 stays near 1.0 /V (open).
- **Kv/f moved with temperature** (1.05 at ff 110 °C to 1.52 at ss −20 °C, band 8). Cause: the
  V-to-I device's Vgs. Fix: a replica device at vdd/2 subtracts it; now 1.07–1.33 /V.
- **Bit skew 11 ps**: equal 16-fin bit inverters with bit 3 carrying 8 times the load. Fix:
  40-fin bit inverters, 5.7–7.0 ps.
- **Range margins lopsided**: with the planned 2.8–9 GHz bank, f(0, vlo) at ff 110 °C was
  3.84 GHz (4 % margin) and f(15, vhi) at ss −20 °C 8.16 GHz (36 %). Cause: a current-fed ring
  spreads only ×0.72 to ×1.22 over corners, not twofold. Fix: the bank moved about 12 % lower
  (2.43–7.98 GHz at tt, vmid; 3.3 : 1); margins 27 % and 16 % (scratch sweep of all bands).

## PFD and sampler

- **Reset pulse 46 ps at tt**: the AND was a NAND and an inverter from the outputs plus two delay
  inverters. Fix: `rr = NOR2(bu, bd)` in one gate: 26.7 ps.
- **Lock threshold 16 ps with a two-inverter Δ**: the sampler's aperture and lk's slow fall ate
  part of Δ. Fix: two more delay inverters: 30/31 ps at tt (25.5 ps ff, 39.6 ps ss).
- **Net pulse 2.7 ps past the error, both signs**: the later flip-flop's internal node had not
  fallen when reset came. Fix: NAND2 pull-down 4 → 6 fins, pull-up 3 → 4: +1.6/−2.4 ps.
- **No operating point at ss, −20 °C**: the sampler's slave latch is bistable at DC. Fix:
  `.nodeset` on it in the decks (the loop's decks too).
- **up led upb by about 4 ps** with a 3-fin transmission gate. Fix: 2 fins, −0.9 to −2.5 ps.
- **Singular matrix** with dummy gate loads made of shorted transistors. Fix: dummy inverters.

## Comparators and output buffer

- **Ladder taps kicked by 0.25–0.37 V** with the input gates straight on the 19 kΩ taps. Fix:
  20 kΩ / 1 pF filters on both inputs inside the block: tap kick 0.2–0.4 mV, vctrl 0.03–0.06 mV.
- **No operating point** (singular matrix at the SR latch's metastable point with the models'
  thermal nodes). Fix in decks: `.ic` on the latch outputs and `.options rshunt=1e9`.
- **rshunt moved vctrl by 1.3 mV** through the bench's 1 MΩ source. Fix: thresholds from the
  voltages the comparator saw.
- **Offset at 0.25 V common mode**: 4 latch instances gave 3.2 mV sigma. Fix: latch pair 8
  instances, input pair 24.
- **outbuf rise 30.5 ps at ss** with three stages. Fix: four stages, last 34/44 fins: 19.8 ps.

## Dividers

- **Charge sharing in the TSPC output stage**: with the clock device at the bottom of the stack
  the output held only 0.47 V at tt. Fix: clock device next to the output.
- **Output dip in a counter stage holding a 1** (0.36 V at ss, under half of vdd). Fix: a 4-fin
  evaluate stack against a 1-fin output stack: 0.45 V.
- **Reset level against the first edge**: a periodic Johnson counter cannot hold `div` low in
  reset and rise first after N cycles. Fix: a start latch cleared by `rst` and set on clock M;
  `div` = feedback AND latch AND NOT rst.
- **Runt pulse at reset** (0.23 V on `div` when rst rose with the feedback low). Fix: `rstb` as a
  third input of the output NAND.
- **N = 16 failed at 16.1 GHz at ss with doubled wire load** (3-high PMOS stack of the feedback
  gate). Fix: 4-fin PMOS there; counts to 23 GHz.
- **Slow half-rate clock** (15 ps rise at ss with a 4-fin driver). Fix: 8-fin driver, 8 ps.
- **Bench numerics**: 4 ps steps stopped at ff ("timestep too small"), fixed with 1 ps; no
  operating point at ss, −20 °C (floating dynamic nodes), fixed with `rshunt=1e10`.

## Pump, buffer and filter

- **UP/DN mismatch up to 9 % over the window at tt** with plain 4-stack mirrors (finite output
  resistance; the PMOS side compresses near vhi). Fix: a replica-bias amplifier.
- **−4 % at ss at vhi with the amplifier on the PMOS gate**: an NMOS-input stage cannot pull its
  output to ~0.25 V, and the buffer tracked 14 mV low with its load pair in triode. Fix: the
  amplifier drives the NMOS gate; 2-fin buffer load.
- **DN current fell 5 % at vlo, 35 % with boost**: the buffer could not sink the UP current
  dumped into vdum and the replica followed vdum. Fix: the replica senses vctrl; buffer sink
  100 → 150 µA.
- **Operating points took minutes or failed**: boost groups parked with gates at the rails left
  192 floating stack nodes. Fix: keep them biased and open their drains.
- **Falling hold step took 154 ns**: the buffer's sink in triode and low loop gain while R1
  charges C1. Fix: half the sink's current density, Cc 0.6 → 0.3 pF.
- **Solver aborts at ff/ss at edges**: driver inputs through 1 kΩ failed operating points;
  transients stopped above ~20 ps steps. Fix: 50 Ω generators, 10 ps PWL edges, 2 ps steps.
- **Open: random UP/DN mismatch** worst of 12 seeds 5.2 % (σ ≈ 2.5 %, scratch run at tt, vmid),
  against R9's 4 %: not yet met; the mismatch bench will hold the row.

## Oscillator bench

- **Abort at the stop time**: "timestep too small" when the stop time was not a whole picosecond
  (exit code 0). Fix: every time in a deck rounded up to whole ps.
- **Unsettled start from a supply ramp**: band 7 read 1.63 GHz in place of 4.35 GHz. Fix: start
  from the DC operating point.
- **Operating point at the ring's balanced state did not converge** (tt −20 °C, every band at
  vmid). Fix: `.ic` on two ring nodes; the ring starts at once.
- **The V-to-I's operating point "converged" to a node at −2e17 V** at ss −20 °C. Fix: first
  guesses of vring by `.nodeset` tried in turn, retried only on operating-point failures.
- **Slow start**: low bands took 3 ns to settle. Fix: a settling check between the window's
  halves, and a longer window where fewer than 8 cycles fall in it.
- **Two decks with one name raced on one file** in the process pool. Fix: distinct names.

## Loop runs at the corners

- **The ten-cycle transistor run does not show the error falling** (tt check run, ss whole run):
  started from the oscillator fit's lock voltage, the whole transistor IP runs 0.1–0.15 % slow,
  so the divided edge drifts later by about 6 ps a cycle; the pump answers with the right sign
  (C1 +0.39 mV over the ten cycles) and turns the drift round by the eighth cycle, but the error
  ends above its start (16.3 → 26.0 ps at tt). Cause: the fit's lock voltage is the oscillator's
  alone, not the loop's. Fix: a short run of the whole IP with the PFD held in reset measures
  its own ring at that voltage (tt: 4.9947 GHz, −0.11 %) and the first divided edge; the ten
  cycles start from the voltage trimmed by the fit's Kv (+0.82 mV at tt) with ref placed 50 ps
  ahead of the first divided edge, a deliberate offset that the pump must remove. Whole CI run
  of 2fa1f58: met at every corner (50 ps falls to 9.1 ps at tt, 31.2 ps at ss, −1.6 ps at ff).
- **The pump-off start had no operating point** (tt, every guess but one): holding cp_en low
  changes the pump's bias point, and its operating point failed where the pump-on one passed.
  Fix: the short run keeps the pump enabled and holds the PFD in reset instead; the operating
  point is the one the ten cycles use. Even so a start voltage 25 µV away failed with the first
  guess of the ring's supply, so both runs try the guesses in turn.
- **No operating point for the trimmed start at ss** (CI run of e9ab9f0, SIGNOFF FAIL: the loop
  bench stopped at ss; tt and ff corrected 48 → 9 ps and 49 → −2 ps): at 0.381012 V all four
  guesses of the ring's supply failed (gmin and source stepping, then the transient operating
  point). A grid of 24 operating points at ss showed the failures scattered: 20 µV above, three
  guesses of four passed; more DC iterations (itl1 500, 1000) and more gmin or source steps did
  not help; rshunt 1e8 did, but loads every node with 100 MΩ. Fix: where every guess fails, the
  start voltage is nudged by ±20, then ±50 µV (at most 0.24 ps of drift a cycle against the
  50 ps offset), each with every guess, a fixed count of tries.
- **An oscillator point passed the decks' own 600 s limit** (the CI run of 463cbff, which ended
  SIGNOFF FAIL; its tail names ss, 110 °C at doubled wire load): twelve oscillator points of four
  runs each shared the cores with the loop runs. Fix: the per-deck limit only guards against a hang (3600 s); the bench's time-out
  is the limit. The oscillator bench runs at the lowest priority, and the one-band steps (more
  than half of a point's time) run where design review R4 asks for them, at ss and ff at the
  corner's own wire load.
- **The whole transistor IP had no operating point at tt** (check run): the ring's supply node
  needs a first guess. Fix: the osc bench's guesses and ring start, tried on a 10 ps run before
  the long one.

## Pump and comparators in the m form (review of the first landing, L2 and L10)

- **The pump set the CI time.** Its 211 unit instances (825 devices) took 6.4 minutes for the cp
  deck and about two thirds of the settling deck's time. Fix: each source group is one 4-device
  stack whose device lines carry `m` (an `m` on an `X` line does not reach the OSDI FinFETs),
  its inner nets carrying `m` wire loads; the mismatch bench expands the groups into separate
  devices (`dewfall/expand.py`). The cp deck now takes 67 s at tt with the same currents to five
  digits; a 13 ns slice of the settling deck ran 3.1 times faster. The boost groups are 8 wide
  units (they need their current, not a match).
- **The comparators' input filters loaded vctrl with 2 pF behind 20 kΩ.** Fix: 200 kΩ and
  0.1 pF, the same 20 ns. Each branch is now 0.10 pF at tt (0.12 ss, 0.09 ff, strongarm deck)
  and the kickback 0.04 mV. The kick on the ladder taps doubled to 0.55 mV, which no row holds.
- **The settling deck still took 23 s a reference cycle.** Fix: the comparators' and the
  buffer's parallel one-fin devices (24, 8 and 6 a side; 32 a side) are one line each with `m`
  too: 566 devices became 434, and a 20 ns slice of the settling deck ran in 98 s instead of
  138 s. The buffer and comparator decks give the same figures (tt).

## Loop bench (review of the first landing, L4 to L8)

- **The settling run did not settle in five R1·C1 from 15 mV low** (tt, scratch): the slow
  R1·C1 mode's tail still moved the mean of the last ten errors by 0.67 ps. Fix: start 10 mV low,
  and continue a run that has not settled from its own end state by 2 R1·C1, at most twice.
- **Larger time steps abort the settling deck.** Largest steps of 10, 20 and 50 ps stop with
  "timestep too small" at the ref driver's middle node; the step stays at 5 ps.
- **At 5 ps the ff settling run stopped too** once the bias had its start-up branch ("timestep
  too small" at ref_mid at 20.1 ns, 150 ps after a ref edge, `signoff sim` at ff on this change).
  Taking back any one of the four changed blocks moved the stop to 12.2 ns rather than removing
  it, so the deck sits at the edge of what trap does at that node. 4 ps ran through, as did 5 ps
  with trap's damping `xmu` 0.45 or 1 fF more on ref_mid. Fix: a settling run that stops runs
  again at 4 ps, then 3 ps (the ten-cycle runs already fall back from 4 to 3 ps).
- **The behavioural divider had no latency** (L8). The transistor dividers take 74 ps from a ring
  edge to the divided edge at tt. The behavioural edge is delayed by that latency less its own two
  inverters (8 ps), and the bench checks the two within 4 ps.
- **The ten-cycle set-up allowed only a lagging divided edge.** Ref's edge had to come before the
  dividers' release. Fix: the PFD is released just after the ref edge before the paired one.
- **The band search on transistors took most of the loop bench's time** (5 to 8 minutes a trial,
  five trials in series). Fix: the loop bench starts from each corner's preset band (the bands
  that search chose in the whole sign-off run of 2fa1f58), which the fit must show to hold the
  target inside the window; the search on transistors is a make target (`make search`), and the
  search in the sign-off run is the logic's, on the model.

- **The oscillator bench's tuning took half of the run's CPU time** (49 runs at a 1 ps step, about
  20 CPU-minutes a point, twelve points, and as much again for the band steps at ss and ff at both
  temperatures). Fix: tuning runs at a 2 ps largest step, run again finer where that gives fewer
  than 50 steps a cycle (band 15 at vhi and at vdd at ff); at ff, −20 °C the figures agree with
  the 1 ps runs within 0.1 % in half the time. The band steps stay at 1 ps and run at each
  corner's own temperature, where the larger excursion was at both corners.
- **The band steps at 1 ps still took more than half of an ss or ff point's time.** At ss,
  110 °C, band 7 to 8 and back gave 0.2419 and 0.9014 rad at 1 ps and 0.2431 and 0.9178 rad at
  2 ps, with frequencies within 0.01 %, in a third of the time. At 2 ps three of the fifteen runs
  (bands 0, 2 and 5) stopped with "timestep too small" at the band drivers' input edges. Fix: the
  steps run at the tuning runs' 2 ps (finer above 10 GHz), and a run that stops at an edge runs
  again at 1 ps.
- **The tuning runs read the ring in its first nanoseconds.** Each frequency is measured 2 to 6 ns
  after the ring starts, while its bank's floating nodes still settle (see the loop bench's
  notes): the tables read about 0.1 % fast at tt and 0.2 % at ss. This is under a tenth of the
  range rows' margins, and the loop bench trims its start from the IP's own settled ring.
- **The sign-off run queues the loop bench behind the oscillator and blocks points.** It starts
  the points in the order of the locked rows, so with seven at a time the three loop points (the
  longest chain, about 40 minutes at ss) began 32 minutes into the run, and the machine then ran
  three to six ngspice processes for the last 40 minutes. Fix: the whole run starts every point
  at once (`signoff run -j 32`), and the ngspice runs share the machine through one pool of nproc
  tokens (`dewfall/cores.py`), three of them kept for the loop bench's runs.

- **The −50 ps ten-cycle run at ss does not move C1 enough** (whole sign-off run of 933186e):
  C1 −0.128 mV against the 0.156 mV the repaired check asks, because the error ran through zero
  by the fifth cycle. Splitting each run's ring frequency into Kv times vctrl plus a common term
  showed that common term falling by 11 MHz at ss (5 at tt, 2 at ff) over the runs, most of it in
  their first 10 ns. With the PFD held and vctrl fixed (tt, 40 ns of the whole IP) the ring ran
  at 5.0035 GHz in the first 2 ns after the dividers' release and settled at 4.9919 GHz after
  about 20 ns. About half of this is the ring itself: alone on an ideal supply it slows by 0.13 %,
  most of it in 3 ns, as the floating nodes of its switched-off bank branches (222 mV mean at tt)
  take up their running charge. The rest comes through the V-to-I's output (holding vring at its
  running level in the operating point did not change it). The PFD-held run, read 2 to 6 ns after
  the start, so trimmed the start to a ring 0.2 % faster than the one the runs then had. Fix: the
  ring runs 12 ns before the dividers are released, in the PFD-held run and both ten-cycle runs.
  The ss PFD-held run then read the IP's ring 0.218 % below the fit, against 0.070 % before.
- **After the longer start the ten-cycle runs began 26 ps early** (ss: +25.2 and −74.8 ps
  against the +51.6 and −48.4 planned). Cause: the trim moves the ring by 0.2 %, which over the
  12 ns before the release shifts every ring edge by 26 ps, and the plan scaled only the time
  after the release; the shift could as well move the first counted edge by a whole ring period.
  Fix: every edge's time scales from t = 0 by the two rings' frequency ratio, and the dividers are
  released at the held run's release time scaled the same way, so they count from the same ring
  edge. At ss the runs then began at +52.6 and −47.4 ps.
- **The PFD-held run stopped at ff** ("timestep too small" at the first ref edge, 11.6 ns, with
  the ring running; at 2 ns it had passed). Fix: a whole-IP run that stops after its start runs
  again at a 3 ps largest step.
- **The model's phase response missed the settling run by 21 % at tt and 30 % at ss** (3 % at
  ff). The model's error rose 7 ps a cycle more than the run's from the first cycle (158 against
  144 ps at the peak, tt). Cause: the model's oscillator was the least-squares quadratic through
  the fit's seven tuning points (0.19 to 0.5 V), which sits 0.1 to 0.3 % off the tuning near lock,
  while the settling run's oscillator is the cubic through the same points. Near lock 0.2 % is
  about 8 ps of drift a cycle. Fix: the model takes the settling run's own cubic, at the lock
  voltage and 30 mV either side. From the sign-off run's own settling data the figure is then
  0.79 % at tt, 0.84 % at ss and 1.83 % at ff.
- **The settling deck's stand-in for the ring's supply held the V-to-I's output 66 mV low**
  (L8). Its resistor was the tuning run's ring supply over the whole tuning bench's supply current,
  which holds the bias, the V-to-I's own branches, the ladder and the output buffer besides the
  ring. Fix: the tuning decks sense the ring's own current through a 0 V source, and the stand-in
  is the ring's supply over that current (251.8 Ω at ss, against 210.8 Ω before).
- **A larger step in the settling run, tried again for the CI time.** 734 of its 1011 steps a
  reference cycle sit at the 5 ps limit, so 10 ps would save about a third. Trap at 10 and 20 ps
  still stops at 0.11 ns ("timestep too small" at the logic drivers' outputs ref_mid, then boost
  with ref driven directly), with or without rshunt and chgtol, and with the behavioural
  oscillator's rate node scaled from 1.6e9 to 1.6 V. Gear at 10 ps runs, but takes 1117 steps a
  cycle, two thirds of them under 1 ps. KLU in place of Sparse 1.3 gains under 10 %. The run stays
  at trap and 5 ps.

- **The planted faults' runs had one core.** The whole run set DEWFALL_JOBS=1 (one ngspice at a
  time a bench), so after the rows the pump fault's mismatch point at ss ran its 105 decks one
  at a time (8.2 minutes of the run of d429375). Fix: the benches start their runs on threads,
  which cost no memory while they wait for the pool, as many as there are cores, and the pool
  alone decides what runs.
- **The CPU time of the whole run, about 450 CPU-minutes, sets its length** (the loop chain
  at ss is about 37 of the 58 minutes of rows). One run of each deck at tt, 110 °C (eight at
  once on the machine) gave the split: the oscillator bench's 588 tuning runs about 12 s each
  and its 30 band steps 44 s each (about 145 CPU-minutes), the loop bench about 145 (its six
  ten-cycle runs 15 minutes each, its settling runs 14 to 22), the blocks bench 75 (the pfd deck
  279 s a point), the mismatch bench 25 and the divider deck 22 (441 s a corner). Fixes: the pfd
  deck and the divider's 5 GHz runs at a largest step of 2 ps (pfd: reset pulse 0.07 ps off the
  1 ps run in 55 % of the time; divider: latency 0.35 ps off in 64 %), and the osc bench's
  windows at vlo, vhi and vdd from the band's measured vmid frequency (14 % less simulated time
  at tt, figures within 0.05 %). Tried without a gain: the settling run at 10 ps with trap's
  damping still stops at ref_mid (`xmu` 0.45 and 0.4 at 2.1 ns, 0.3 and 0.2 at 0.11 and
  0.006 ns, against 0.11 ns at 0.5).
- **The cuts did not shorten the whole run.** The whole CI run of 84b82cd took 65 minutes (rows
  62.5, planted faults 2.7 against 8.2 before): the faults' runs now share the machine, but the
  rows' stage grew. The loop chain ended after 51 minutes, and the last 14 went to the blocks and
  osc points' last serial stages (noise runs, ripple, band steps) with two to six ngspice runs on
  eight cores, because the pool serves every waiting run alike and every point reaches its last
  stage near the end. The pfd deck's bracket ends (L9) and the failing-input tests beside the run
  added about 10 CPU-minutes. Next: the pool serving the oldest point's runs first.

## Sign-off run's cost (review of the second landing, S10)

The whole run of fdc7b45 took 462 CPU-minutes (419 of them ngspice's) in 68.5 minutes. The
ledger that every ngspice run now writes (`build/ngspice-cost.tsv`, summed by `python3 -m
dewfall.cost` at the end of `.ci/run`) split the 419 minutes as loop 187 (settling runs 78,
ten-cycle runs 90, PFD-held runs 14), osc 119, blocks 72, mismatch 21 and its planted fault 9,
power-up 7 and margin 4.

- **The settling run stops at ngspice's default charge tolerance** (tt, "timestep too small" at
  the ref driver's middle node at 4.2 ns). At 1e-16 it runs through in about 60 % of the CPU
  time of 1e-18. Over the three corners the lock error moved by +0.15 to +0.72 ps, the static
  error by −0.05 to +0.27 ps and the model's error by +0.2 to +0.6 %, each under a tenth of its
  row's margin (`signoff sim` of the loop bench at tt, ss and ff on 6842745).
- **The ten-cycle runs waited for the settling run.** They started from its end state, so the
  loop bench's chain was the held run, the settling run and a ten-cycle run, about 50 minutes at
  ss. Fix: they start from the PFD-held run's lock state (vctrl and C1 at the fit's lock voltage
  trimmed by the IP's own ring), beside the settling run, and their errors count from the
  settling run's settled error once it has ended. Their first errors now land within 0.6 ps of
  ±50 ps (1.4 ps before), and every run counted 20 and corrected at tt, ss and ff. With the held
  run they share ngspice's default tolerance, which costs each about 40 % of the CPU time of 1e-18
  (the ring 0.04 % slower and the dividers' latency 1.7 ps longer at tt, both measured by the
  held run that trims them).
- **Three cores sat idle after the loop bench had ended.** The pool kept three of its eight
  tokens for the loop bench, and once its points were done the blocks and osc points' last
  stages ran on five. Fix: no token is kept; a waiting run of the loop bench's chain still goes
  first, and its ten-cycle runs wait as any other bench's run.
- **Waiting runs polled the pool.** A hundred threads trying the tokens every 0.2 s took 0.8 of a
  core, and a whole run has that many waiting for most of its length. Fix: the runs queue on a
  lock, and only the one at the head of each queue polls (0.1 CPU-s in 10 s for the same
  hundred).
- **The oscillator bench ran every tuning point at 2 ps.** The cap binds everywhere (3009 steps
  for 6 ns in every band), so a low band spent 250 steps a cycle. Fix: the end bands at vmid run
  first, the other bands at vmid are planned from them (1/f linear in the code; the prior reads up
  to 7 % low in the middle bands), and vlo, vhi and vdd from each band's measured vmid frequency:
  50 steps a cycle at the point's highest frequency, at most 4 ps, and windows of 11 cycles. At
  4 ps band 0 read 0.02 % and band 8 0.05 % low against 2 ps in 40 to 55 % less CPU time. Above
  about 4.5 ps the V-to-I's output node stops the run, and at 4 ps band 7 at vhi stopped once in
  the bias's start (tt, −20 °C), so a tuning run that stops runs again at 2 ps. The tt, −20 °C
  point gave f(0, vlo) 2.1114 GHz, f(15, vhi) 8.9476 GHz and an overlap of 101.2 % against
  2.1120, 8.9476 and 101.0 in the whole run of fdc7b45.

- **The cuts above took 462 CPU-minutes only to 429, and 68.5 minutes to 68.6.** The whole run
  of 9a5f4c1 shortened the loop bench's chain to about 25 minutes and its CPU time from 187 to 119
  minutes, but the run is bound by its total work, and the same runs cost 15 to 40 % more CPU time
  on a fully loaded machine than alone (the osc bench's band steps 18 CPU-minutes in one run and
  30 in the other). Its last stages were again the blocks points' noise runs and the osc points'
  band steps, each behind a queue of several hundred runs. Fix: the blocks bench runs its decks,
  its tuning and its pump, .ac and ripple runs side by side, and the other temperature's tuning
  beside this one's; the osc bench runs its band steps beside the other taps (they need only the
  vmid runs); the pool has a third level, for the mismatch, margin and power-up benches, whose
  short chains fill the machine's gaps at the end.
- **The flow bench and its fault took 9.3 minutes after the rows** (two threads, half of it in
  detailed routing), against 2.7 minutes for the other faults. It was taken out of the sign-off
  run while the run was over 45 minutes, and it stays out for its 20 CPU-minutes, which would
  take the run past 240 (`make flow`; its rows stand on the pending list with the figures of that
  run).
- **KLU stopped a mismatch seed's DC sweep** (tt, seed 1, "dc simulation(s) aborted") where it
  had saved 27 % on another seed's. In the oscillator bench's deck it saved 20 % of a tuning
  run at tt and gave the ss, 110 °C figures to four digits, but in the whole run of 70fd08e every
  tuning and step run at ss, 110 °C lost its operating point at the first guess of vring and ran
  again, and seven of the fifteen band steps stopped and ran again at 1 ps: the osc bench took 135
  CPU-minutes against 116 with the sparse solver. Every deck keeps the sparse solver.

- **With these, the whole run of 70fd08e took 60.5 minutes and 436 CPU-minutes** (rows 57.7,
  faults 2.8). The mismatch, margin and power-up benches, put last, ran their seeds in the run's
  last 10 minutes, and the osc bench's KLU reruns took about 19 CPU-minutes of it. The run stays
  bound by its total work.

The second round cut each bench's own runs at the same coverage, one bench at a time, each cut
measured on its decks and each figure checked against the whole run of 70fd08e at the points
named (`signoff sim` on the branch that made it).

- **The settling run spent two of its five R1·C1 on its own start.** From 6 mV below lock the
  phase step and the offset together excite the slow R1·C1 mode, and at ss the run was still on
  its tail at the end (its errors fell from 5.7 to 1.7 ps over the last 60 edges in the run of
  70fd08e, where the static error read 1.87 ps). On each corner's parts from that run the time
  model cancels that mode 1.2, 1.2 and 2.0 mV below lock at tt, ss and ff. A start 1 mV below left the static
  error still rising at the end of three R1·C1 (0.91 ps at tt and 1.05 ps at ss, against about
  1.2 ps from a fit of the tail), so each start lies 0.3 mV below the model's point, where the
  run comes down to its static error: 1.5, 1.5 and 2.3 mV. The ff start was first 1.5 mV, and
  in the whole run of 77d13c4 its static error still rose 0.035 ps an edge at the end (0.78 ps,
  passing the settled check). Each run lasts three R1·C1. In the whole run of 3a9ef73 the static
  errors read 1.32, 1.45 and 1.43 ps at tt, ss and ff (1.35, 1.86 and 1.27 in that of 9a5f4c1),
  each coming down, and the three settling runs took 31 CPU-minutes against 60.
- **The oscillator bench spent about a second of every run on its operating point.** With only
  vring guessed, a singular matrix at the ring's np3b sent each operating point into gmin
  stepping (about 900 iterations). Fix: one short run a tap finds its operating point, and every
  later run at that tap starts from all of its nodes, with the band's bits and switch gates set
  from its code (48 to 57 iterations, 0.07 s against 0.98 s at ss, 110 °C).
- **Five of the fifteen band steps at ss, 110 °C stopped at 2 ps and ran again at 1 ps**, at a
  band driver's switching edge in its source's current. Fix: 10 Ω between each source and its
  driver in the step runs; step_b07 gives 0.2419 and 0.8632 rad as before, and the steps took
  574 CPU-s against 1150. Steps at 3 and 4 ps read 0.887 and 0.926 rad against 0.863, and
  segments of 12 to 16 cycles 0.805 to 0.840 rad, so neither was taken.
- **The low bands at ss ran twice at vmid** (too few cycles in a 4 ns window). Every first window
  at vmid now holds 11 cycles, and the points that run no band steps measure from 1.5 ns rather
  than 2 ns (band 8 at vmid 0.035 % higher, 17 % less CPU time). The step points keep 2 ns: the
  vmid frequencies set their segments, and measured from 1.5 ns the step from band 8 to 7 read
  0.974 rad where it had read 0.863. That step moved by 13 % for a 5 ps shift of the switch, so
  the bench's excursion is one sample of the ring's phase, not a worst case (pending,
  `review_R4_step_phase`). At doubled wire load band 15 no longer runs at vdd, which no row reads
  there.
- **The blocks bench's pfd deck ran both bracket ends and five halvings for each sign**, 14 runs
  of 4.8 ns. The positive threshold sat 3.1 to 5.2 ps above the reset pulse at every point and the
  negative one within a grid step of it, so each search starts from four grid steps around that
  guess and runs an end only where it ends next to one; the comparator search starts from ±3 mV on
  the same 0.375 mV grid. The thresholds are the same at ss (both temperatures), ff −20 °C and tt
  −20 °C.
- **The kick run took 1 ps steps, kicks 6 cycles apart.** At 2 ps, with kicks 5 cycles apart and
  its trim run also at 2 ps, the jitter at ss, 110 °C read 3.8928 ps against 3.8918 ps in 46 % of
  the CPU time. Twenty kicks instead of 30 left gaps of up to 43° between kick phases for a ±0.5 %
  frequency error, so the count stays. The ripple run covers one reference cycle at ngspice's
  default charge tolerance (the spur 0.06 dB higher at ss, 110 °C); its step stays at 2 ps, as
  5 ps moved the spur 2 dB and 4 ps stopped at ff, −20 °C. Bands 5 and 8 tune at 4 ps at ss only:
  at ff every such run stopped and ran again at 2 ps, and windows of 11 cycles moved bw_min at
  ss, 110 °C from 5.099 to 5.170 MHz because the ring still drifts in the window.
- **The mismatch bench's DC decks spent 3 to 7 s each in gmin stepping.** They now start from the
  nominal run's operating point (the DN deck 0.5 s against 6.2 s at ss, seed 1) and run again
  from none where that fails. The event transient runs at chgtol 1e-17 (a seed's charge moved
  under 0.002 fC), and the comparators find their operating points by source stepping, with their
  clock falling in 30 ps and read at 350 ps (the same thresholds on all 20 seeds). The power-up
  bench's start run takes a largest step of 150 ps (the ring's start moved under 0.01 ns), and its
  slow run lasts seven of the V-to-I's filter time constants, the fewest with which a single
  exponential passes its settling check; 1e-17 and 1e-16 stopped the start run.

- **The whole run of 3a9ef73 took 32.4 minutes and 250 CPU-minutes** (rows 31.0, faults 1.4;
  ngspice 225: loop 83, osc 67, blocks 50, mismatch 10 and its fault 4, power-up 6, margin 2 and
  its fault 2). That of 77d13c4, the same but for the ff start, took 31.0 minutes and 238
  CPU-minutes, so the run sits at the 240 asked: the same runs cost about 5 % more or less from
  one whole run to the next. The loop bench's chain ended after about 23 minutes; the div deck
  (about 5 CPU-minutes a corner, outside the ledger), the tests and the logic bench took most of
  the 25 CPU-minutes that ngspice's ledger does not hold.

## Mismatch bench

Each FinFET draws its own `delvtrand` of the corner's vt_sigma from a stream of its cell copy's
own (seed and copy name), so a change in one cell never moves another's draws; the `m` groups are
expanded first. +10 mV of `delvtrand` acts as +10 mV on the gate within 2 %.

- **Expanded operating points fell to gmin stepping** (about 7 s each, and 184 s for one deck of
  every pump state at tt, seed 5). Fix: one deck a state, the UP and idle decks seeded from a
  nominal merged run mapped onto the expanded inner nets.
- **The expanded event transient took 22 s a seed.** Fix: the pump's source groups stay merged in
  the short transient (the PFD's pulse widths), and their mismatch comes back through the expanded
  DC currents times those widths.
- **A 1 GΩ rshunt read 4.7 nA of false leakage at ss.** Fix: no rshunt in the DC decks; leakage is
  then −0.09 to +0.24 nA.
- **The comparator bisection took 33 s a seed.** Fix: 5 ps steps, the clock edge at 0.1 ns and the
  decision read at 0.5 ns: about 10 s a seed, the same thresholds.
- **One random stream for every cell let the pump's planted fault move the comparators' draws**
  (13.0 to 7.0 mV). Fix: a stream a cell copy.
- **The pump's UP/DN mismatch reached 6.63 % at ss, vlo** (seed 19) against the 4 % of the plan's
  review, R9, which takes its budget on the worst seed at ss. Cause: the replica amplifier's pair
  and mirror were single 4-fin devices in weak inversion, so each added a whole 10 mV to the
  amplifier's offset, which moves the replica's node off vctrl; the pump's output resistance turns
  that into mismatch, most at vlo and vhi. Zeroing those offsets alone took the seed to +0.42 %.
  Fix: the pair as 16 one-fin units a side and the mirror as 8 units a side of a 40 nm stack (the
  old device's W/L), each written with `m` so that the mismatch bench gives every unit its own
  offset. Worst seed now 3.17 % at ss, 3.72 % at tt and 4.26 % at ff (flat over the window, so
  set by the E/R and S/B source groups, which reach about 3.5 % on one seed with the amplifier's
  offsets zeroed); the nominal match improved at every corner (ss, vlo: 0.22 % to 0.09 %) and the
  pump's currents moved by at most 0.23 %. Four one-fin units a side (the nominal circuit kept)
  left 4.93 %; sixteen one-fin mirror units reached 3.78 % but shifted the nominal match by 0.4 %.
- **The mismatch bench's DC decks lost their operating point at ff** once the bias had its
  start-up branch: the five bias copies of a deck failed gmin and source stepping and the transient
  operating point, because the start-up device gives the continuation a second way down. Fix: the
  bias alone runs first at the corner, and its pass gate's voltage (with x, d1 and su) is the
  first guess of every bias copy; a deck whose operating point still fails runs again from the
  nominal run's guesses of all its nodes (seed 19's dc_t at ff with the new replica amplifier).
- **L3**: the buffer's worst offset is 6.7 mV, and its share of the static error at ss 0.15 ps
  (the review estimated 1.8 ps at 12 mV), so its mirror stays as it is.

## Crossings

- **The buffer's hold settling at ss, −20 °C is 136 ns** against the architecture's 120 ns (the
  crossing slow and cold, and the blocks bench's ss −20 °C point; pending). Cause: the input pair
  runs at 0.16 µA a fin and needs about 0.21 V of Vgs when cold and slow, so holding at vlo
  (0.2375 V) its two-device tail sits at 28 mV in triode with 3.8 µA of its 8, and the low gain
  leaves vctrl about 1 mV below the tap while C1 draws R1's current. 48 two-fin units a side
  (0.05 µA a fin) left the tail 45 mV and 5.4 µA and settled the step in 24.3 ns (at most 27.2 ns
  at any point or crossing), but the whole sign-off run of 84b82cd failed on them: their gates,
  behind the tracking switches, are a second R-C branch on vctrl, and the model's fit of vctrl's
  other loads (one capacitor beside one series R-C) missed by 2.1 % at tt, −20 °C and 2.6 % at ff
  against its 2 %, so the blocks, margin and loop benches gave no model figures there. The pair
  is back at 32 one-fin units until the fit takes a second branch. A single tail device of 4 fins
  gained nothing; 64 two-fin units stopped the deck at ff, −20 °C.
- **The ugb deck's 50 Ω sources stopped trap.** With the bias's split capacitor or the new replica
  amplifier, the deck stopped at ff, −20 °C with "timestep too small" at the hold driver's input
  at the 605 ns tap edge, at 0.5 and 0.25 ns steps alike: 50 Ω into a driver's gate is a 0.02 ps
  node. Fix: 1 kΩ generator impedance, as the other benches use; the figures agree within
  0.01 ns at all six points.
- **The ugb deck read the taps' numerical ringing as settling error.** Under trap the ladder's
  taps, loaded by their wire capacitance alone, alternate by about ±0.7 mV from one time step to the
  next after a tap switches, while vctrl is smooth: the deck read 85 ns at ss, 110 °C where vctrl
  settles in 15 ns, and all of the wire-load sensitivity that the doubled-load table showed. Fix:
  vctrl is compared with the taps' operating-point voltages. With the old pair the cold case still
  reads 136 ns, so that miss was real.
- **The ugb deck's settling could not fail on a slow tail.** It took the last crossing of 1 mV in
  each window and never looked at the window's end: a stand-in hold with a 300 ns doublet, still
  2 to 10 mV off at every window's end, read 45 ns (failing-input test, L9). Fix: vctrl must also
  be within 1 mV at each window's end, or the deck prints no figure.
- **The pfd deck's threshold could not leave its bracket.** The bisection never ran its ends, so a
  sampler that does not fire by 2 Delta read 59.3 ps and one that fires at Delta/2 read 15.7 ps,
  both inside the rows' limits (failing-input test, L9). Fix: the search runs a bracket end
  wherever it ends next to one, and a threshold below Delta/2 prints 0 ps, one above 2 Delta 120 ps.

## Power-up (review of the first landing, L7)

The power-up bench ramps vdd and the logic's driver supply from 0 over 100 ns, with the logic's
outputs at their reset values, and sets no node inside the IP. A whole-IP run shows the ring's
start; a long run of the blocks without a fast node (the ring's supply stood in by its load) shows
the bias, the V-to-I and the buffer's precharge. Its first runs found three start-up faults:

- **The bias woke only after the ramp.** Its outputs stayed under 1 nA until about 150 ns and were
  within 1 % at 412 ns at tt, after the search's first count at 300 ns. Cause: the reference
  divider's 1 pF to vss left vref 3.9 % low at 300 ns, and the Miller capacitor (1 pF, gate to
  vdd) holds the pass devices' gate at vdd through the ramp. Fix: the divider's capacitor split
  in halves to vdd and vss, so vref follows vdd/2: the bias settles at 222, 259 and 181 ns (tt,
  ss, ff). A start-up branch as well (a detector on R0's current, Rsu and Nsn, and a stacked RVT
  pull-down on the gate) gave 141, 179 and 117 ns, but it cost the operating point: at ff the
  mismatch bench's DC decks, five bias copies each, failed gmin and source stepping and the
  transient operating point, and a dc sweep's first point takes no .nodeset. It was taken out.
- **The ring's current was 65 to 70 % low when the search started**, and within 1 % only at 2.4,
  3.0 and 1.7 us (tt, ss, ff). Cause: the V-to-I's 400 ns filters start moving only once the
  bias wakes, and its replica's 2 pF held vref 150 ns behind vdd/2. The search would have counted
  a ring far slower than in lock (1.0 GHz at 95 ns against 4.03 GHz settled in band 8 at tt).
  A diode across the filter resistor leaves a threshold's residue that then decays at 400 ns, so
  it was not used. Fix: the replica's capacitor split like the bias's, and a self-timed bypass of
  both filter resistors by transmission gates, held on for 100 to 220 ns after the bias current
  arrives (a 2 pF timer), with 20 fF on the gates' drive so that the gear runs follow their
  edges. In operation the gates carry under 1 fA, and the V-to-I's operating point and noise
  spectrum are within 0.002 % and 0.01 % of the filter without them. The ring's current settles
  at 273, 322 and 214 ns (tt, ss, ff): ss still misses 300 ns by 22 ns, as its bias comes last
  (pending; 242 ns with the start-up branch). With a supply ramp slower than about 300 ns the
  timer ends before the ramp does (a 1 us ramp settled 0.93 us after its end at tt, against
  2.0 us before the bypass).
- **The buffer's precharge stays slow once the bias is fast.** vctrl reaches vmid in time, but
  C1 charges only through R1, and with vctrl held at vmid from the start it still lags the ramp
  by about 0.2 V: 467, 621 and 332 ns after the ramp's end against 200 (pending). The earlier
  figures (388, 311, 270 ns) were better only because the unbiased buffer overdrove vctrl. A mend
  needs a path onto C1 while the buffer holds, or a longer precharge.
- **Trap stops as the ring starts from a supply ramp** ("timestep too small" at 81.9 ns at tt,
  with largest steps of 20 and 50 ps, with and without rshunt); the slow run stopped at 246.6 ns
  as the bias woke. Gear stopped too with the default chgtol, with 200 ps steps and with trtol
  20. Fix: gear with chgtol 1e-18 in both power-up runs, largest steps of 100 ps and 2 ns.
- **The slow run stopped again at ff** in the whole CI run of a4d021d ("timestep too small" at
  134 ns, node ref), once the buffer's pair was back at 32 units; 84b82cd's run had passed there.
  At 1 ns it runs through (25 s). Fix: a slow run that stops runs again at 1 ns, then 0.5 ns.
- **The whole-IP start run is expensive**: about 24 ms of ngspice a time point and 260 points a
  ring cycle; to 102 ns, ff took 297 s. Fix: the run stops at 95 ns (107, 88 and 135 s at tt, ss
  and ff).
- **At ss, −20 °C the search fails when `rst_n` is released as the ramp ends** (cal_fail, or a
  lock later than 1.5 µs; runs outside the project's benches, not repeated in the project). Cause:
  the Miller capacitor carries the pass gate up with the supply and the OTA's resistor tail, weak
  when cold, slews it down late, while the precharge that holds `pre` is timed from `rst_n`, not
  from the bias. The power-up bench runs ss only at 110 °C, so it did not show this. Fix: `rst_n`
  held low for 1 µs after power-up (the control logic, "Ports"); no run of it (pending:
  `powerup_ss_cold`).

## Second review's repairs (design review of the second landing, S1 to S7)

Runs named here are `signoff sim signoff/dewfall.toml BENCH --corner C [--at temp=T]` on the
commit given, or scratch decks where said. The whole sign-off run's figures are in the README.

### V-to-I and bias (S1)

- **The ×16 mirror set the jitter.** 3.89 ps at ss, 110 °C, of which the V-to-I and bias gave
  3.76. The reference side's noise was multiplied 16 times into the ring. By device group (a
  rerun of the old circuit) the two 200 kΩ filter resistors were the largest single share, 1.64
  ps of Rf alone, but under half of the V-to-I's in power; the mirror's diode, the fixed sink and
  the replica's copy gave the rest. The note under *Noise* that blamed the filter resistors for
  most of it was wrong. Fix: the mirror ×4 with the reference side four times as wide at a
  quarter of the resistance, the fixed sink at 7 × 80 µA from the bias's V-to-I output, now
  80 µA. DC point and Kv within 0.005 % of the ×16 design; 2.07 ps at ss, 110 °C (blocks bench
  on 3ddc141), +0.42 mW at tt.
- **Large filter capacitors broke power-up.** With 16 pF on the sink's gate (the first
  redesign, 100 kHz as 100 kΩ and 16 pF) only the 20 µA bias current charged it while `pre`
  held the bypass, and the ring's current was 86 % low at 300 ns at ss. 8 pF settled at 423 ns.
  Fix: the same 100 kHz corner as 400 kΩ and 4 pF, and the bias output to the V-to-I raised to
  80 µA: the ring's current settles at 257 ns at ss (power-up bench on e7f19b0).
- **Flicker hardly matters now.** With BSIM-CMG's flicker coefficients ×10 and ×30 the worst
  jitter rises from 2.07 to 2.15 and 2.30 ps, the ring's own flicker share from 0.09 to 0.29 and
  0.51 ps (`make flicker` on the blocks bench point of 3ddc141, ss, 110 °C). The V-to-I's noise
  is now mostly thermal.
- **The bypass's NMOS halves kicked the bias line.** `powerup_bias_settle` read 300.01 to 300.02
  ns at every corner while the bias had settled at 154 to 215 ns: `pre`'s bare edge, on the NMOS
  halves' gates, put a 5 % spike of 15 ps on `iout_v2i` exactly at the search's first count.
  Fix: the NMOS halves driven through a second slowed inverter, like the PMOS halves: 189 and
  216 ns at tt and ss (power-up bench on e7f19b0).

### Hold shunt across R1 and the buffer (S3, T1)

- **The shunt's first cut read 930 to 1490 Ω.** A 16-fin gate adds about 450 Ω at tt and up to
  950 Ω at ss near vhi. Fix: 96 fins a half with 470 Ω: 453 to 694 Ω over the corners and the
  window, 0.44 nA off-leakage at ff, 110 °C, at most 0.56 fC at opening (ugb deck, seven
  points).
- **The precharge from vdd after a loss of lock took 194.5 ns at ss, 110 °C.** C1 slewed down on
  the buffer's 150 µA sink alone, and a hold-only sink by itself moved the output stage's gate
  40 mV and left the hold level 1.4 mV low. Fix: a hold-only copy of the whole output stage and
  sink: 147.3 ns.
- **The copy's idle stack failed the cp deck.** While tracking, the hold-only copy's inner nodes
  float behind its switches, and the cp deck's transient operating point failed gmin and source
  stepping at ss, −20 °C. Moving the switches to the output put the inner nodes on their rails
  but then failed the ugb deck's operating point there. Fix: the cp deck gives those nodes a
  guess (`.nodeset`), as the ugb deck does for its inverters.
- **A nested DC sweep found a false operating point at ss, −20 °C.** The shunt's gate inverter
  sat at 0.715 V with its PMOS off, and repeated `op` runs at tt, 110 °C gave currents of
  −4.8e20 A. Fix: `.nodeset` on the inverters' outputs in the ugb deck, sweeps in place of
  repeated `op`, and figures refused while an inverter is off its rail.
- **The closed filter's 1 mΩ probe slowed the ugb transient fourfold** (126 against 35 CPU-s at
  tt, 110 °C). Fix: the probe is let go before the transient; the figures agree within 0.01 ns.
- **`hold_settling` at ss, −20 °C** (135.6 ns in the whole run of 3a9ef73): with the shunt closed
  the cold step to vlo settles in 105.3 ns, met without the wider input pair, though the pair's
  tail still carries half its current there (`ugb_tail_cold`, a listed miss).

### Logic and power-up (S3, S4)

- **The shunt closed in reset delays the ring's start.** The buffer charges C1 during the ramp,
  vctrl lags vmid, and the 95 ns start run showed 3 cycles at tt. Fix: a start run whose ring
  starts late runs once more, to where its last cycles say the missing ones end.
- **A flat trace gave a settling time of 0 ns.** The measurement returned the trace's first time
  point. Fix: refused as an error, with failing-input tests.

- **The start run stopped at tt once the bank held its plates.** "Timestep too small" at 87 ns,
  node ref, as the ring started (the CI run of 837d0bc, stopped once its failures were known).
  Fix: a start run that stops runs again at 100 ps, then 50 ps, as the slow runs do.
- **ff's ten-cycle run stopped at 3 ps** in the same run (32 ns, node ref_mid). Fix: the loop
  bench's whole-IP runs take 2 ps as a third step.

### Boost (S2, T3)

- **A ×2 boost took the bandwidth past 12.5 MHz** (19.4 MHz at ff, −20 °C, N = 16, vlo). Fix: a
  boost branch of 0.2 of the pump, 32 units a side of 1-fin stacks. Stacks shrink less than
  linearly: at tt, vmid, an 8-deep 1-fin stack gives 0.244 of the 2-fin, 4-deep unit and a
  10-deep one 0.196. With boost on, `bw_high` reads 12.13 MHz at ff, −20 °C (blocks bench on
  6180279).
- **The ×1.2 boost still carries the ss top-band step** on the time model: peak error 0.503 of a
  period against 0.581 without boost, the sampler high 105 periods, no loss of lock.

### Mismatch seeds' spur (S7)

- **The seeds' charge train missed most of the spur** (−86 against −62 dBc). It models a locked
  cycle, while the ripple run has every block on vctrl. Fix: each seed runs the blocks bench's
  ripple deck with its own cells; with no offsets the two read the same ripple.
- **Fully expanded buffer and comparator groups doubled each seed's ripple run** (48 against
  22 s at ff). Fix: those groups merged with their units' mean offset, within 0.05 dB of the
  expanded groups.
- **Kv differs between the two spurs at ss, 110 °C.** With no offsets the seeds' spur sits
  1.12 dB above the blocks bench's, because the mismatch bench takes Kv from its preset band at
  N = 24 and the blocks bench from its worst band.

### Band bank (S5, T2) and the top-band step on transistors (R3)

- **The bank's off plates floated.** After a carry step the ring drifted 0.12 % over 20 ns at
  ss, 110 °C. Fix: a resistor to vss on every plate, R·Cb = 2.9 ns (2.1 to 3.8 ns over the
  corners), at least six ring periods.
- **A keeper to vdd moved charge onto the ring.** Each switch-off took the plate from 0 to vdd
  and the ring's frequency moved 1.3 to 1.5 % for about 10 ns (scratch, ss, 110 °C). Fix: the
  plate kept at vss, where its switch leaves it.
- **Drift left with the keepers.** 0.039 % at ss, 110 °C and 0.061 % at ff, −20 °C over the 20 ns
  after a step, against the aim of 0.02 % (osc bench on 83d08a0, old V-to-I). The plate relaxes
  from its voltage at the switching instant with R·Cb, and R·Cb at ss is at least 3.7 ns inside
  the 2 to 5 ns band; half the resistance gave 0.013 % in a scratch run. The ring still takes
  11.7 ns to settle to 0.02 % after a start at ss, so the loop bench keeps its 12 ns pre-run.
- **R3, the top-band step on transistors** (`make r3step`, ss, 110 °C, N = 24, reference at
  268.77 MHz so that band 14 locks 3 mV above vhi; old V-to-I, ×2 boost): with boost off the
  peak error is 0.48 of a period, the sampler stays high 27 cycles past the 75-cycle hold (the
  time model: 36), no slip, and the error is within 10 ps after 484 ns. With boost on for the
  hold the peak is 0.29 of a period and the sampler high 39 cycles past the hold. Lock holds in
  both. The ×1.2 boost was not run on transistors.

## Logic

- **The watchdog aliased.** It first passed a clk_ref toggle through two div_clk flops; in most
  search trials the divided clock runs slower than the reference (123 against 250 MHz at ss,
  N = 24), so the toggle looked stuck, the search restarted every 11 periods, and the fast-corner,
  jitter and too-fast cases lost lock. Fix: two counters of divided edges, one cleared while
  clk_ref is high and one while it is low; four edges at one level set ref_lost.
- **Yosys's read_slang refuses a flop with both an asynchronous reset and set.** Fix: ref_lost
  is the watchdog's own flop ORed with two clk_ref flops that hold it once the reference returns.
- **The reset test left every output unknown.** rst_n starting at 0 at time zero gives Icarus no
  falling edge. Fix: the testbench drives it from X to 0.
- **The phase-error tail after the top-band step at ss is close to its limit** (not a failure):
  peak 2.81 ns, 0.70 of a reference period, with the sampler high for 111 periods, 36 past the
  300 ns hold (time model, typed-in ss parts). The 64-cycle loss-of-lock count holds; 32 would
  have tripped, as the second review's case 3 predicted.
- **A change of N in lock relocked late in track mode and never set lol** (review of the second
  landing, S6). The new logic-bench cases (N 20 → 24 and 24 → 16 in each mode, tt and ss) failed
  on the old RTL: track mode at tt both ways and at ss 24 → 16 had not relocked 375 periods after
  the write, and none of the 16 cases saw `lol`. Cause: the restart handed over on the written
  preset band, which a driver that changes N alone leaves at the old N's, and tracking then
  walks one band per 1 µs of blanking. Every write also cleared `lol`. Fix: a write that changes
  N restarts the loop in every mode, track mode searches after it, and if the loop was running
  the write sets `lol` in place of the clear. Preset and hold modes keep starting from the written
  band rather than park (review of the changes, T4). All 16 cases relock in 0.44 to 0.92 µs. The
  older `mode_changes` case, which writes search at N = 24 in lock, now expects that write's
  `lol`.
- **Track mode searched after the first write.** The first cut made track mode search after
  any write that changed N, run or not. The whole logic bench then failed three cases that start
  in track mode on a chosen band (`top_band_step_ss` locked on band 14 instead of 15, and the
  temperature ramps at N = 16 and 24 saw no band step). Cause: the first write after reset
  changes N from the reset value of 20, so these starts searched. Fix: a change of N counts only
  in the run, and outside it the write is an ordinary one.

## Model and blocks bench

- **The blocks bench took 22 minutes a point** (every deck, 34 tuning runs, three ripple runs).
  Fix: only the decks the model reads (pfd in a short form: the lock point and the threshold
  bisection), 17 tuning runs with the other bands in 1/f between them (band 10 rebuilt from the
  others within 1.5 %), one ripple run at vlo (the largest at tt 110 °C), at the lowest priority.
- **Band 0 ran twice at ss**: under 2 GHz it shows only 6 or 7 cycles in the first 4 ns window.
  Fix: band 5 is the lowest run, and lower bands follow the 1/f law (0.3–0.5 % off at band 0).
- **The buffer's hold settling at ss is 85 ns**, against the 18 ns the time model first assumed.
  Fix: the time model takes the ugb deck's figure at the point.
- **The top-band step case picked its ramp from band 14 alone.** On the measured ss tables low
  bands speed up as they warm and high bands slow down, so heating from −20 °C moved neither
  band 14 near vhi nor band 15 near vlo out of the window, and no step came. Fix: the case takes
  the larger of the two moves and ramps the way that makes it (band 15 speeding up near vlo as
  it cools: a 15 → 14 step, 2.37 ns peak phase error, lock held).

- **The .ac of vctrl on the whole IP had no operating point** (tt): the ring's balanced point and
  the dividers' floating nodes. Fix: the .ac keeps every block with a branch on vctrl and stands
  a resistor in for the ring's supply current; rshunt 1e9 at ff, −20 °C.
- **The ripple's Fourier component read low.** Removing the drift line alone took part of the
  sinusoid (200 µV read for a 300 µV known answer). Fix: fit the line and 40 harmonics together.
- **The bandwidth sweep read 15 % low** with R scaled and the pump current fixed, because the
  bias is resistor-referenced (Icp goes as 1/R). Fix: the pump is measured with rscale set.
- **Kv taken from the table at a window position overstated the bandwidth.** In lock the ring
  runs at N·f_ref, so the gain is Kv/f at that point times N·f_ref (`lock_kv`).
- **The sampling lag is smaller than budgeted.** With C1/C2 = 24, R1·C2 (3.6 ns) is close to the
  reference period, and the exact sampled loop lags only 1.2° at 9.3 MHz against the budget's
  6.8°.

## Noise

- **Some .noise snapshots read 10² to 10⁶ times too high.** Reusing one deck with `alter` let
  BSIM-CMG's operating point land on a false state (a device's inner node at −6 kV). Fix: one deck
  a snapshot, `.nodeset` of the stacks' inner nodes from the transient, and the operating point
  checked against the transient within 0.2 V.
- **The ring's slow drift biased the impulse sensitivity** (the first kick about 2× off): the
  V-to-I's 400 kHz filters are still settling in the run. Fix: each edge series is fitted whole,
  a polynomial drift plus one step a kick.
- **A 2 mA kick on a falling edge stalled n1** (tt, 110 °C), which crossed its middle three
  times. Fix: one edge a cycle, a 1 mA, 4 ps pulse, edges from 4 ps before each kick left out,
  and kick phases stepped by the golden ratio (gaps under 25° for a ±0.5 % frequency error).
- **The V-to-I set the jitter, not the ring**: 2.6 to 3.3 ps of 2.7 to 3.6 ps at every point
  with the ×16 mirror. The filter resistors were about a quarter of that power, not most of it;
  the mirror's gain of 16 on the whole reference side was the cause (see *Second review's
  repairs*).

## Checks that can fail, the model's package and the flow (design review S8, S11, U1, U5 to U7)

- **A failed measure of the div deck left `count_ok_fmax` at 1.** ngspice keeps a failed meas's
  old value, and in a fresh run a failed one leaves no value at all, which a test reads as
  false, so nothing cleared the flag. Fix: every measure behind the count gets a −1 sentinel
  first and any one left negative sets the count to 0. A divide-by-two whose output swings only
  to 0.45 of vdd now gives 0 (`tests/test_deck_checks.py`); a divider that never toggles gave 0
  before as well.
- **The ugb deck read its vmid tracking at 0.30 V**, index 4 of the 17-point sweep. It now reads
  the middle point and prints nothing unless that point sits within 1 mV of vmid. The figure moved
  from −0.225 to −0.102 mV at ss −20 °C and by less elsewhere (blocks points of 9c5b3f3 against
  the deck of f974ae7); the worst over the window, at vlo, is unchanged.
- **The listed miss passed on a crash.** A strict xfail with no `raises=` took a missing ngspice
  or kit as the expected failure. Fix: it expects `CircuitMiss` alone, raised by the circuit's
  check, and the kit fixture raises its own error. Without ngspice on the PATH it now fails.
- **Two fixed kit paths** (`dewfall/noise.py`, `tests/conftest.py`) and a kit taken from the
  working folder (`dewfall/r3step.py`) when `PDK_ROOT` was unset. All three refuse now.
- **`blocks.py` and `loop.py` imported each other**, and so did `noise.py` and `blocks.py`. The
  latch state moved to `dewfall/top.py`, the pump's and vctrl's runs to `dewfall/loopparts.py`,
  and the model went into `dewfall/model/`, which imports only numpy, scipy and control
  (`tests/test_imports.py`).
- **The flow's worst-of-corners pick passed with `max` in place of `min`**, because the test's
  hold slack was equal at both corners. The test now has setup and hold each worst at a different
  corner, in both orders.
- **The flow ran its finish stage for nothing.** Fill, the GDS merge and the final report bear on
  no row. The bench now stops after detailed routing and extracts the routed database in each
  OpenSTA session with the platform's OpenRCX rules, the call of the flow's own final report; the
  SPEF equals the flow's `6_final.spef` but for its date, and the routed database is the same
  file. The bench took 4.3 CPU-minutes against 5.25 (`signoff sim`, d97cd9b against 9c5b3f3);
  three fifths of it is detailed routing, which no setting cuts without changing the layout.
- **A scratch rerun of one flow stage wrote under `$FLOW_HOME`**, because ORFS resolves a
  relative `WORK_HOME` after `make -C`. The bench always passes an absolute folder.

## Runs that stopped, and the sign-off run's cost (design review U8, V1, V2)

The whole run of 9c5b3f3 on this machine (8 cores, shared with other work) spent 152.6
CPU-minutes in ngspice, and 14 runs stopped and ran again. Every stop was the same failure, and
every retry path is gone: a run that stops now fails its bench.

- **"Timestep too small" is a NaN, not a coarse step.** With `set ngdebug` every node reads NaN in
  the failing Newton iteration; the OSDI BSIM-CMG model returns NaN, the matrix goes singular,
  and each retry at an eighth of the step starts from the NaN iterate until the step reaches
  5e-24 s. The node that the log names (ref_mid, xbias.d1) is only the first of the matrix.
  Tightening chgtol, gear, KLU, itl4, gmin, rshunt or cshunt did not mend it. The cause is always a
  step that jumps across a fast regenerating edge, so each deck now holds its step under the one
  that stops it, at its corner.
- **The tuning runs stopped at ff −20 °C at 3.5 to 4 ps** on the divide-by-two's inner node b
  (0.15 fF of wire). 1 fF there, or doubled wire loads, removed every stop. Fix: every step of the
  osc bench is at most 0.029 of the period of band 15 at vdd, measured first at the point (2.3 ps
  at ff −20 °C, 3.7 ps at ss 110 °C), and each run plans 50 steps a cycle from an upper bound of
  its frequency.
- **The comparators started against their own latch.** The loop decks set the SR latch's outputs
  and left the StrongARM's regenerative pair free, and the operating point could resolve it the
  other way (ff: the lower comparator's xn at vdd). The latch then flipped in the first 10 ps and
  ff's settling, held, hand-over and ten-cycle runs stopped there. Fix: the operating point sets
  each StrongARM's decision nodes as in lock (`top.COMPARATOR_START`) and the latch follows. The
  mismatch seeds' ripple runs met the same failure from latches left metastable, and start decided.
- **Operating points from a guess of vring failed at scattered points.** A guess of 0.8 vdd failed
  33 of 336 tuning points. The blocks and margin benches' tuning now run with no guess and
  `itl1=400` (none of 336 failed), the osc bench with 2/3 vdd (none of 96), and the loop bench's
  held run holds vring for its operating point.
- **The power-up start run stopped as the ring started** (a 150 ps step across the divide-by-two's
  first edge) and then ran again longer for its cycles. Fix: gear with steps of at most 50 ps, and
  one run that stops itself after 11 full swings of the ring (`stop when` on a behavioural copy
  of the output that draws nothing from the IP).
- **The ring read 0.3 to 0.6 % low after a start with plates off** (band 15 at ss 110 °C), while
  the off plates relaxed through their keepers. The osc bench's chains start in band 0, where
  every plate is grounded, and step up one band at a time. The baseline's f(15, vhi) at ss
  110 °C, 6.996 GHz, was read 2 to 4 ns after a start; settled it reads 7.03 GHz. The blocks
  bench's tuning runs read the same way and were not changed: settled, its smallest bandwidth at
  ss 110 °C would read 5.079 MHz instead of 5.104, still above 5 MHz.
- **The settling run's lock figures still carried its start.** The start lay 0.3 mV past the point
  where the slow R1·C1 mode cancels, and the run ended while that tail fell 0.2 to 0.35 ps every
  ten periods. Fix: the start from the fitted cubic's own lock voltage at the cancellation point
  (1.55, 1.19 and 2.40 mV below it at tt, ss and ff), which settles in 42 periods.

The cuts, each measured on one deck (CPU seconds, the same deck before and after on the same
machine):

| bench | cut | before | after |
|---|---|---|---|
| loop | ten-cycle runs go on from the held run's state: no 12 ns pre-run, no operating point (tt, one run) | 155.6 | 114.2 |
| loop | ff's whole IP at 2 ps from the start, no 4 and 3 ps tries (both ten-cycle runs) | 675.6 | 367.7 |
| loop | settling run from the cancellation point, 42 periods instead of 3 R1·C1 (ss) | 298.4 | 153.2 |
| loop | the fit from 5 taps instead of 7, no guess of vring (tt) | 39.3 | 24.6 |
| osc | one chain a tap instead of one run a point (ss 110 °C, vmid) | 44.9 | 28.1 |
| osc | the 30 steps as one or two chains instead of 15 runs (ss 110 °C) | 332.0 | 103.3 |
| osc | no reruns (ff −20 °C) | 68.4 | 0 |
| blocks | pfd deck: the threshold runs compare the first edge pair after the operating point | 25.1 | 16.3 |
| blocks | cp deck without its ripple run (the model's ripple comes from the run with every block on vctrl) | 27.2 | 3 to 6 |
| blocks | ugb deck: each tap held 300 ns instead of 600 | 19.7 | 13.7 |
| blocks | strongarm deck: the kick run at 2 ps, decisions read at 1.4 ns | 13.3 | 7.3 |
| mismatch | the seeds' ripple runs set by chgtol 1e-17 up to 20 ps instead of a fixed 2 ps (one seed) | 12.0 | 3.6 |
| mismatch | the nominal DC deck without its separate operating point | 8.6 | 4.5 |
| power-up | the start run that stops itself (tt) | 109 | 33 |
| power-up | the slow runs at 3 ns steps (ss) | 41 | 14 |
| flow | stop after detailed routing, extraction in the STA session (bench) | 315 | 258 |

Not taken: a shorter tuning window in the blocks bench (the ring is still settling, and the
smallest bandwidth moved by 0.011 MHz against a tenth of its margin, 0.010); fewer than 30 kicks
for the impulse sensitivity (16 kept the jitter within 0.013 ps, but leave gaps over 25° between
kick phases); a looser chgtol or a larger step in the loop's settling and whole-IP runs (each
stopped); floorplan or routing settings of the flow (they change the layout).

The figures moved by less than a tenth of their margins, or towards their settled values: the
loop's static error now reads 1.11, 1.16 and 0.90 ps at tt, ss and ff against 1.25, 1.44 and
1.28 ps from a run that had not quite settled, and f(15, vhi) rose by 0.03 to 0.05 GHz as above.

- **The tt PFD-held run's operating point failed in the first whole run of 9521c60** (gmin and
  source stepping failed, every node NaN) with vring held at 2/3 vdd, after the osc bench's new
  tuning moved the fit's lock voltage from 0.38224 to 0.38238 V. Held at 0.55 vdd, the three
  corners' held runs reach their operating point, and so did 8 of 9 starts 1 mV either side
  (scratch op runs; tt failed 1 mV above). The whole IP's operating point stays this sensitive,
  and a change that moves the lock voltage can make it fail again; the bench then fails and says so.
