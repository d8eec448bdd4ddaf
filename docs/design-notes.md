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
