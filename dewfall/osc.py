"""Command bench `osc`: the banded ring oscillator on transistors at one corner.

The bench drives the V-to-I with its bias into the ring, as in the loop, and measures:
- f(b, v) for every band b = 0..15 at vctrl = vlo, vmid, vhi, the comparator ladder's taps at
  5/14, 7/14 and 9/14 of the corner's vdd (*dewfall-synth: architecture and budgets*, "Loop");
  the taps are simulated in every tuning run and must agree with the bench source within 1 mV;
- the band plan's figures (same document, "Benches and sign-off"): f_lowest = f(0, vlo),
  f_highest = f(15, vhi), overlap_min_pct = min over b of
  100 [f(b, vhi) - f(b+1, vlo)] / [f(b+1, vmid) - f(b, vmid)];
- Kv/f at vmid in every band (the parabola through the three points, at vmid);
- the highest frequency the ring reaches: band 15 with vctrl at vdd (*Design review of the
  plan*, R7), at the corner's own wire load;
- every one-band step, up and down, switched at once while the ring runs (same review, R4):
  the largest phase excursion of the ring beyond that of an ideal frequency step; run where R4
  asks for it, at the slow and fast corners, at the corner's own wire load (the stretch runs at
  doubled wire load serve the range rows alone; at typical the ring deck, benches/ring.sp,
  switches the 7 to 8 carry with every bit at once). The steps take more than half of a point's
  simulation time. The carry's run holds bands 8 and 7 for 20 ns after its steps, and the drift
  of the ring's frequency over those 20 ns is printed (step_drift_max_pct, no row), with the time
  after which it stays within 0.02 % (step_settle_max_ns);
- the supply power of the bench's IP blocks in the band nearest 5 GHz at vmid.

Set-up of every deck: the transient starts from the DC operating point, with the ring's nodes n1
and n2 held at 0 and vdd for it (.ic), so the bias and the V-to-I's slow filters start settled (a
power-up ramp would need microseconds of them) and the ring runs from its release at once. Without
the hold, the operating point of the ring at its balanced, high-gain state failed to converge at
tt, -20 C in every band at vmid. A first guess of vring (.nodeset) helps the operating point of
the V-to-I; where one guess fails, the run is repeated with the next (START_GUESSES). The bench
finds each tap's operating point that way in one short run, and every later run at that tap
starts from all of its nodes with the band's own bits set (about 50 iterations, where vring's
guess alone takes about 900 in gmin stepping). A ring that does not run fails the bench. `bias`
feeds the V-to-I, and its pump and buffer outputs go into NMOS diodes of 4 fins (the input
branches of their consumers); `v2i` feeds the ring's supply node; the ring's tap `out` drives its
next stages, `tspc2` (rst held high) and `outbuf` into 20 fF. vctrl comes from a bench source
through 1 kOhm; each band bit from a transistor inverter on a supply of its own (the logic's output
driver; not counted in the power), whose input has a 10 ps edge (through 10 Ohm in the step runs,
where a bare source stopped the run at 2 ps).

Trap integration: tuning runs at up to 4 ps where that gives 50 steps a cycle at the point's
highest likely frequency, and band steps at 2 ps, finer above 10 GHz (a step run by its faster
band's frequency at vmid); a run that stops with "timestep too small" runs again finer. At ss,
110 C, the step from band 7 to 8 and back gave 0.2419 and 0.8632 rad at 2 ps and 0.2419 and
0.9258 rad at 4 ps, so the steps stay at 2 ps. Each frequency is measured over 8 or more whole
cycles after a 1.5 ns start-up (2 ns at the points that run the steps, and where another bench
tunes the ring through this one), and must agree within 0.5 % between the two halves of its
window (settled). Each first window holds 11 cycles: at vmid, band 0 at 1.7 GHz and band 15 at
5.5 GHz (below any corner's), the other bands at the frequency that the end bands give them, and
at the other taps, which run after vmid, at the band's vmid frequency. A point that has not
settled runs again with its window 2 ns later, one with too few cycles with a longer window. A
one-band step holds each band for 20 cycles of the slower band (at least 3 ns) from 2 ns on, and
fits each side's frequency to the last 10: after the step from band 8 to 7 the ring's phase still
moves by 0.05 rad over 12 cycles, and the excursion read 0.805 rad at 12 cycles where 20 read
0.863 (ss, 110 C).

Run by the sign-off command (`python3 -m dewfall.osc`, cells bias v2i ring ladder tspc2 outbuf):
the decks include $SIGNOFF_HEADER and $SIGNOFF_NETLIST and run in $SIGNOFF_DIR, in a process pool
of $DEWFALL_JOBS (default min(processors, 4)). Exits 1 when any simulation or measurement fails.

`python3 -m dewfall.osc plot PNG TUNING_CSV LABEL [...]` draws the tuning curves from runs' CSVs.
"""

import concurrent.futures
import csv
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from dewfall import measure, spice

