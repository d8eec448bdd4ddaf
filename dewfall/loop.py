"""The loop bench: band search, settling run, and ten reference cycles on transistors alone.

Printed figures (architecture, "Benches and sign-off"), each naming its run in the log:
- search_code: the band chosen by the counting search on transistors (dewfall.search), N = 20;
  it is the preset band of both loop runs.
- start_error_ps, lock_error_ps, static_phase_error_ps: from the settling run. The whole
  transistor loop would take hours of ngspice to settle, so, as the specification allows, the
  settling run has a behavioural oscillator and dividers (benches/behav/vcodiv_behav.sp: an
  analog quadrature oscillator at f(vctrl) / N, f a cubic fitted to this corner's V-to-I and
  ring tuning of the preset band, simulated here first) and every other block on transistors.
- count_error, correction_ok, power_mw: from ten reference cycles of the whole IP on transistors
  alone, started in lock with a deliberate phase offset: a short run of the whole IP with the
  PFD held in reset first measures its ring at the fit's lock voltage and the delay from the dividers'
  release to the first divided edge; vctrl and C1 then start at the lock voltage trimmed by that
  frequency error over the fit's Kv, and ref is placed START_OFFSET ahead of the first divided
  edge. These runs go beside the settling run.
"""

import concurrent.futures
import sys
from pathlib import Path

import numpy as np

from dewfall import measure, osc, search, spice, stim, top

ROOT = Path(__file__).resolve().parents[1]
PLL = ROOT / "analog" / "pll.sp"
BEHAV = ROOT / "benches" / "behav" / "vcodiv_behav.sp"
# Bistable nodes with no preferred state at DC: the comparators' SR latches and the sampler's
# slave latch. The operating point is given a state, and 1 GOhm from every node (rshunt) keeps
# the matrix from going singular at the latches' metastable points.
LATCH_IC = "v(above)=0 v(xpll.above_n)={vdd} v(below)=0 v(xpll.below_n)={vdd}"
LATCH_NODESET = ".nodeset v(xpll.xsmp.s)=0"

N = 20
F_REF = 250e6
T_REF = 1 / F_REF
FIT_TAPS = (2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12)     # vctrl = vdd * k / 14 for the oscillator's fit
START_OFFSET_V = -0.002       # settling run: vctrl and C1 start 2 mV below their lock value, about the
                              # charge that the start error pumps in, so the slow mode (R1*C1) is small
START_LEAD = 150e-12          # and ref leads the first divided edge by about this much
T_SETTLE = 0.24e-6            # settling run length: 60 reference cycles
MAX_STEP = 5e-12              # largest step: above it ASAP7's models stop at clock edges
MAX_STEP_RING = 4e-12         # transistor run: 50 steps a cycle of the ring at 5 GHz
LAST = 10                     # cycles over which lock is judged
CYCLES = 10                   # transistor run: reference cycles after the first divided edge
START_OFFSET = 50e-12         # transistor run: the first divided edge lags ref by this much, well
                              # above the static error (under 4 ps) and the trim's remainder
T_RELEASE_CYCLES = 2e-9       # transistor run: dividers and PFD released here (ring settled)
NSEL = search.NSEL
SETTLE_VECTORS = ("v(ref)", "v(div)", "v(xpll.vctrl)", "v(xpll.xlpf.z)", "v(lock_sample)", "v(above)", "v(below)")
CYCLE_VECTORS = ("v(ref)", "v(div)", "v(xpll.rout)", "v(xpll.vctrl)", "v(xpll.xlpf.z)", "i(vdd)")


# ---------------------------------------------------------------- the oscillator's fit

def fit_oscillator(corner, band, log):
    """(vctrl, f) of the preset band on transistors at this corner: the osc bench's tuning runs
    (with its operating-point guesses and settling checks) at vctrl = K/14 of vdd."""
    points = [(band, f"{k}/14") for k in FIT_TAPS]
    results = osc.tune(corner, points)
    volts = np.array([results[point][2]["vctrl"] for point in points])
    freqs = np.array([results[point][0] for point in points])
    if np.any(np.diff(freqs) <= 0):
        raise measure.MeasureError(f"band {band}'s tuning is not monotonic: {freqs / 1e9}")
    log("loop: oscillator fit, transistors (bias, v2i, ring, ladder, tspc2, outbuf), band "
        f"{band}: " + ", ".join(f"{v:.3f} V {f / 1e9:.3f} GHz" for v, f in zip(volts, freqs)))
    return volts, freqs


