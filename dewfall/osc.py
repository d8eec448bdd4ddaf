"""Command bench `osc`: the banded ring oscillator on transistors at one corner.

The bench drives the V-to-I with its bias into the ring, as in the loop, and prints the band
plan's figures (*dewfall-synth: architecture and budgets*, "Benches and sign-off"):
f_lowest = f(0, vlo), f_highest = f(15, vhi) and overlap_min_pct = min over b of
100 [f(b, vhi) - f(b+1, vlo)] / [f(b+1, vmid) - f(b, vmid)], at the comparator ladder's taps
vlo, vmid and vhi (5/14, 7/14 and 9/14 of vdd); the taps are simulated in every run and must
agree with the bench source within 1 mV. It also prints Kv/f at vmid in every band (the parabola
through the three points), the highest frequency (band 15 with vctrl at vdd, design review R7,
at the corner's own wire load), the supply power in the band nearest 5 GHz at vmid, and at the
slow and fast corners every one-band step, up and down, switched at once while the ring runs
(design review R4): the phase excursion beyond an ideal frequency step, and after the carry
(7 to 8 and back) the drift over the next 20 ns and the time after which the ring stays within
0.02 % (design review S5).

Each tap is one transient, a chain: the ring starts in band 0 from the tap's operating point
and steps up one band at a time. Band 0 grounds every plate of the bank, so the start settles in
1.5 ns; after a start in a band whose plates are off the ring drifts for more than 10 ns while
they relax through their keepers (band 15 at vlo, ss 110 C: 0.3 to 0.6 % low from 1.5 to 4 ns).
A one-band step settles to 0.1 % within 0.6 to 2 ns, by the plates it leaves to their keepers,
and each point is measured over CHAIN_CYCLES whole cycles after that. Band 15 at vdd (the probe) runs
first, alone from its operating point as every point did before the chains, and sets the
point's largest step; the vlo chain's windows come from floors of the frequency, fixed and from
the probe, the vmid and vhi chains' from the tap below.

The steps run at vmid beside the vhi chain, as a chain from band 0 to 15 and back to 0, or as two
that meet at one band where the lower bands' own step saves more than the second start costs.
Each band is held 20 cycles of the slower band of its steps (at least 3 ns), the carry's bands 8
(going up) and 7 (going down) for 20 ns.

Set-up of every deck: the transient starts from the DC operating point with the ring's nodes n1
and n2 held at 0 and vdd (.ic), so the bias and the V-to-I's slow filters start settled and the
ring runs from its release. One short run a tap finds its operating point from a guess of vring
(.nodeset, 2/3 of vdd: it passed at every point, tap and end band, where 0.8 and 0.9 of vdd each
failed somewhere), and the chain starts from all of its nodes. `bias` feeds the V-to-I, and its
pump and buffer outputs go into NMOS diodes of 4 fins; `v2i` feeds the ring's supply node; the
ring's tap `out` drives `tspc2` (rst held high) and `outbuf` into 20 fF. vctrl comes from a bench
source through 1 kOhm; each band bit from a transistor inverter on a supply of its own (not
counted in the power), whose input has a 10 ps edge through 10 Ohm.

Trap integration, every step planned so that no run stops: 50 steps a cycle at an upper bound of
the run's highest frequency, and at most EDGE_SHARE of the probe's period. Above a step of about
a third of the tspc2's fastest edges a Newton iteration turns to NaN, from which ngspice does not
recover ("timestep too small"): at ff, -20 C, 11 of 16 three-nanosecond runs stopped at 4 ps, 4
at 3.5 ps and none at 3 ps, with the tspc2 replaced by 1 fF none at 5 ps, and at ss none at 4 ps.
A run that stops, or a point with too few cycles or steps a cycle, fails the bench.

Run by the sign-off command (`python3 -m dewfall.osc`, cells bias v2i ring ladder tspc2 outbuf):
the decks include $SIGNOFF_HEADER and $SIGNOFF_NETLIST and run in $SIGNOFF_DIR, $DEWFALL_JOBS at
a time (default min(processors, 4)). Exits 1 when any simulation or measurement fails.

`python3 -m dewfall.osc plot PNG TUNING_CSV LABEL [...]` draws the tuning curves from runs' CSVs.
"""

import csv
import dataclasses
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from dewfall import measure, spice