BANDS = 16
TAPS = (("vlo", 5, 14), ("vmid", 7, 14), ("vhi", 9, 14))  # the ladder's taps, fractions of vdd
T_START = 2e-9          # start-up: the ring settles within about 1.5 ns of its release (tt)
# The bench's tuning runs measure from 1.5 ns where the point runs no band steps. At ss, 110 C, band 8
# at vmid read 0.035 % higher than from 2 ns (0.11 % above its frequency 5 to 10 ns after the
# release, against 0.08 %), and the point's tuning took 17 % less CPU time. The steps' segments
# come from the vmid frequencies, and the excursion moves with the instant of the switch: measured
# from 1.5 ns, the step from band 8 to 7 read 0.974 rad where it had read 0.863, so a point that
# runs the steps measures from T_START.
TUNE_START = 1.5e-9
WINDOW = 4e-9           # first try of the measurement window: 8 cycles at 2 GHz
# The osc bench's vlo, vhi and vdd points: a first window of 11 cycles at the band's vmid
# frequency, never under 1 ns. Eight whole cycles need nine periods in the window, and vlo lies
# 11 to 13 % below vmid (9.6 periods).
WINDOW_CYCLES = 11
MIN_WINDOW = 1e-9
MAX_STEP = 1e-12        # the first step, and the default largest step of a deck
TUNE_MAX_STEP = 2e-12   # tuning and step runs: 50 steps a cycle up to 10 GHz, finer above (STEPS_PER_CYCLE)
STEPS_PER_CYCLE = 50
# The vlo, vhi and vdd points run at up to 4 ps where STEPS_PER_CYCLE allows it: above about
# 4.5 ps the V-to-I's output node stops the run ("timestep too small"). Band 0 at tt, -20 C read
# 2.39852 GHz at 4 ps and 2.39907 GHz at 2 ps, in 4.4 s of CPU against 10.5 s.
COARSE_MAX_STEP = 4e-12
# The points' highest frequency over the frequency they are planned from: vmid's prior reads up to
# 7 % low, vhi sits up to 14 % and vdd up to 35 % above vmid.
FASTER = {"vmid": 1.1, "vlo": 1.0, "vhi": 1.2, "vdd": 1.45}
EDGE = 10e-12           # rise and fall of a band driver's input
# Step runs: 10 ohm between each band driver's source and its input. At 2 ps, 5 of the 15 step
# runs at ss, 110 C stopped ("timestep too small") at a switching edge, in the source's current
# (step_b00 at 23.84 ns, vbin3#branch), and ran again at 1 ps. With the resistor (RC under 0.01 ps)
# step_b00 runs through at 2 ps, and step_b07 gives 0.2419 and 0.8632 rad as without it.
DRIVER_RESISTANCE = 10
MIN_CYCLES = 8
SETTLED = 0.005         # largest frequency change between the window's halves
TAP_TOLERANCE = 1e-3    # bench source against the simulated ladder tap, volts
RING_START = (("n1", "0"), ("n2", "{vdd}"))   # ring nodes held for the operating point
# First guesses of the ring's supply for the operating point, tried in turn where it does not
# converge (seen at tt, -20 C: each guess failed at one or two points that another passed).
START_GUESSES = ("{vdd*0.8}", "{vdd*2/3}", "{vdd*0.9}", None)
# A run of the bench starts from the operating point that a short run of its tap found (every node,
# the band's own bits and switch gates set from its code): 48 to 57 iterations where the guess of
# vring alone took about 900 in dynamic gmin stepping (ss, 110 C, band 8 at vmid: 0.07 s against
# 0.98 s). Another tap's point as the guess fell back to gmin stepping and took longer still.
KNOWN = "known operating point"
# nodes driven by a source or held by RING_START, left out of a known operating point's guess
DRIVEN = ("vdd", "vdrv", "vctl_src", "bin0", "bin1", "bin2", "bin3", *(f"xring.{node}" for node, _ in RING_START))
# The end bands at vmid run before any other, so their first windows hold WINDOW_CYCLES at a
# frequency below any corner's: band 0 read 1.73 GHz at ss, -20 C, and band 15 above 6 GHz
# wherever the range row passes. A slower ring runs again with a longer window.
END_FLOORS = {0: 1.7e9, BANDS - 1: 5.5e9}
TUNE_VECTORS = ("v(out)", "i(vdd)", "v(vring)", "i(vring_i)", "v(vctrl)", "v(vlo)", "v(vmid)", "v(vhi)")
STEP_VECTORS = ("v(out)", "v(band0)", "v(band1)", "v(band2)", "v(band3)")
STEP_CORNERS = ("ss", "ff")   # design review R4: the one-band steps at the slow and fast corners
# The carry's run (7 to 8 and back) holds bands 8 and 7 for DRIFT_TIME and a little more, because
# it switches every unit of the bank. Each side's frequency over the last cycles before DRIFT_TIME
# is read against the frequency that the excursion was fitted to (step_drift_max_pct), and the
# time after which the ring stays within SETTLE_SHARE of that late frequency is printed. The other
# steps keep their segments.
DRIFT_BAND = 7
DRIFT_TIME = 20e-9
SETTLE_SHARE = 2e-4
SETTLE_CYCLES = 10      # window of the settling time's frequencies, moved one cycle at a time
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "dewfall.limits.toml"


# ---------------------------------------------------------------- decks

def band_sources(codes, times, edge=EDGE):
    """PWL text of the four band drivers' inputs (each the inverse of its bit) for a band code
    codes[0] from t = 0 and codes[i] from times[i - 1] on; every bit that changes moves in one
    edge starting at the same instant."""
    if len(codes) != len(times) + 1 or any(not 0 <= code < BANDS for code in codes):
        raise ValueError("codes are 0..15, one more than the switching times")
    level = {0: "0", 1: "{vdd}"}
    sources = []
    for bit in range(4):
        inputs = [1 - ((code >> bit) & 1) for code in codes]   # driver input = not bit
        points = [f"0 {level[inputs[0]]}"]
        for t, before, after in zip(times, inputs, inputs[1:]):
            if before != after:
                points += [f"{t:.6g} {level[before]}", f"{t + edge:.6g} {level[after]}"]
        sources.append("pwl(" + " ".join(points) + ")" if len(points) > 1 else f"dc {level[inputs[0]]}")
    return sources


def nodeset_lines(guess):
    """The .nodeset lines of a deck: guess is an expression for vring, None, or {node: volts}."""
    if not guess:
        return []
    if isinstance(guess, str):
        return [f".nodeset v(vring)={guess}"]
    entries = [f"v({node})={volts:.6g}" for node, volts in guess.items()]
    return ["* first guess: every node from a converged operating point at the same vctrl"] + [
        ".nodeset " + " ".join(entries[i:i + 8]) for i in range(0, len(entries), 8)]