def lock_voltage(volts, freqs, f_target):
    if not freqs[0] <= f_target <= freqs[-1]:
        raise measure.MeasureError(f"{f_target / 1e9:.3f} GHz is outside the band's "
                                   f"{freqs[0] / 1e9:.3f} to {freqs[-1] / 1e9:.3f} GHz")
    return float(np.interp(f_target, freqs, volts))


# ---------------------------------------------------------------- decks

def settle_top():
    """analog/pll.sp with its oscillator, dividers and output buffer replaced by the fitted
    behavioural oscillator and dividers; every other block as it is in the IP."""
    return top.derive_top(
        "pll_settle", drop=("xv2i", "xring", "xdiv2", "xcount", "xout"),
        add=["* behavioural oscillator and dividers, fitted at this corner",
             "xvco vctrl div vdd vss vcodiv_behav f0={f0} f1={f1} f2={f2} f3={f3} n={ndiv}",
             "* stand-ins: the V-to-I's input diode (the bias block's load); clk_out left open",
             "Nv2i_in iv2i iv2i vss vss nmos_lvt l=20n nfin=4",
             "Rclk_out clk_out vss 1meg"])


def cubic_fit(volts, freqs):
    """f(v) = f0 + f1 v + f2 v^2 + f3 v^3 through the tuning points, least squares; the fit's
    largest error must stay under 0.5 % of f (else the stand-in is not the corner's ring)."""
    coefficients = np.polyfit(volts, freqs, 3)[::-1]
    error = np.max(np.abs(np.polyval(coefficients[::-1], volts) / freqs - 1))
    if error > 0.005:
        raise measure.MeasureError(f"the cubic misses the tuning by {100 * error:.2f} %")
    return coefficients, error


def logic_inputs(band, n, extra):
    nsel0, nsel1 = NSEL[n]
    levels = {f"band{bit}": [(band >> bit) & 1] for bit in range(4)}
    levels.update(boost=[0], cp_en=[1], hold=[0], hsel0=[0], hsel1=[0], nsel0=[nsel0], nsel1=[nsel1])
    lines = []
    for node, bits in levels.items():
        lines += stim.logic(node, bits)
    for node, (bits, times) in extra.items():
        lines += stim.logic(node, bits, times)
    return lines


def settle_deck(corner, band, coefficients, v_start, f_start, t_first_ref, t_release):
    name = "settle"
    # start phase of the divided clock: its first rising edge after release comes START_LEAD
    # after the first ref edge (the bench sets the phase; the loop must pull it in)
    theta = -2 * np.pi * f_start / N * (t_first_ref + START_LEAD)
    f0, f1, f2, f3 = coefficients
    lines = [
        f"* dewfall loop settling run: band {band}, N = {N}; behavioural oscillator and dividers",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        f'.include "{BEHAV}"',
        settle_top(),

        ".options method=trap chgtol=1e-18 rshunt=1e9",
        LATCH_NODESET,
        "Vdd vdd 0 {vdd}",
        "Vdrv vdrv 0 {vdd}",
        *stim.clock("ref", T_REF, t_first_ref),
        *logic_inputs(band, N, {"pfd_rst": ([1, 0], [t_release]), "div_rst": ([0], [])}),
        "Xpll ref band0 band1 band2 band3 boost cp_en hold hsel0 hsel1 pfd_rst div_rst",
        "+ nsel0 nsel1 clk_out div lock_sample above below vdd 0 pll_settle",
        f".param f0={f0:.8g} f1={f1:.8g} f2={f2:.8g} f3={f3:.8g} ndiv={N}",
        f".ic v(xpll.vctrl)={v_start:.6f} v(xpll.xlpf.z)={v_start:.6f} "
        f"v(xpll.xvco.x)={np.cos(theta):.9f} v(xpll.xvco.y)={np.sin(theta):.9f} {LATCH_IC}",
        *spice.transient(1e-12, T_SETTLE, MAX_STEP, "settle.dat", SETTLE_VECTORS),
    ]
    return spice.Deck("\n".join(lines) + "\n", corner.folder, name, ("settle.dat",), timeout=5400)