BANDS = 16
TAPS = (("vlo", 5, 14), ("vmid", 7, 14), ("vhi", 9, 14))  # the ladder's taps, fractions of vdd
T_START = 2e-9          # start-up of a run in any band; the steps' first segment begins here
WINDOW = 4e-9           # tune's default window: 8 cycles at 2 GHz
MAX_STEP = 1e-12        # the first step, and the default largest step of a deck
TUNE_MAX_STEP = 2e-12   # tune's default largest step
STEPS_PER_CYCLE = 50
# Largest step of the runs planned before the point's speed is known (the probe and tune): the
# fastest corner stops at 3.5 ps (module text).
LARGEST_STEP = 2.5e-12
COARSE_MAX_STEP = LARGEST_STEP
STEP_GRID = 0.1e-12
EDGE = 10e-12           # rise and fall of a band driver's input
# 10 ohm between each band driver's source and its input: at 2 ps a bare source's current
# stopped 5 of 15 step runs at ss 110 C at a switching edge (vbin3#branch).
DRIVER_RESISTANCE = 10
MIN_CYCLES = 8
SETTLED = 0.005         # largest frequency change between a window's halves
TAP_TOLERANCE = 1e-3    # bench source against the simulated ladder tap, volts
RING_START = (("n1", "0"), ("n2", "{vdd}"))   # ring nodes held for the operating point
# vring guesses that the loop and noise benches try in turn; this bench takes OP_GUESS alone
START_GUESSES = ("{vdd*0.8}", "{vdd*2/3}", "{vdd*0.9}", None)
OP_GUESS = "{vdd*2/3}"
# nodes driven by a source or held by RING_START, left out of a known operating point's guess
DRIVEN = ("vdd", "vdrv", "vctl_src", "bin0", "bin1", "bin2", "bin3", "bin0_src", "bin1_src", "bin2_src",
          "bin3_src", *(f"xring.{node}" for node, _ in RING_START))
TUNE_VECTORS = ("v(out)", "i(vdd)", "v(vring)", "i(vring_i)", "v(vctrl)", "v(vlo)", "v(vmid)", "v(vhi)")
STEP_VECTORS = ("v(out)", "v(band0)", "v(band1)", "v(band2)", "v(band3)")

# chains
CHAIN_START = 1.5e-9    # band 0 from the operating point: within 0.02 % by 2.3 ns at ss 110 C
# Settling after a switch of band, by the highest bit it sets (a set bit opens its bank switches
# and leaves the plates to their keepers, from ground, off their running level). At ss 110 C the
# frequency 1 ns after 7 to 8 still read 0.19 % high.
SETTLE_BY_BIT = (0.6e-9, 1.0e-9, 1.5e-9, 2.0e-9)
CHAIN_CYCLES = 2
# Bounds of f at vmid for bands 0 and 15 over every corner, 1/f linear in the code between them
# (the bank's capacitance; it reads 4 to 7 % low at bands 11 to 13): the floors lie under ss,
# -20 C at doubled wire load (1.73 GHz and 6.2 GHz), the ceilings over ff, -20 C (3.33 GHz and
# 9.8 GHz) with CEILING_MARGIN on top.
FLOORS = (1.7e9, 5.5e9)
CEILINGS = (3.8e9, 10.5e9)
CEILING_MARGIN = 1.1
# f against f(vmid) over vctrl's share of vdd: measured 0.87 to 0.89 at vlo, 1.11 to 1.13 at vhi,
# 1.20 to 1.27 at vdd
SHARES = (4 / 14, 5 / 14, 7 / 14, 9 / 14, 1.0)
FLOOR_RATIOS = (0.72, 0.84, 1.0, 1.06, 1.12)
CEILING_RATIOS = (0.94, 0.96, 1.0, 1.16, 1.38)
# The probe, band 15 at vdd, is the fastest point: f(15, vlo) lies 1.32 to 1.40 times under it,
# and each tap's f at most 1.15 times over the tap below (vmid over vlo, vhi over vmid), over
# the twelve points.
PROBE_OVER_VLO = 1.25
# f(b, vlo) over the probe's f: 0.19 to 0.27 at band 0 and 0.71 to 0.76 at band 15 over the twelve
# points, so the floors below, 1/f linear between them, bound the vlo chain's windows where they
# lie over the fixed floors (at ff, by half)
PROBE_FLOORS = (0.17, 0.65)
TAP_OVER_TAP = 1.2
# The tspc2's edges, which set the step where the runs stop, scale with the corner's speed as
# the ring does: the largest step is EDGE_SHARE of the probe's period, at most LARGEST_STEP_SLOW.
# That gives 2.3 ps at ff -20 C (no stop in 512 ns at 2.5 and 3 ps, 4 in 48 ns at 3.5 ps), 2.8 ps
# at tt -20 C (a run stopped at 3.5 ps, none in 96 ns at 3 ps) and 3.5 to 3.7 ps at ss (none in
# 192 ns at 3.8 ps, nor in the whole run of 9c5b3f3 at 4 ps).
EDGE_SHARE = 0.029
LARGEST_STEP_SLOW = 4e-12