def deck_text(corner, title, vctrl_expr, codes, times, t_stop, data_file, vectors, guess=START_GUESSES[0],
              max_step=MAX_STEP, driver_resistance=None):
    """A plain ngspice deck of the oscillator bench (see the module's text). guess is the first
    guess of vring for the operating point (.nodeset), None, or every node's {node: volts}. Where
    driver_resistance is given, each band driver's source feeds its input through that many ohms
    (the step runs)."""
    drivers = band_sources(codes, times)
    lines = [
        f"* dewfall osc bench: {title}",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        ".options method=trap",
        "* supplies: the IP's (measured for power) and the band drivers'",
        "Vdd vdd 0 {vdd}",
        "Vdrv vdrv 0 {vdd}",
        "* bias: pump and buffer outputs into NMOS diodes of 4 fins standing in for their consumers'",
        "* input branches (10 uA each)",
        "Xbias iout_cp iout_ugb iout_v2i vdd 0 bias",
        "Ncpin iout_cp iout_cp 0 0 nmos_lvt l=20n nfin=4",
        "Nugbin iout_ugb iout_ugb 0 0 nmos_lvt l=20n nfin=4",
        "Xv2i vctrl iout_v2i 0 vring vdd 0 v2i",
        "* the ring's own supply current, through a 0 V source (the loop bench's stand-in load)",
        "Vring_i vring vring_r 0",
        "Xring vring_r band0 band1 band2 band3 out vdd 0 ring",
        "Xladder vlo vmid vhi vdd 0 ladder",
        "* start: the operating point holds two ring nodes (as in the ring's schematic) at a logic",
        "* state, so the bias and the V-to-I start settled and the ring runs from its release",
        ".ic " + " ".join(f"v(xring.{node})={value}" for node, value in RING_START),
        *nodeset_lines(guess),
        "* the ring's next stages: divide-by-two held in reset, output buffer into 20 fF",
        "Xdiv out div2 vdd vdd 0 tspc2",
        "Xbuf out clk_out vdd 0 outbuf",
        "Cload clk_out 0 20f",
        "* vctrl: bench source through 1 kOhm",
        f"Vctl vctl_src 0 {vctrl_expr}",
        "Rctl vctl_src vctrl 1k",
        "Cw_vctrl vctrl 0 {cwire}",
        "* band bits: transistor inverters of 4 fins, a logic cell's output stage, from 10 ps input edges",
    ]
    if driver_resistance:
        lines.append("* each driver's source through a resistor: at 2 ps a bare source's current stopped the step run")
    for bit, source in enumerate(drivers):
        if driver_resistance:
            lines += [f"Vbin{bit} bin{bit}_src 0 {source}", f"Rbin{bit} bin{bit}_src bin{bit} {driver_resistance:g}"]
        else:
            lines.append(f"Vbin{bit} bin{bit} 0 {source}")
        lines += [
            f"Nbp{bit} band{bit} bin{bit} vdrv vdrv pmos_lvt l=20n nfin=4",
            f"Nbn{bit} band{bit} bin{bit} 0 0 nmos_lvt l=20n nfin=4",
            f"Cw_band{bit} band{bit} 0 {{cwire}}",
        ]
    lines += spice.transient(MAX_STEP, t_stop, max_step, data_file, vectors)
    return "\n".join(lines) + "\n"


def whole_ps(seconds):
    """A time rounded up to a whole picosecond. ngspice can abort ("timestep too small") when
    the stop time lies a rounding error past a step, so every time in a deck is whole ps."""
    return np.ceil(round(seconds * 1e12, 6)) * 1e-12


def tap_expr(numerator, denominator):
    return f"{{vdd*{numerator}/{denominator}}}"


def tuning_deck(corner, band, tap, t_stop, guess=START_GUESSES[0], max_step=TUNE_MAX_STEP):
    """One tuning point: band fixed, vctrl at a ladder tap ("vlo", "vmid", "vhi"), at "vdd", or
    at a share of vdd written "K/14" (the loop bench's fit of one band's tuning)."""
    name = f"tune_b{band:02d}_{tap.replace('/', 'of')}"
    if tap == "vdd":
        expr = "{vdd}"
    elif "/" in tap:
        numerator, denominator = (int(part) for part in tap.split("/"))
        expr = tap_expr(numerator, denominator)
    else:
        _, numerator, denominator = next(entry for entry in TAPS if entry[0] == tap)
        expr = tap_expr(numerator, denominator)
    text = deck_text(corner, f"band {band}, vctrl at {tap}", expr, [band], [], t_stop, f"{name}.dat", TUNE_VECTORS,
                     guess, max_step)
    return spice.Deck(text, corner.folder, name, (f"{name}.dat",))


def fine_enough(f, max_step):
    """The largest step for STEPS_PER_CYCLE steps a cycle at f, on a 0.5 ps grid, if max_step
    is coarser than that; else None."""
    if f * STEPS_PER_CYCLE * max_step <= 1.0:
        return None
    return max(0.5e-12, np.floor(2e12 / (f * STEPS_PER_CYCLE)) * 0.5e-12)


def step_times(segment, start=T_START, hold=None):
    """Switching instants of a step run: b for one segment after start-up, then b+1 and b again,
    each for hold (default: one segment)."""
    hold = segment if hold is None else hold
    return [start + segment, start + segment + hold], start + segment + 2 * hold


def drift_hold():
    """How long the carry's run holds each band after its steps."""
    return float(whole_ps(DRIFT_TIME + 0.2e-9))


def step_deck(corner, band, segment, start=T_START, guess=START_GUESSES[0], max_step=TUNE_MAX_STEP, hold=None):
    """Band b to b+1 and back to b after `segment` seconds from `start`, each then held for hold
    (default: one segment), vctrl at vmid. Each band driver's source feeds its input through
    DRIVER_RESISTANCE."""
    name = f"step_b{band:02d}"
    times, t_stop = step_times(segment, start, hold)
    text = deck_text(corner, f"band {band} to {band + 1} and back, vctrl at vmid", tap_expr(7, 14),
                     [band, band + 1, band], times, t_stop, f"{name}.dat", STEP_VECTORS, guess, max_step,
                     DRIVER_RESISTANCE)
    return spice.Deck(text, corner.folder, name, (f"{name}.dat",))


# ---------------------------------------------------------------- measurements of one run