def transistor_deck(corner, band, v_ctrl, v_c1, t_release, guess=osc.START_GUESSES[0], name="cycles",
                    t_stop=None, pfd_held=False, ref_delay=None):
    """The whole IP on transistors; guess is the first guess of the ring's supply for the
    operating point (the osc bench's guesses, tried in turn where one fails). ref's source has
    its first rising edge at ref_delay (default: the logic's clock-to-output before release);
    with pfd_held the PFD stays in reset, so the pump gives no pulse and vctrl stays where it
    starts (the pump stays enabled: the same operating point as the run that follows)."""
    t_stop = t_release + (CYCLES + 1.5) * T_REF if t_stop is None else t_stop
    ref_delay = t_release - search.T_LOGIC if ref_delay is None else ref_delay
    lines = [
        f"* dewfall loop, ten reference cycles on transistors alone: band {band}, N = {N}",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        f'.include "{PLL}"',
        ".options method=trap chgtol=1e-18 rshunt=1e9",
        LATCH_NODESET,
        "* supplies at their level from the operating point (the V-to-I's bias filter has a time",
        "* constant of hundreds of ns); the ring starts from one stage held low at t = 0",
        "Vdd vdd 0 {vdd}",
        "Vdrv vdrv 0 {vdd}",
        *stim.clock("ref", T_REF, ref_delay),
        *logic_inputs(band, N, {"pfd_rst": ([1] if pfd_held else [1, 0], [] if pfd_held else [t_release]),
                                "div_rst": ([1, 0], [t_release])}),
        "Xpll ref band0 band1 band2 band3 boost cp_en hold hsel0 hsel1 pfd_rst div_rst",
        "+ nsel0 nsel1 clk_out div lock_sample above below vdd 0 pll",
        "Cload clk_out 0 20f",
        f".ic v(xpll.vctrl)={v_ctrl:.6f} v(xpll.xlpf.z)={v_c1:.6f} {LATCH_IC} "
        + " ".join(f"v(xpll.xring.{node})={value}" for node, value in osc.RING_START),
        *([f".nodeset v(xpll.vring)={guess}"] if guess else []),
        *spice.transient(1e-12, t_stop, MAX_STEP_RING, f"{name}.dat", CYCLE_VECTORS),
    ]
    return spice.Deck("\n".join(lines) + "\n", corner.folder, name, (f"{name}.dat",), timeout=5400)


# Nudges of the start voltage, tried in turn where no guess of the ring's supply gives the whole IP
# an operating point. The operating point of the whole IP fails at scattered start voltages (ss,
# 0.381012 V: all four guesses failed; 20 uV above it three of four passed); 50 uV moves the ring
# by 0.3 MHz, 0.24 ps of drift a reference cycle, against the run's 50 ps offset.
START_NUDGES = (0.0, 20e-6, -20e-6, 50e-6, -50e-6)


def first_start(make):
    """Run make(guess, nudge) for the osc bench's guesses of the ring's supply, then again for each
    start-voltage nudge of START_NUDGES, until one gives an operating point; return that
    (guess, nudge). Any failure other than an operating point's raises, as does the last."""
    for nudge in START_NUDGES:
        for guess in osc.START_GUESSES:
            try:
                spice.run(make(guess, nudge))
                return guess, nudge
            except spice.SpiceError as error:
                if not error.op_failed or (nudge == START_NUDGES[-1] and guess is osc.START_GUESSES[-1]):
                    raise
    raise AssertionError("unreachable")


def trim_start(data, vdd, t_release, ref_delay, v_lock, kv, f_target=N * F_REF):
    """From the PFD-held run of the whole IP at v_lock: the ring's frequency between release and
    the first divided edge, the start voltage trimmed by its error over kv (Hz/V), and ref's
    source delay that puts the first divided edge START_OFFSET after a ref edge. Returns
    (v_start, new_ref_delay, f_measured, t_first_div)."""
    t = data["time"]
    refs = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    divs = measure.crossings(t, data["v(div)"], vdd / 2, "rise")
    ring = measure.crossings(t, data["v(xpll.rout)"], vdd / 2, "rise")
    divs = divs[divs > t_release]
    if len(refs) == 0 or len(divs) == 0:
        raise measure.MeasureError("the PFD-held run shows no ref edge or no divided edge after release")
    window = ring[(ring > t_release) & (ring <= divs[0])]
    if len(window) < N // 2:
        raise measure.MeasureError(f"{len(window)} ring edges between release and the first divided edge")
    f_measured = (len(window) - 1) / (window[-1] - window[0])
    if kv <= 0:
        raise measure.MeasureError(f"the fit's Kv is {kv:g} Hz/V at the lock voltage")
    v_start = v_lock + (f_target - f_measured) / kv
    # the first divided edge moves with the trim; ref's driver delay is that of its first edge
    t_div = t_release + (divs[0] - t_release) * f_measured / f_target
    driver = refs[0] - ref_delay
    new_delay = t_div - START_OFFSET - driver - T_REF
    if not (new_delay > 0 and new_delay + driver <= t_release - 30e-12):
        raise measure.MeasureError(f"ref's edge before the release would cross at {(new_delay + driver) * 1e9:.3f} ns, "
                                   f"not 30 ps before the release at {t_release * 1e9:.3f} ns")
    return v_start, new_delay, f_measured, divs[0]