STEP_CORNERS = ("ss", "ff")   # design review R4: the one-band steps at the slow and fast corners
STEP_CYCLES = 20        # a step's span: cycles of its slower band, at least STEP_SPAN
STEP_SPAN = 3e-9
# The carry's bands are held DRIFT_TIME and a little more after its steps; the frequency over the
# last half span before DRIFT_TIME is read against the frequency fitted after the step
# (step_drift_max_pct), and the time after which every SETTLE_CYCLES-cycle window stays within
# SETTLE_SHARE of that late frequency is printed.
DRIFT_BAND = 7
DRIFT_TIME = 20e-9
SETTLE_SHARE = 2e-4
SETTLE_CYCLES = 10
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


def deck_text(corner, title, vctrl_expr, codes, times, t_stop, data_file, vectors, guess=OP_GUESS,
              max_step=MAX_STEP, driver_resistance=None):
    """A plain ngspice deck of the oscillator bench (see the module's text). guess is the first
    guess of vring for the operating point (.nodeset), None, or every node's {node: volts}. Where
    driver_resistance is given, each band driver's source feeds its input through that many ohms
    (every run that switches a band)."""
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
        lines.append("* each driver's source through a resistor: at 2 ps a bare source's current stopped a step run")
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


def tap_share(tap):
    """vctrl's share of vdd at a tap: "vlo", "vmid", "vhi", "vdd" or "K/14"."""
    if tap == "vdd":
        return 1.0
    if "/" in tap:
        numerator, denominator = (int(part) for part in tap.split("/"))
        return numerator / denominator
    _, numerator, denominator = next(entry for entry in TAPS if entry[0] == tap)
    return numerator / denominator


def tap_vctrl(tap):
    """The bench source's expression for vctrl at a tap."""
    if tap == "vdd":
        return "{vdd}"
    if "/" in tap:
        return tap_expr(*(int(part) for part in tap.split("/")))
    _, numerator, denominator = next(entry for entry in TAPS if entry[0] == tap)
    return tap_expr(numerator, denominator)


def tuning_deck(corner, band, tap, t_stop, guess=OP_GUESS, max_step=TUNE_MAX_STEP):
    """One tuning point: band fixed, vctrl at a ladder tap ("vlo", "vmid", "vhi"), at "vdd", or
    at a share of vdd written "K/14" (the loop bench's fit of one band's tuning)."""
    name = f"tune_b{band:02d}_{tap.replace('/', 'of')}"
    text = deck_text(corner, f"band {band}, vctrl at {tap}", tap_vctrl(tap), [band], [], t_stop, f"{name}.dat",
                     TUNE_VECTORS, guess, max_step)
    return spice.Deck(text, corner.folder, name, (f"{name}.dat",))


# ---------------------------------------------------------------- planned steps and windows

def band_law(first, last, bands=BANDS):
    """Each band's frequency from the end bands', with 1/f linear in the code (the bank's
    capacitance)."""
    return 1 / np.interp(np.arange(bands), [0, bands - 1], [1 / first, 1 / last])


def frequency_floor(band, tap):
    """A frequency under that of the band at the tap at every corner."""
    return float(band_law(*FLOORS)[band] * np.interp(tap_share(tap), SHARES, FLOOR_RATIOS))


def frequency_ceiling(band, tap):
    """A frequency over that of the band at the tap at every corner."""
    return float(band_law(*CEILINGS)[band] * np.interp(tap_share(tap), SHARES, CEILING_RATIOS) * CEILING_MARGIN)


def on_grid(step):
    return float(np.floor(round(step / STEP_GRID, 6)) * STEP_GRID)