def tuning_point(data, vdd, t_from):
    """Frequency (Hz), power (W), the ring's mean supply vring and the other nodes' voltages at
    the end, from one tuning run's data. Raises MeasureError when fewer than 8 whole cycles or an unsettled frequency."""
    t, out = data["time"], data["v(out)"]
    t_to = t[-1]
    edges = measure.crossings(t, out, vdd / 2, "rise")
    edges = edges[edges >= t_from]
    if len(edges) - 1 < MIN_CYCLES:
        raise measure.MeasureError(f"{len(edges) - 1} whole cycles after start-up, need {MIN_CYCLES}")
    f = measure.frequency(t, out, vdd / 2, t_from, t_to, MIN_CYCLES)
    half = len(edges) // 2
    f_early = half / (edges[half] - edges[0])
    f_late = (len(edges) - 1 - half) / (edges[-1] - edges[half])
    if abs(f_late - f_early) > SETTLED * f:
        raise measure.MeasureError(f"not settled: {f_early / 1e9:.4f} GHz then {f_late / 1e9:.4f} GHz")
    power = measure.average_power(t, -data["i(vdd)"], vdd, edges[0], edges[-1])
    ends = {name: float(data[f"v({name})"][-1]) for name in ("vctrl", "vlo", "vmid", "vhi")}
    ends["vring"] = measure.time_average(t, data["v(vring)"], edges[0], edges[-1])
    ends["iring"] = measure.time_average(t, data["i(vring_i)"], edges[0], edges[-1])
    return f, power, ends


def check_taps(ends, vdd, tap):
    """The bench's vctrl source stands for the ladder's tap: both must agree within 1 mV."""
    for name, numerator, denominator in TAPS:
        if abs(ends[name] - vdd * numerator / denominator) > TAP_TOLERANCE:
            raise measure.MeasureError(f"ladder tap {name} is {ends[name]:.4f} V, not {numerator}/{denominator} of vdd")
    if tap != "vdd":
        if abs(ends["vctrl"] - ends[tap]) > TAP_TOLERANCE:
            raise measure.MeasureError(f"vctrl is {ends['vctrl']:.4f} V, the ladder's {tap} {ends[tap]:.4f} V")


def bit_switch_times(data, vdd, t_nominal, codes):
    """Crossing times of the band bits that change at t_nominal: (mean, skew)."""
    before, after = codes
    times = []
    for bit in range(4):
        was, now = (before >> bit) & 1, (after >> bit) & 1
        if was == now:
            continue
        edges = measure.crossings(data["time"], data[f"v(band{bit})"], vdd / 2, "rise" if now else "fall")
        edges = edges[np.abs(edges - t_nominal) < 200e-12]
        if len(edges) != 1:
            raise measure.MeasureError(f"band{bit} has {len(edges)} edges near {t_nominal:.4e} s, expected 1")
        times.append(edges[0])
    if not times:
        raise measure.MeasureError(f"no band bit changes from {before} to {after}")
    return float(np.mean(times)), float(np.max(times) - np.min(times))


def window_frequency(edges, t_from, t_to):
    """The frequency of the rising edges in [t_from, t_to] over their whole cycles."""
    inside = edges[(edges >= t_from) & (edges <= t_to)]
    if len(inside) - 1 < MIN_CYCLES:
        raise measure.MeasureError(f"{len(inside) - 1} whole cycles from {t_from * 1e9:.3f} to {t_to * 1e9:.3f} ns, "
                                   f"need {MIN_CYCLES}")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def settling_time(edges, t_step, t_late, f_late, share=SETTLE_SHARE, cycles=SETTLE_CYCLES):
    """Time from t_step to the end of the first window of `cycles` cycles from which every later
    window up to t_late reads within share of f_late."""
    edges = edges[(edges >= t_step) & (edges <= t_late)]
    if len(edges) <= cycles:
        raise measure.MeasureError(f"{len(edges)} edges after the step, need more than {cycles}")
    ends = edges[cycles:]
    off = np.abs(cycles / (ends - edges[:-cycles]) / f_late - 1) > share
    last = np.nonzero(off)[0]
    if not len(last):
        return float(ends[0] - t_step)
    if last[-1] == len(ends) - 1:
        return None
    return float(ends[last[-1] + 1] - t_step)


def step_run(data, vdd, band, segment, start=T_START, hold=None):
    """The two steps of one run (b to b+1, b+1 to b): a list of (from, to, excursion rad,
    f before, f after, bit skew, drift %, settling time s). The excursion reads the edges up to
    one segment after each step. Where the run holds each band for hold (drift_hold), the drift is
    100 (f late / f after - 1) with f late over the last half segment before DRIFT_TIME, and the
    settling time is settling_time's against f late (None where the ring never settles); else
    both are None."""
    (t1, t2), t_stop = step_times(segment, start, hold)
    edges = measure.crossings(data["time"], data["v(out)"], vdd / 2, "rise")
    fit = segment / 2
    found = []
    for codes, t_nominal in (((band, band + 1), t1), ((band + 1, band), t2)):
        t_step, skew = bit_switch_times(data, vdd, t_nominal, codes)
        t_end = t_nominal + segment
        excursion, f1, f2 = measure.step_excursion(edges, t_step, t_nominal - fit, t_end - fit, t_end, MIN_CYCLES)
        drift = settle = None
        if hold is not None:
            t_late = t_nominal + DRIFT_TIME
            f_late = window_frequency(edges, t_late - fit, t_late)
            drift = 100 * (f_late / f2 - 1)
            settle = settling_time(edges, t_step, t_late, f_late)
        found.append((*codes, excursion, f1, f2, skew, drift, settle))
    return found


# ---------------------------------------------------------------- figures

def kv_over_f_table(f_table, vdd):
    """Kv/f (1/V) at vmid for every band, from the three tuning points."""
    volts = [vdd * numerator / denominator for _, numerator, denominator in TAPS]
    return np.array([measure.kv_over_f(volts, row, volts[1]) for row in np.asarray(f_table, float)])


def summary(f_table, f_max, power_w, vdd, excursions, drifts=None, settles=None):
    """{figure name: value} as printed, from the measured table and runs; excursions None where
    the steps did not run (no step figure then), f_max None where band 15 at vdd did not run.
    drifts (%) and settles (s, None for a ring that never settled) are the carry run's, where it
    ran."""
    bands = measure.band_figures(f_table)
    kvf = kv_over_f_table(f_table, vdd)
    values = {
        "f_lowest_ghz": bands["f_lowest"] / 1e9,
        "f_highest_ghz": bands["f_highest"] / 1e9,
        "overlap_min_pct": bands["overlap_min_pct"],
        "f_max_ghz": f_max / 1e9 if f_max is not None else None,
        "kv_over_f_min": float(np.min(kvf)),
        "kv_over_f_max": float(np.max(kvf)),
        "power_mw": power_w * 1e3,
    }
    values = {name: value for name, value in values.items() if value is not None}
    if excursions is not None:
        values["step_excursion_max_rad"] = float(np.max(excursions))
    if drifts:
        values["step_drift_max_pct"] = float(np.max(np.abs(drifts)))
    if settles:
        # a ring that never settles within its hold reads as the whole hold
        values["step_settle_max_ns"] = max(DRIFT_TIME if settle is None else settle for settle in settles) * 1e9
    return values