# ---------------------------------------------------------------- figures

def settle_figures(data, vdd, t_release):
    t = data["time"]
    refs = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    divs = measure.crossings(t, data["v(div)"], vdd / 2, "rise")
    refs = refs[refs > t_release]
    if len(refs) < 2 * LAST:
        raise measure.MeasureError(f"{len(refs)} ref edges after release, need {2 * LAST}")
    errors = measure.phase_errors(refs, divs)
    last = errors[-LAST:]
    return {
        "start_error_ps": abs(errors[0]) * 1e12,
        "lock_error_ps": float(np.max(np.abs(last))) * 1e12,
        "static_phase_error_ps": abs(float(np.mean(last))) * 1e12,
    }, errors


def cycle_figures(data, vdd, t_release, n):
    """count_error, correction_ok, power_mw and the phase errors of the transistor run."""
    t = data["time"]
    refs = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    divs = measure.crossings(t, data["v(div)"], vdd / 2, "rise")
    ring = measure.crossings(t, data["v(xpll.rout)"], vdd / 2, "rise")
    refs = refs[refs > t_release]
    divs = divs[divs > t_release]
    if len(refs) < CYCLES + 1 or len(divs) < CYCLES:
        raise measure.MeasureError(f"{len(refs)} ref and {len(divs)} divided edges after release")
    counts = np.array([np.count_nonzero((ring >= a) & (ring < b)) for a, b in zip(refs[:CYCLES], refs[1:CYCLES + 1])])
    errors = measure.phase_errors(refs[:CYCLES], divs)
    c1 = data["v(xpll.xlpf.z)"]
    moved = float(np.interp(refs[CYCLES - 1], t, c1) - np.interp(refs[0], t, c1))
    # div lagging (error > 0) means ref leads: UP pulses, vctrl and the capacitor must rise,
    # and the error must shrink.
    right_sign = np.sign(moved) == np.sign(errors[0]) and moved != 0
    shrinks = abs(errors[-1]) < abs(errors[0])
    power = measure.average_power(t, -data["i(vdd)"], vdd, refs[1], refs[CYCLES])
    return {
        "count_error": int(np.count_nonzero(counts != n)),
        "correction_ok": int(bool(right_sign and shrinks)),
        "power_mw": power * 1e3,
    }, counts, errors, moved


# ---------------------------------------------------------------- the bench