def step_for(f, largest=LARGEST_STEP):
    """The largest step that gives STEPS_PER_CYCLE steps a cycle at f, on STEP_GRID, and at most
    largest."""
    return min(largest, on_grid(1 / (f * STEPS_PER_CYCLE)))


def largest_step(f_probe):
    """The largest step at a point whose band 15 at vdd runs at f_probe (EDGE_SHARE)."""
    return min(LARGEST_STEP_SLOW, on_grid(EDGE_SHARE / f_probe))


def check_steps(name, f, max_step):
    """A point must have had STEPS_PER_CYCLE steps a cycle; its step was planned from a bound of f."""
    if f * max_step * STEPS_PER_CYCLE > 1 + 1e-9:
        raise measure.MeasureError(f"{name}: {f / 1e9:.3f} GHz had fewer than {STEPS_PER_CYCLE} steps a cycle at "
                                   f"{max_step * 1e12:g} ps (the step's bound of f was too low)")


# ---------------------------------------------------------------- chains

@dataclasses.dataclass(frozen=True)
class Segment:
    """One point of a chain: band and tap from start to end, measured from start + settle."""

    band: int
    tap: str
    start: float
    settle: float
    end: float

    @property
    def point(self):
        return self.band, self.tap


def switch_settle(before, after):
    """Settling after a switch from band before to after at one tap: SETTLE_BY_BIT of the highest
    bit it sets, SETTLE_BY_BIT[0] where it sets none."""
    off = after & ~before
    return SETTLE_BY_BIT[off.bit_length() - 1] if off else SETTLE_BY_BIT[0]


def chain_plan(points, windows, start=CHAIN_START):
    """The segments of a chain through points [(band, tap)] at one tap, each held for its settling
    (start for the first, else switch_settle) and then windows[point], every instant on a whole
    ps."""
    segments, t = [], 0.0
    for number, point in enumerate(points):
        wait = start if number == 0 else switch_settle(points[number - 1][0], point[0])
        end = float(whole_ps(t + wait + windows[point]))
        segments.append(Segment(*point, t, wait, end))
        t = end
    return segments


def vctrl_source(segments, edge=EDGE):
    """The bench source's text for vctrl over a chain: a step of one edge at each change of tap."""
    taps = [segment.tap for segment in segments]
    if len(set(taps)) == 1:
        return tap_vctrl(taps[0])
    points = [f"0 {tap_vctrl(taps[0])}"]
    for before, after in zip(segments, segments[1:]):
        if before.tap != after.tap:
            t = before.end
            points += [f"{t:.6g} {tap_vctrl(before.tap)}", f"{t + edge:.6g} {tap_vctrl(after.tap)}"]
    return "pwl(" + " ".join(points) + ")"


def chain_deck(corner, name, segments, guess, max_step):
    """The transient of a chain: every segment's band and tap in turn."""
    codes, times = [segments[0].band], []
    for before, after in zip(segments, segments[1:]):
        if before.band != after.band:
            codes.append(after.band)
            times.append(before.end)
    first, last = segments[0], segments[-1]
    title = f"chain of bands {first.band} to {last.band}, vctrl at {', '.join(dict.fromkeys(s.tap for s in segments))}"
    text = deck_text(corner, title, vctrl_source(segments), codes, times, last.end, f"{name}.dat", TUNE_VECTORS,
                     guess, max_step, DRIVER_RESISTANCE)
    return spice.Deck(text, corner.folder, name, (f"{name}.dat",))