def write_csv(path, f_table, vdd, powers):
    """The tuning table: one row a band, frequencies in GHz, Kv in GHz/V, power in mW."""
    f_table = np.asarray(f_table, float)
    bands = measure.band_figures(f_table)
    kvf = kv_over_f_table(f_table, vdd)
    volts = [vdd * numerator / denominator for _, numerator, denominator in TAPS]
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["band", "vlo_v", "vmid_v", "vhi_v", "f_vlo_ghz", "f_vmid_ghz", "f_vhi_ghz",
                      "kv_ghz_per_v", "kv_over_f_per_v", "overlap_to_next_pct", "power_vmid_mw"])
        for band, row in enumerate(f_table):
            overlap = f"{bands['overlap_pct'][band]:.2f}" if band < len(f_table) - 1 else ""
            out.writerow([band, *(f"{v:.4f}" for v in volts), *(f"{f / 1e9:.4f}" for f in row),
                          f"{measure.kv(volts, row, volts[1]) / 1e9:.4f}", f"{kvf[band]:.4f}", overlap,
                          f"{powers[band] * 1e3:.4f}"])


def read_csv(path):
    """(volts at the taps, f_table in Hz) from a tuning CSV."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) != BANDS:
        raise measure.MeasureError(f"{path}: {len(rows)} bands, expected {BANDS}")
    volts = [float(rows[0][f"{tap}_v"]) for tap, _, _ in TAPS]
    table = [[float(row[f"f_{tap}_ghz"]) * 1e9 for tap, _, _ in TAPS] for row in rows]
    return volts, np.array(table)


def own_point(corner, limits=LIMITS):
    """(cwire, temperature) of the corner's own point, as the specification's corner table gives
    them (the locked copy in signoff/)."""
    try:
        with open(limits, "rb") as handle:
            table = tomllib.load(handle)
        entry = next(entry for entry in table["corner"] if entry["name"] == corner.name)
        return entry["params"]["cwire"], float(entry["temp"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, StopIteration) as error:
        raise spice.SpiceError(f"{limits}: no wire load or temperature for corner {corner.name} ({error!r})") from None


def own_wire_load(corner, limits=LIMITS):
    """Whether the point runs at its corner's own wire load."""
    own_wire, _ = own_point(corner, limits)
    if corner.cwire is None:
        raise spice.SpiceError(f"corner {corner.name} has no cwire")
    return abs(corner.cwire - own_wire) <= 1e-3 * own_wire


def runs_steps(corner, limits=LIMITS):
    """Whether this point runs the one-band steps: a corner of STEP_CORNERS at its own wire load
    and its own temperature, as the specification's corner table gives them (the locked copy in
    signoff/). The steps take more than half of a point's time; where they ran at both
    temperatures (signoff sim osc before 2fa1f58) the larger excursion was the one at the
    corner's own temperature (ss: 0.93 against 0.92 rad; ff: 1.18 against 0.81 rad)."""
    if corner.name not in STEP_CORNERS:
        return False
    _, own_temp = own_point(corner, limits)
    return own_wire_load(corner, limits) and abs(corner.temp - own_temp) < 0.5


# ---------------------------------------------------------------- the bench

def _read(deck, vectors):
    path = Path(deck.folder) / deck.outputs[0]
    data = measure.read_wrdata(path, vectors)
    if not os.environ.get("DEWFALL_KEEP_DATA"):
        path.unlink()
    return data


def run_decks(make, finer=None, guesses=START_GUESSES):
    """Run the decks make(guess) = {key: Deck} for the first of guesses (START_GUESSES, or KNOWN
    before them), and again with the next guess those whose operating point did not converge.
    Where finer(guess) gives the same decks at a smaller largest step, a run that stopped with
    "timestep too small" runs again that way; finer may be a list of such, each finer than the
    last, tried in turn. Returns {key: Deck} of the runs that passed; any
    other failure, or one that no guess or finer step mends, raises SpiceError."""
    done, todo, refine = {}, None, {}
    for guess in guesses:
        decks = {key: deck for key, deck in make(guess).items() if todo is None or key in todo}
        results = spice.run_many(decks.values(), keep_going=True)
        todo = set()
        for (key, deck), result in zip(decks.items(), results):
            if not isinstance(result, spice.SpiceError):
                done[key] = deck
            elif result.op_failed and guess is not guesses[-1]:
                todo.add(key)
            elif finer is not None and "timestep too small" in str(result).lower():
                refine[key] = guess
            else:
                raise result
        if not todo:
            break
        print(f"osc: operating point not found with {'the ' + guess if guess is KNOWN else f'vring guessed at {guess}'}: "
              f"{', '.join(sorted(decks[key].name for key in todo))}; trying the next guess")
    finers = list(finer) if isinstance(finer, (list, tuple)) else [finer] if finer else []
    for number, make_finer in enumerate(finers):
        if not refine:
            break
        again = {key: make_finer(guess)[key] for key, guess in refine.items()}
        print(f"osc: {', '.join(sorted(deck.name for deck in again.values()))} stopped with \"timestep too small\"; "
              f"running again at a smaller largest step")
        stopped = {}
        for (key, deck), result in zip(again.items(), spice.run_many(again.values(), keep_going=True)):
            if not isinstance(result, spice.SpiceError):
                done[key] = deck
            elif number < len(finers) - 1 and not result.op_failed and "timestep too small" in str(result).lower():
                stopped[key] = refine[key]
            else:
                raise result
        refine = stopped
    return done


def tune(corner, points, windows=None, steps=None):
    """f, power, end voltages and measurement start of each (band, tap) point. The first window
    of a point is windows[point] where given, else WINDOW, and its first largest step
    steps[point] where given, else TUNE_MAX_STEP. A point with too few cycles in its
    window runs again with a window of 12 cycles at the frequency it showed; one that has not
    settled runs again with its window 2 ns later (the lowest bands start slowest); one whose
    frequency gave fewer than STEPS_PER_CYCLE steps a cycle runs again with a finer step."""
    return tune_from(corner, points, None, windows, steps)