def run_bench(corner, log=print):
    figures = {}
    log(f"loop: corner {corner}, N = {N}, f_ref = {F_REF / 1e6:.0f} MHz")
    band = search.search(corner, N, log)
    figures["search_code"] = band
    log(f"loop: search_code = {band} (transistors, band search run) is the preset band of both runs")

    volts, freqs = fit_oscillator(corner, band, log)
    coefficients, fit_error = cubic_fit(volts, freqs)
    log(f"loop: cubic through the tuning points, largest error {100 * fit_error:.3f} %")
    v_lock = lock_voltage(volts, freqs, N * F_REF)
    v_start = v_lock + START_OFFSET_V
    f_start = float(np.polyval(coefficients[::-1], v_start))
    t_release, t_first_ref = 3e-9, 4e-9
    log(f"loop: settling run (behavioural oscillator and dividers fitted above; pfd, sampler, cp, ugb, "
        f"lpf, bias, ladder, two strongarms on transistors): vctrl starts at {v_start:.4f} V, "
        f"{-START_OFFSET_V * 1e3:.0f} mV below its lock value {v_lock:.4f} V; the first divided edge "
        f"lags the first ref edge by about {START_LEAD * 1e12:.0f} ps")
    settle = settle_deck(corner, band, coefficients, v_start, f_start, t_first_ref, t_release)
    t_cycles = T_RELEASE_CYCLES
    kv = float(np.polyval(np.polyder(coefficients[::-1]), v_lock))
    log(f"loop: ten reference cycles on transistors alone (the whole IP, analog/pll.sp): first a run "
        f"with the PFD held in reset, vctrl and C1 at {v_lock:.4f} V, dividers released at "
        f"{t_cycles * 1e9:.1f} ns, measures the IP's ring and the first divided edge; then the "
        f"ten cycles start from the trimmed lock voltage with the first divided edge "
        f"{START_OFFSET * 1e12:.0f} ps behind ref. These run beside the settling run.")

    def transistor_runs():
        # the PFD-held run also finds the first guess of the ring's supply that gives the whole
        # IP an operating point (the osc bench's guesses, then the start nudges, tried in turn)
        t_pre = t_cycles + T_REF + 0.3e-9
        guess, nudge = first_start(lambda guess, nudge: transistor_deck(
            corner, band, v_lock + nudge, v_lock + nudge, t_cycles, guess, name="cycles_pre",
            t_stop=t_pre, pfd_held=True))
        v_pre = v_lock + nudge
        data = measure.read_wrdata(Path(corner.folder) / "cycles_pre.dat")
        v_trim, ref_delay, f_measured, t_div = trim_start(
            data, corner.vdd, t_cycles, t_cycles - search.T_LOGIC, v_pre, kv)
        log(f"loop: PFD-held run (transistors alone), ring's supply guessed at {guess}: the IP's ring "
            f"runs at {f_measured / 1e9:.4f} GHz at {v_pre:.5f} V ({100 * (f_measured / (N * F_REF) - 1):+.3f} % "
            f"from the fit), first divided edge at {t_div * 1e9:.4f} ns; Kv of the fit "
            f"{kv / 1e9:.2f} GHz/V; vctrl and C1 start at {v_trim:.5f} V, ref's first source edge at "
            f"{ref_delay * 1e9:.4f} ns")
        # the trimmed start is another operating point: the guesses (and nudges) are tried again
        guess, nudge = first_start(lambda guess, nudge: transistor_deck(
            corner, band, v_trim + nudge, v_trim + nudge, t_cycles, guess, ref_delay=ref_delay))
        log(f"loop: ten-cycle run (transistors alone), ring's supply guessed at {guess}, "
            f"vctrl and C1 started at {v_trim + nudge:.5f} V ({nudge * 1e6:+.0f} uV nudge)")
        return transistor_deck(corner, band, v_trim + nudge, v_trim + nudge, t_cycles, guess, ref_delay=ref_delay)

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        settle_job = pool.submit(spice.run, settle)
        cycles_job = pool.submit(transistor_runs)
        failures = []
        for job in (settle_job, cycles_job):
            try:
                job.result()
            except (spice.SpiceError, measure.MeasureError) as error:
                failures.append(error)
    if failures:
        raise failures[0]
    cycles = cycles_job.result()

    data = measure.read_wrdata(Path(settle.folder) / "settle.dat")
    settled, errors = settle_figures(data, corner.vdd, t_release)
    log("loop: settling run phase error (ps) every 10th ref edge: "
        + " ".join(f"{e * 1e12:.1f}" for e in errors[::10]))
    log("loop: settling run, last ten (ps): " + " ".join(f"{e * 1e12:.2f}" for e in errors[-LAST:]))
    v_ctrl = float(np.mean(data["v(xpll.vctrl)"][-200:]))
    v_c1 = float(data["v(xpll.xlpf.z)"][-1])
    log(f"loop: settling run ends with vctrl {v_ctrl:.4f} V, C1 at {v_c1:.4f} V")
    for name, value in settled.items():
        log(f"loop: {name} from the settling run (behavioural oscillator and dividers, rest transistors)")
        figures[name] = value

    data = measure.read_wrdata(Path(cycles.folder) / "cycles.dat")
    found, counts, errors, moved = cycle_figures(data, corner.vdd, t_cycles, N)
    log("loop: transistor run, ring cycles per ref period: " + " ".join(str(c) for c in counts))
    log("loop: transistor run, phase error (ps): " + " ".join(f"{e * 1e12:.1f}" for e in errors))
    log(f"loop: transistor run, C1 moved {moved * 1e3:+.3f} mV over the ten cycles")
    for name, value in found.items():
        log(f"loop: {name} from the ten-cycle run (transistors alone)")
        figures[name] = value
    return figures


def main():
    try:
        corner = spice.corner_from_environment()
        figures = run_bench(corner)
    except (spice.SpiceError, measure.MeasureError) as error:
        print(f"loop: failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