def segment_point(data, vdd, t_from, t_to, min_cycles):
    """Frequency (Hz), power (W) and the nodes' voltages of one window [t_from, t_to] of a run:
    f over the whole cycles in it, power and the ring's mean supply vring and current iring over
    the same cycles, and vctrl and the ladder's taps at the last edge. Raises MeasureError with
    fewer than min_cycles whole cycles or where the window's halves differ by more than SETTLED."""
    t, out = data["time"], data["v(out)"]
    edges = measure.crossings(t, out, vdd / 2, "rise")
    if len(edges[edges >= t_from]) < 3:
        raise measure.MeasureError(f"the ring gave {len(edges[edges >= t_from])} edges after "
                                   f"{t_from * 1e9:.3f} ns: it does not run")
    edges = edges[(edges >= t_from) & (edges <= t_to)]
    if len(edges) - 1 < min_cycles:
        raise measure.MeasureError(f"{len(edges) - 1} whole cycles from {t_from * 1e9:.3f} to {t_to * 1e9:.3f} ns, "
                                   f"need {min_cycles}")
    f = (len(edges) - 1) / (edges[-1] - edges[0])
    half = len(edges) // 2
    f_early = half / (edges[half] - edges[0])
    f_late = (len(edges) - 1 - half) / (edges[-1] - edges[half])
    if abs(f_late - f_early) > SETTLED * f:
        raise measure.MeasureError(f"not settled: {f_early / 1e9:.4f} GHz then {f_late / 1e9:.4f} GHz")
    power = measure.average_power(t, -data["i(vdd)"], vdd, edges[0], edges[-1])
    ends = {name: float(np.interp(edges[-1], t, data[f"v({name})"])) for name in ("vctrl", "vlo", "vmid", "vhi")}
    ends["vring"] = measure.time_average(t, data["v(vring)"], edges[0], edges[-1])
    ends["iring"] = measure.time_average(t, data["i(vring_i)"], edges[0], edges[-1])
    return f, power, ends


def tuning_point(data, vdd, t_from):
    """segment_point from t_from to the end of a run, over MIN_CYCLES or more cycles."""
    return segment_point(data, vdd, t_from, data["time"][-1], MIN_CYCLES)


def chain_results(deck, segments, vdd, max_step):
    """{(band, tap): (f, power, ends, window start)} of a chain's run."""
    data = _read(deck, TUNE_VECTORS)
    results = {}
    for segment in segments:
        try:
            found = segment_point(data, vdd, segment.start + segment.settle, segment.end, CHAIN_CYCLES)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{deck.name}, band {segment.band} at {segment.tap}: {error}") from None
        check_steps(f"{deck.name}, band {segment.band} at {segment.tap}", found[0], max_step)
        results[segment.point] = (*found, segment.start + segment.settle)
    return results


def check_taps(ends, vdd, tap):
    """The bench's vctrl source stands for the ladder's tap: both must agree within 1 mV."""
    for name, numerator, denominator in TAPS:
        if abs(ends[name] - vdd * numerator / denominator) > TAP_TOLERANCE:
            raise measure.MeasureError(f"ladder tap {name} is {ends[name]:.4f} V, not {numerator}/{denominator} of vdd")
    if tap != "vdd" and "/" not in tap:
        if abs(ends["vctrl"] - ends[tap]) > TAP_TOLERANCE:
            raise measure.MeasureError(f"vctrl is {ends['vctrl']:.4f} V, the ladder's {tap} {ends[tap]:.4f} V")


def probe_deck(corner, largest):
    """Band 15 with vctrl at vdd from its operating point: the highest frequency, measured over
    MIN_CYCLES or more from T_START as every point was before the chains, and the point's speed."""
    t_stop = float(whole_ps(T_START + (MIN_CYCLES + 1) / frequency_floor(BANDS - 1, "vdd")))
    step = step_for(frequency_ceiling(BANDS - 1, "vdd"), largest)
    return tuning_deck(corner, BANDS - 1, "vdd", t_stop, OP_GUESS, step), step


def chain_window(f):
    """A chain point's window: CHAIN_CYCLES + 1 periods at f, a lower bound of its frequency."""
    return float(whole_ps((CHAIN_CYCLES + 1) / f))


def probe_frequency(deck, vdd, step):
    """The probe's frequency, over MIN_CYCLES or more whole cycles from T_START."""
    data = _read(deck, TUNE_VECTORS)
    try:
        f, _, ends = tuning_point(data, vdd, T_START)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{deck.name}: {error}") from None
    check_steps(deck.name, f, step)
    check_taps(ends, vdd, "vdd")
    return f


def chain_for(corner, tap, known, below, bound, largest):
    """The chain of every band at tap: (deck, segments, step). Its windows hold CHAIN_CYCLES + 1
    periods at below[band], the frequencies of the tap below, or at the floors where below is
    None; its step gives STEPS_PER_CYCLE at bound, the highest frequency it can reach."""
    points = [(band, tap) for band in range(BANDS)]
    windows = {point: chain_window(frequency_floor(*point) if below is None else below[point[0]]) for point in points}
    step = step_for(bound, largest)
    segments = chain_plan(points, windows)
    return chain_deck(corner, f"chain_{tap}", segments, known_guess(known, 0, tap, corner.vdd), step), segments, step


# ---------------------------------------------------------------- one-band steps