def tune_from(corner, points, known, windows=None, steps=None, start=T_START):
    """tune, each point's operating point first tried from known[tap] (see known_guess) where
    known holds its tap, and each window first starting at start."""
    results = {}
    windows, steps = windows or {}, steps or {}
    todo = {point: (start, whole_ps(start + windows.get(point, WINDOW)), steps.get(point, TUNE_MAX_STEP))
            for point in points}
    guesses = guesses_from(known)

    def first(guess, band, tap):
        return resolved_guess(guess, known, band, tap, corner.vdd)

    for attempt in range(4):
        decks = run_decks(lambda guess: {point: tuning_deck(corner, *point, t_stop, first(guess, *point), step)
                                         for point, (_, t_stop, step) in todo.items()},
                          finer=[lambda guess, times=times: {point: tuning_deck(corner, *point, t_stop, first(guess, *point),
                                                                                finer_step(step, times))
                                                             for point, (_, t_stop, step) in todo.items()}
                                 for times in (1, 2)],
                          guesses=guesses)
        again = {}
        for point, deck in decks.items():
            t_from, t_stop, step = todo[point]
            data = _read(deck, TUNE_VECTORS)
            try:
                found = tuning_point(data, corner.vdd, t_from)
            except measure.MeasureError as error:
                if attempt == 3 or not ("whole cycles" in str(error) or "not settled" in str(error)):
                    raise measure.MeasureError(f"{deck.name}: {error}") from None
                reason = str(error)
            else:
                finer = fine_enough(found[0], step)
                if finer is None:
                    results[point] = (*found, t_from)
                    continue
                if attempt == 3:
                    raise measure.MeasureError(f"{deck.name}: {found[0] / 1e9:.3f} GHz needs a step under {step * 1e12:g} ps")
                again[point] = (t_from, t_stop, finer)
                print(f"osc: {deck.name}: {found[0] / 1e9:.3f} GHz, fewer than {STEPS_PER_CYCLE} steps a cycle at "
                      f"{step * 1e12:g} ps; running it again at {finer * 1e12:g} ps")
                continue
            edges = measure.crossings(data["time"], data["v(out)"], corner.vdd / 2, "rise")
            edges = edges[edges >= t_from]
            if len(edges) < 3:
                raise measure.MeasureError(f"{deck.name}: the ring gave {len(edges)} edges after start-up: it does not run")
            if "not settled" in reason:
                again[point] = (t_from + 2e-9, whole_ps(t_stop + 2e-9), step)
            else:
                span = t_stop - t_from
                again[point] = (t_from, whole_ps(t_from + max(2 * span, 12 * span / (len(edges) - 1))), step)
            print(f"osc: {deck.name}: {reason}; running it again, measured from {again[point][0] * 1e9:.1f} "
                  f"to {again[point][1] * 1e9:.1f} ns")
        todo = again
        if not todo:
            return results
    raise AssertionError("unreachable")


def operating_point(log_text):
    """{node: volts} of the operating point that an ngspice log lists before its transient, without
    branch currents or device-internal nodes; {} where the log lists none."""
    _, found, rest = log_text.partition("Initial Transient Solution")
    lines = iter(rest.splitlines())
    if not found or not any(line.split()[:2] == ["Node", "Voltage"] for line in lines):
        return {}
    next(lines, None)   # the rule under the heading
    nodes = {}
    for line in lines:
        words = line.split()
        if len(words) != 2:
            break
        if "#" not in words[0]:
            try:
                nodes[words[0]] = float(words[1])
            except ValueError:
                return {}
    return nodes


def known_guess(known, band, tap, vdd):
    """The first guess of a run at band and tap from known[tap], a converged operating point of
    the same tap: every node but those driven or held, with the band drivers' outputs and the
    ring's switch gates set from the band's code. START_GUESSES[0] where known has no such tap."""
    nodes = (known or {}).get(tap)
    if not nodes:
        return START_GUESSES[0]
    guess = {node: volts for node, volts in nodes.items() if node not in DRIVEN}
    for bit in range(4):
        level = vdd * ((band >> bit) & 1)
        for node, volts in ((f"band{bit}", level), (f"xring.g{bit}", vdd - level)):
            if node in guess:
                guess[node] = volts
    return guess


def guesses_from(known):
    """The first guesses that run_decks tries in turn: KNOWN ahead of START_GUESSES where known is
    given."""
    return (KNOWN, *START_GUESSES) if known else START_GUESSES


def resolved_guess(guess, known, band, tap, vdd):
    """guess as a deck takes it: KNOWN becomes known_guess's nodes for band and tap."""
    return known_guess(known, band, tap, vdd) if guess is KNOWN else guess


def operating_point_deck(corner, tap, guess):
    """Two picoseconds of band 15 (which the vdd tap needs) with vctrl at tap: its log lists the
    operating point."""
    name = f"op_{tap}"
    deck = tuning_deck(corner, BANDS - 1, tap, 2 * MAX_STEP, guess, MAX_STEP)
    return spice.Deck(deck.text.replace(f"{deck.name}.dat", f"{name}.dat"), deck.folder, name, (f"{name}.dat",))


def operating_points(corner, taps):
    """{tap: operating point} from one short run a tap."""
    found = {}
    for tap, deck in run_decks(lambda guess: {tap: operating_point_deck(corner, tap, guess) for tap in taps}).items():
        (Path(deck.folder) / deck.outputs[0]).unlink(missing_ok=True)
        found[tap] = log_operating_point(deck)
    return found


def log_operating_point(deck):
    """The operating point listed in a finished run's log; a log that lists none raises."""
    nodes = operating_point((Path(deck.folder) / f"{deck.name}.log").read_text(errors="replace"))
    if not nodes:
        raise spice.SpiceError(f"{deck.name}: its log lists no operating point")
    return nodes


def finer_step(step, times=1):
    """The step of a run again after "timestep too small" (times over): TUNE_MAX_STEP after a
    coarser one, else MAX_STEP. (tt, -20 C: band 7 at vhi stopped at 1.7 ns at 3.5 ps, in the
    bias's start.)"""
    for _ in range(times):
        step = TUNE_MAX_STEP if step > TUNE_MAX_STEP else MAX_STEP
    return step