@dataclasses.dataclass(frozen=True)
class Switch:
    """One step of the step chain: codes (from, to) switched at t, measured over span after it;
    held is True where the band is then held for drift_hold()."""

    codes: tuple
    t: float
    span: float
    held: bool


def drift_hold():
    """How long the carry's bands are held after its steps."""
    return float(whole_ps(DRIFT_TIME + 0.2e-9))


def step_span(f_mid, lower):
    """The span of the step between bands lower and lower + 1: STEP_CYCLES cycles of the slower
    band, at least STEP_SPAN."""
    return float(whole_ps(max(STEP_SPAN, STEP_CYCLES / f_mid[lower])))


def step_plan(f_mid, low=0, high=BANDS - 1, delay=0.0):
    """A step chain at vmid: bands low to high and back to low, each band held for the longest span
    of its two steps, and the carry's band after each carry step (DRIFT_BAND to DRIFT_BAND + 1
    going up, back going down) for drift_hold(). It starts in band 0 from the operating point: from
    T_START + delay at band 0, or after CHAIN_START it switches to low and holds it for its settling
    and one span. Returns (codes, switch instants, [Switch] of the steps, stop time)."""
    codes = list(range(low, high + 1)) + list(range(high - 1, low - 1, -1))
    carry = {(DRIFT_BAND, DRIFT_BAND + 1), (DRIFT_BAND + 1, DRIFT_BAND)}
    if low:
        t = float(whole_ps(CHAIN_START + delay))
        times = [t]
        t = float(whole_ps(t + switch_settle(0, low) + step_span(f_mid, low)))
        codes = [0] + codes
    else:
        t = float(whole_ps(T_START + delay + step_span(f_mid, 0)))
        times = []
    switches = []
    chain = codes[1:] if low else codes
    for number, code in enumerate(chain):
        if number:
            arrived = (chain[number - 1], code)
            t = float(whole_ps(t + (drift_hold() if arrived in carry else step_span(f_mid, max(code - 1, low)))))
        if number + 1 < len(chain):
            after = chain[number + 1]
            times.append(t)
            switches.append(Switch((code, after), t, step_span(f_mid, min(code, after)), (code, after) in carry))
    return codes, times, switches, t


def step_chain_deck(corner, f_mid, guess, max_step, low=0, high=BANDS - 1, delay=0.0):
    """A step chain's transient at vmid (step_plan)."""
    codes, times, _, t_stop = step_plan(f_mid, low, high, delay)
    name = "steps" if (low, high) == (0, BANDS - 1) else f"steps_{low:02d}_{high:02d}"
    text = deck_text(corner, f"one-band steps from band {low} to {high} and back, vctrl at vmid", tap_expr(7, 14), codes,
                     times, t_stop, f"{name}.dat", STEP_VECTORS, guess, max_step, DRIVER_RESISTANCE)
    return spice.Deck(text, corner.folder, name, (f"{name}.dat",))


def step_split(f_mid, largest):
    """Where the steps split into two chains, each with the largest step its own fastest band
    allows: the band that both hold (at least DRIFT_BAND + 1, so that the carry stays in the
    first), or None for one chain, whichever takes fewer steps; and {(low, high): step}."""
    def step(band):
        return step_for(1.05 * f_mid[band], largest)

    def points(low, high):
        return step_plan(f_mid, low, high)[3] / step(high)

    best = (points(0, BANDS - 1), None, {(0, BANDS - 1): step(BANDS - 1)})
    for split in range(DRIFT_BAND + 1, BANDS - 1):
        cost = points(0, split) + points(split, BANDS - 1)
        if cost < best[0]:
            best = (cost, split, {(0, split): step(split), (split, BANDS - 1): step(BANDS - 1)})
    return best[1], best[2]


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