def first_step(f_mid, tap):
    """The first largest step of a tuning point from its band's frequency at vmid (measured, or the
    prior at vmid itself): STEPS_PER_CYCLE steps a cycle at the point's highest frequency, within
    TUNE_MAX_STEP and COARSE_MAX_STEP. A point that shows fewer steps a cycle runs again finer
    (tune)."""
    return float(max(TUNE_MAX_STEP, fine_enough(f_mid * FASTER[tap], COARSE_MAX_STEP) or COARSE_MAX_STEP))


def planned_step(f_mid, tap):
    """first_step, finer than TUNE_MAX_STEP at the ladder's taps where STEPS_PER_CYCLE asks for it
    (band 15 at vhi at ff: 10.9 GHz ran at 2 ps and again at 1.5 ps). At vdd the bound of FASTER
    lies 10 to 20 % above the ring, so vdd keeps first_step and runs again finer where it must."""
    step = first_step(f_mid, tap)
    if tap == "vdd":
        return step
    return float(fine_enough(f_mid * FASTER[tap], TUNE_MAX_STEP) or step)


def band_prior(f_first, f_last, bands=BANDS):
    """Each band's frequency at vmid from the end bands', with 1/f linear in the code (the bank's
    capacitance). It reads low in the middle of the range: by 4 to 7 % at bands 11 to 13 in the
    whole run of fdc7b45 (doubled wire load, -20 C, every corner)."""
    return 1 / np.interp(np.arange(bands), [0, bands - 1], [1 / f_first, 1 / f_last])


def first_window(f_mid):
    """The first measurement window of a band's other tuning points, from its frequency at vmid:
    WINDOW_CYCLES cycles at that frequency, at least MIN_WINDOW, whole ps."""
    return float(whole_ps(max(MIN_WINDOW, WINDOW_CYCLES / f_mid)))


def check_ring_nodes(netlist_text):
    """The ring's subcircuit must hold the nodes that the bench's start (RING_START) names."""
    found = re.search(r"(?ims)^\.subckt\s+ring\s(.*?)^\.ends", netlist_text)
    if not found:
        raise spice.SpiceError("the netlist holds no subcircuit ring")
    words = set(re.findall(r"[^\s=]+", re.sub(r"(?m)^\*.*$|\$.*$", "", found[1]).lower()))
    missing = [node for node, _ in RING_START if node not in words]
    if missing:
        raise spice.SpiceError(f"the ring has no node {', '.join(missing)}, which the bench holds for its operating point")


def run_bench(corner):
    print(f"osc: transistors (cells bias, v2i, ring, ladder, tspc2, outbuf from {corner.netlist}), "
          f"oscillator bench, corner {corner}, temperature {corner.temp:g} C")
    print(f"osc: vctrl from a bench source through 1 kOhm at the ladder's taps vlo, vmid, vhi "
          f"(5/14, 7/14, 9/14 of vdd: {', '.join(f'{corner.vdd * n / d:.4f} V' for _, n, d in TAPS)}); "
          f"{spice.jobs()} parallel runs")
    check_ring_nodes(Path(corner.netlist).read_text())
    # One short run a tap gives the operating point that every later run at that tap starts from.
    # The end bands at vmid first; the other bands at vmid from the ends' frequencies (1/f linear in
    # the code); then vlo, vhi and vdd from each band's vmid frequency. Each first window holds
    # WINDOW_CYCLES cycles at that frequency, which covers vlo's lower frequency (about 12 % below
    # vmid at every corner). At a doubled wire load, whose rows read the tuning table alone, band 15
    # at vdd does not run.
    highest, stepped = own_wire_load(corner), runs_steps(corner)
    start = T_START if stepped else TUNE_START
    taps = [tap for tap, _, _ in TAPS] + (["vdd"] if highest else [])
    known = operating_points(corner, taps)
    ends = [(0, "vmid"), (BANDS - 1, "vmid")]
    results = tune_from(corner, ends, known, {(band, tap): first_window(END_FLOORS[band]) for band, tap in ends},
                        {(band, tap): first_step(END_FLOORS[band], tap) if band == 0 else TUNE_MAX_STEP
                         for band, tap in ends}, start)
    prior = band_prior(results[ends[0]][0], results[ends[1]][0])
    middle = [(band, "vmid") for band in range(1, BANDS - 1)]
    results.update(tune_from(corner, middle, known, {(band, tap): first_window(prior[band]) for band, tap in middle},
                             {(band, tap): planned_step(prior[band], tap) for band, tap in middle}, start))
    # the one-band steps need only the vmid runs, so they run beside the other taps
    f_mid = [results[(band, "vmid")][0] for band in range(BANDS)]
    starts = [results[(band, "vmid")][3] for band in range(BANDS)]
    others = [(band, tap) for band in range(BANDS) for tap, _, _ in TAPS if tap != "vmid"]
    others += [(BANDS - 1, "vdd")] if highest else []
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        steps_job = pool.submit(band_steps, corner, f_mid, starts, known) if stepped else None
        results.update(tune_from(corner, others, known, {(band, tap): first_window(f_mid[band]) for band, tap in others},
                                 {(band, tap): planned_step(f_mid[band], tap) for band, tap in others}, start))
        steps = steps_job.result() if steps_job else None
    for (band, tap), (_, _, ends, _) in results.items():
        check_taps(ends, corner.vdd, tap)
    f_table = np.array([[results[(band, tap)][0] for tap, _, _ in TAPS] for band in range(BANDS)])
    powers = [results[(band, "vmid")][1] for band in range(BANDS)]
    f_max = results[(BANDS - 1, "vdd")][0] if highest else None
    nearest = int(np.argmin(np.abs(f_table[:, 1] - 5e9)))
    power = powers[nearest]

    print("osc: tuning table (GHz; mean vring in V at vmid)")
    print("osc:   band    vlo     vmid    vhi    vring")
    for band in range(BANDS):
        print(f"osc:   {band:4d} " + " ".join(f"{f / 1e9:7.3f}" for f in f_table[band])
              + f" {results[(band, 'vmid')][2]['vring']:7.4f}")
    if highest:
        print(f"osc: band 15 with vctrl at vdd: {f_max / 1e9:.3f} GHz")
    else:
        print(f"osc: band 15 with vctrl at vdd not run at this point (cwire {corner.cwire}): "
              f"the rows at a doubled wire load read the tuning table alone")
    print(f"osc: power of bias, v2i, ring, ladder, tspc2, outbuf and its 20 fF, band {nearest} at vmid "
          f"({f_table[nearest, 1] / 1e9:.3f} GHz, the band nearest 5 GHz): {power * 1e3:.3f} mW")
    write_csv(corner.folder / "tuning.csv", f_table, corner.vdd, powers)
    print(f"osc: tuning table written to {corner.folder / 'tuning.csv'}")

    if steps is None:
        print(f"osc: one-band steps not run at this point (corner {corner.name}, cwire {corner.cwire}): "
              f"they run at {' and '.join(STEP_CORNERS)} with the corner's own wire load and temperature (design review, R4)")
        return finish(corner, f_table, f_max, power, None)
    print("osc: one-band steps at vmid, bits switched at once (rad beyond an ideal step; GHz; ps)")
    print("osc:   from  to  excursion  f_before  f_after  bit_skew")
    for start, stop, excursion, f1, f2, skew, _, _ in steps:
        print(f"osc:   {start:4d} {stop:3d}  {excursion:9.4f}  {f1 / 1e9:8.4f} {f2 / 1e9:8.4f}  {skew * 1e12:8.2f}")
    worst = max(steps, key=lambda step: step[2])
    print(f"osc: largest step excursion from band {worst[0]} to {worst[1]}")

    held = [step for step in steps if step[6] is not None]
    print(f"osc: drift after the carry's steps, each band held {drift_hold() * 1e9:.1f} ns: the frequency "
          f"{DRIFT_TIME * 1e9:.0f} ns after the step against f_after, and the time after which every "
          f"{SETTLE_CYCLES}-cycle window stays within {100 * SETTLE_SHARE:.2f} % of that late frequency")
    for start, stop, _, _, f2, _, drift, settle in held:
        settled = f"{settle * 1e9:.2f} ns" if settle is not None else "not settled"
        print(f"osc:   {start:4d} {stop:3d}  drift {drift:+.4f} %  settled {settled}")
    return finish(corner, f_table, f_max, power, [step[2] for step in steps], [step[6] for step in held],
                  [step[7] for step in held])


def band_steps(corner, f_mid, starts, known=None):
    """Every one-band step up and back at vmid: step_run's tuples. Each segment holds 20 cycles
    of the slower band (at least 3 ns), so each side of a step has 10 or more whole cycles to fit
    its frequency, and each run starts its first segment at T_START, or as late as the tuning runs
    of its two bands had to. The carry's run holds each band after its steps for drift_hold."""
    segments = {band: whole_ps(max(3e-9, 20 / f_mid[band])) for band in range(BANDS - 1)}
    holds = {band: drift_hold() if band == DRIFT_BAND else None for band in segments}
    begins = {band: max(T_START, starts[band], starts[band + 1]) for band in segments}
    steps_max = {band: fine_enough(f_mid[band + 1], TUNE_MAX_STEP) or TUNE_MAX_STEP for band in segments}
    def first(guess, band):
        return resolved_guess(guess, known, band, "vmid", corner.vdd)

    decks = run_decks(lambda guess: {band: step_deck(corner, band, segment, begins[band], first(guess, band),
                                                     steps_max[band], holds[band])
                                     for band, segment in segments.items()},
                      finer=lambda guess: {band: step_deck(corner, band, segment, begins[band], first(guess, band),
                                                           MAX_STEP, holds[band])
                                           for band, segment in segments.items()},
                      guesses=guesses_from(known))
    steps = []
    for band, deck in sorted(decks.items()):
        try:
            steps += step_run(_read(deck, STEP_VECTORS), corner.vdd, band, segments[band], begins[band], holds[band])
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{deck.name}: {error}") from None
    return steps


def finish(corner, f_table, f_max, power, excursions, drifts=None, settles=None):
    """Print the point's figures (the step figures only where the steps ran)."""
    values = summary(f_table, f_max, power, corner.vdd, excursions, drifts, settles)
    bands = measure.band_figures(f_table)
    print(f"osc: smallest overlap between bands {bands['overlap_min_band']} and {bands['overlap_min_band'] + 1}")
    print(f"osc: figures below are from this run: transistors, oscillator bench, corner {corner.name}, "
          f"{corner.temp:g} C, cwire {corner.cwire}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return values


def plot(png_path, runs, reader=None):
    """Tuning curves, f against vctrl for every band, from one or more runs' CSVs, as a small
    PNG. runs is a list of (csv path, label); each run gets its own line style. reader turns a
    CSV into (volts, table); the default reads this bench's own."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(4.8, 3.6), dpi=90)
    for number, (csv_path, label) in enumerate(runs):
        volts, table = (reader or read_csv)(csv_path)
        style = ("-", "--", ":", "-.")[number % 4]
        for band, row in enumerate(table):
            axes.plot(volts, row / 1e9, style, marker="o", markersize=2, linewidth=1,
                      color=plt.cm.viridis(band / (BANDS - 1)), label=label if band == BANDS // 2 else None)
    axes.axhspan(4.0, 6.0, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V) at the ladder's taps vlo, vmid, vhi")
    axes.set_ylabel("f (GHz)")
    axes.set_title("Ring tuning, bands 0 (bottom) to 15 (top)", fontsize=9)
    axes.grid(alpha=0.3)
    if len(runs) > 1:
        axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    Path(png_path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png_path)
    print(f"wrote {png_path}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["plot"]:
        if len(argv) < 4 or len(argv) % 2:
            print("usage: python3 -m dewfall.osc plot PNG TUNING_CSV LABEL [TUNING_CSV LABEL ...]", file=sys.stderr)
            return 2
        plot(argv[1], list(zip(argv[2::2], argv[3::2])))
        return 0
    try:
        corner = spice.corner_from_environment()
        # lowest priority: a whole sign-off run starts this bench's points beside the long loop
        # runs, which should keep their cores (the Makefile's signoff target); at nice 10 the
        # twelve points' 48 runs still took about a third of the cores from the six loop runs
        os.nice(19)
        run_bench(corner)
    except (spice.SpiceError, measure.MeasureError) as error:
        print(f"osc: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