def step_results(data, vdd, switches):
    """Every step of a step chain: a list of (from, to, excursion rad, f before, f after, bit
    skew, drift %, settling time s). Each step's frequencies are fitted over the half span before
    its switch and the second half span after it, and the excursion reads the edges up to one span
    after it. Where the band is then held, the drift is 100 (f late / f after - 1) with f late over
    the half span before DRIFT_TIME, and the settling time is settling_time's against f late (None
    where the ring never settles); else both are None."""
    edges = measure.crossings(data["time"], data["v(out)"], vdd / 2, "rise")
    found = []
    for switch in switches:
        fit = switch.span / 2
        t_step, skew = bit_switch_times(data, vdd, switch.t, switch.codes)
        t_end = switch.t + switch.span
        excursion, f1, f2 = measure.step_excursion(edges, t_step, switch.t - fit, t_end - fit, t_end, MIN_CYCLES)
        drift = settle = None
        if switch.held:
            t_late = switch.t + DRIFT_TIME
            f_late = window_frequency(edges, t_late - fit, t_late)
            drift = 100 * (f_late / f2 - 1)
            settle = settling_time(edges, t_step, t_late, f_late)
        found.append((*switch.codes, excursion, f1, f2, skew, drift, settle))
    return found


def steps_for(corner, f_mid, known, largest, delay=0.0):
    """The step chains at this point (step_split): [(deck, switches, step)]. Each chain's step
    gives STEPS_PER_CYCLE at its fastest band's measured frequency and a margin."""
    guess = known_guess(known, 0, "vmid", corner.vdd)
    _, chains = step_split(f_mid, largest)
    return [(step_chain_deck(corner, f_mid, guess, step, low, high, delay), step_plan(f_mid, low, high, delay)[2], step)
            for (low, high), step in chains.items()]


def step_chain_results(deck, vdd, switches):
    """step_results of a step chain's run, its errors named by the run."""
    try:
        return step_results(_read(deck, STEP_VECTORS), vdd, switches)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{deck.name}: {error}") from None


# ---------------------------------------------------------------- figures

def kv_over_f_table(f_table, vdd):
    """Kv/f (1/V) at vmid for every band, from the three tuning points."""
    volts = [vdd * numerator / denominator for _, numerator, denominator in TAPS]
    return np.array([measure.kv_over_f(volts, row, volts[1]) for row in np.asarray(f_table, float)])


def summary(f_table, f_max, power_w, vdd, excursions, drifts=None, settles=None):
    """{figure name: value} as printed, from the measured table and runs; excursions None where
    the steps did not run (no step figure then), f_max None where band 15 at vdd did not run.
    drifts (%) and settles (s, None for a ring that never settled) are the carry's, where it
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
    signoff/). Where they ran at both temperatures (signoff sim osc before 2fa1f58) the larger
    excursion was the one at the corner's own temperature (ss: 0.93 against 0.92 rad; ff: 1.18
    against 0.81 rad)."""
    if corner.name not in STEP_CORNERS:
        return False
    _, own_temp = own_point(corner, limits)
    return own_wire_load(corner, limits) and abs(corner.temp - own_temp) < 0.5


# ---------------------------------------------------------------- runs

def _read(deck, vectors):
    path = Path(deck.folder) / deck.outputs[0]
    data = measure.read_wrdata(path, vectors)
    if not os.environ.get("DEWFALL_KEEP_DATA"):
        path.unlink()
    return data


def tune(corner, points, windows=None, steps=None):
    """f, power, end voltages and measurement start of each (band, tap) point, one run a point
    started from the operating point that OP_GUESS finds and measured from T_START (the other
    benches' tuning). windows and steps give a point's window and largest step where the caller
    asks for them (else WINDOW and TUNE_MAX_STEP); the window is widened to MIN_CYCLES + 1 periods
    at the point's floor, and the step narrowed to LARGEST_STEP and to STEPS_PER_CYCLE at its
    ceiling, so that the first run measures. A point that still cannot be measured fails."""
    windows, steps = windows or {}, steps or {}
    plan = {}
    for point in points:
        window = max(windows.get(point, WINDOW), (MIN_CYCLES + 1) / frequency_floor(*point))
        step = min(steps.get(point, TUNE_MAX_STEP), step_for(frequency_ceiling(*point)))
        plan[point] = (float(whole_ps(T_START + window)), step)
    decks = {point: tuning_deck(corner, *point, t_stop, OP_GUESS, step) for point, (t_stop, step) in plan.items()}
    spice.run_many(decks.values())
    results = {}
    for point, deck in decks.items():
        try:
            found = tuning_point(_read(deck, TUNE_VECTORS), corner.vdd, T_START)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{deck.name}: {error}") from None
        check_steps(deck.name, found[0], plan[point][1])
        results[point] = (*found, T_START)
    return results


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
    ring's switch gates set from the band's code. OP_GUESS where known has no such tap."""
    nodes = (known or {}).get(tap)
    if not nodes:
        return OP_GUESS
    guess = {node: volts for node, volts in nodes.items() if node not in DRIVEN}
    for bit in range(4):
        level = vdd * ((band >> bit) & 1)
        for node, volts in ((f"band{bit}", level), (f"xring.g{bit}", vdd - level)):
            if node in guess:
                guess[node] = volts
    return guess


def operating_point_deck(corner, tap):
    """Two picoseconds of band 0, where every chain starts, with vctrl at tap: its log lists the
    operating point."""
    name = f"op_{tap}"
    deck = tuning_deck(corner, 0, tap, 2 * MAX_STEP, OP_GUESS, MAX_STEP)
    return spice.Deck(deck.text.replace(f"{deck.name}.dat", f"{name}.dat"), deck.folder, name, (f"{name}.dat",))


def operating_points(corner, taps, beside=()):
    """{tap: operating point} from one short run a tap, run beside the decks beside."""
    decks = {tap: operating_point_deck(corner, tap) for tap in taps}
    spice.run_many([*decks.values(), *beside])
    found = {}
    for tap, deck in decks.items():
        (Path(deck.folder) / deck.outputs[0]).unlink(missing_ok=True)
        found[tap] = log_operating_point(deck)
    return found


def log_operating_point(deck):
    """The operating point listed in a finished run's log; a log that lists none raises."""
    nodes = operating_point((Path(deck.folder) / f"{deck.name}.log").read_text(errors="replace"))
    if not nodes:
        raise spice.SpiceError(f"{deck.name}: its log lists no operating point")
    return nodes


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
    # At a doubled wire load, whose rows read the tuning table alone, band 15 at vdd runs as the
    # probe but is not printed.
    highest, stepped = own_wire_load(corner), runs_steps(corner)

    # each tap's operating point, and the probe
    taps = [tap for tap, _, _ in TAPS]
    probe, probe_step = probe_deck(corner, LARGEST_STEP)
    known = operating_points(corner, taps, [probe])
    f_probe = probe_frequency(probe, corner.vdd, probe_step)
    largest = largest_step(f_probe)
    print(f"osc: band 15 with vctrl at vdd from its operating point, {probe_step * 1e12:.1f} ps: {f_probe / 1e9:.3f} GHz; "
          f"largest step {largest * 1e12:.1f} ps ({EDGE_SHARE:g} of its period)")

    # the chains: vlo, then vmid, then vhi beside the steps
    results, chain_steps = {}, {}
    bound = f_probe / PROBE_OVER_VLO
    below = [max(frequency_floor(band, "vlo"), f) for band, f in enumerate(f_probe * band_law(*PROBE_FLOORS))]
    steps = None
    for tap in taps:
        deck, segments, chain_steps[tap] = chain_for(corner, tap, known, below, bound, largest)
        # the steps need vmid's frequencies, and run beside the vhi chain
        step_chains = steps_for(corner, below, known, largest) if tap == "vhi" and stepped else []
        spice.run_many([deck, *(chain[0] for chain in step_chains)])
        results.update(chain_results(deck, segments, corner.vdd, chain_steps[tap]))
        if step_chains:
            steps = [step for run, switches, _ in step_chains for step in step_chain_results(run, corner.vdd, switches)]
            step_max = ", ".join(f"{run.name} {step * 1e12:.1f} ps" for run, _, step in step_chains)
        below = [results[(band, tap)][0] for band in range(BANDS)]
        bound = TAP_OVER_TAP * max(below)
    print(f"osc: one chain a tap from band 0 up, each point over {CHAIN_CYCLES} or more whole cycles from "
          f"{min(SETTLE_BY_BIT) * 1e9:g} to {max(SETTLE_BY_BIT) * 1e9:g} ns after its switch; largest steps "
          + ", ".join(f"{tap} {step * 1e12:.1f} ps" for tap, step in chain_steps.items()))
    for (band, tap), (_, _, ends, _) in results.items():
        check_taps(ends, corner.vdd, tap)
    f_table = np.array([[results[(band, tap)][0] for tap, _, _ in TAPS] for band in range(BANDS)])
    powers = [results[(band, "vmid")][1] for band in range(BANDS)]
    f_max = f_probe if highest else None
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
    print(f"osc: one-band steps at vmid, each chain from its lowest band to its highest and back, bits switched at "
          f"once, largest steps {step_max} (rad beyond an ideal step; GHz; ps)")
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
