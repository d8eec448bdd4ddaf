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
  plan*, R7);
- every one-band step, up and down, switched at once while the ring runs (same review, R4):
  the largest phase excursion of the ring beyond that of an ideal frequency step; run where R4
  asks for it, at the slow and fast corners, at the corner's own wire load (the stretch runs at
  doubled wire load serve the range rows alone; at typical the ring deck, benches/ring.sp,
  switches the 7 to 8 carry with every bit at once). The steps take more than half of a point's
  simulation time;
- the supply power of the bench's IP blocks in the band nearest 5 GHz at vmid.

Set-up of every deck: the transient starts from the DC operating point, with the ring's nodes n1
and n2 held at 0 and vdd for it (.ic), so the bias and the V-to-I's slow filters start settled (a
power-up ramp would need microseconds of them) and the ring runs from its release at once. Without
the hold, the operating point of the ring at its balanced, high-gain state failed to converge at
tt, -20 C in every band at vmid. A first guess of vring (.nodeset) helps the operating point of
the V-to-I; where one guess fails, the run is repeated with the next (START_GUESSES). A ring that
does not run fails the bench. `bias` feeds the V-to-I, and its pump and buffer outputs go into NMOS
diodes of 4 fins (the input branches of their consumers); `v2i` feeds the ring's supply node;
the ring's tap `out` drives its next stages, `tspc2` (rst held high) and `outbuf` into 20 fF.
vctrl comes from a bench source through 1 kOhm; each band bit from a transistor inverter on a
supply of its own (the logic's output driver; not counted in the power), whose input has a 10 ps
edge. Trap integration: tuning runs and band steps at a largest step of 2 ps, finer where that
gives fewer than 50 steps a cycle (above 10 GHz; a step run by its faster band's frequency at
vmid), and a step run that stops with "timestep too small" at the band drivers' edges (3 of 15
at ss, 110 C) runs again at 1 ps. At ss, 110 C, the step from band 7 to 8 and back gave 0.2419
and 0.9014 rad at 1 ps and 0.2431 and 0.9178 rad at 2 ps, at a third of the run time;
each frequency is measured over 8 or more whole cycles after a 2 ns start-up, and must agree
within 0.5 % between the two halves of its window (settled). The first window is 4 ns at vmid,
and at the other taps, which run after vmid, 11 cycles at the band's vmid frequency (at tt 14 %
less simulated time than 4 ns everywhere). A point that has not settled runs again with its
window 2 ns later, one with too few cycles with a longer window.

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
MIN_CYCLES = 8
SETTLED = 0.005         # largest frequency change between the window's halves
TAP_TOLERANCE = 1e-3    # bench source against the simulated ladder tap, volts
RING_START = (("n1", "0"), ("n2", "{vdd}"))   # ring nodes held for the operating point
# First guesses of the ring's supply for the operating point, tried in turn where it does not
# converge (seen at tt, -20 C: each guess failed at one or two points that another passed).
START_GUESSES = ("{vdd*0.8}", "{vdd*2/3}", "{vdd*0.9}", None)
TUNE_VECTORS = ("v(out)", "i(vdd)", "v(vring)", "i(vring_i)", "v(vctrl)", "v(vlo)", "v(vmid)", "v(vhi)")
STEP_VECTORS = ("v(out)", "v(band0)", "v(band1)", "v(band2)", "v(band3)")
STEP_CORNERS = ("ss", "ff")   # design review R4: the one-band steps at the slow and fast corners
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


def deck_text(corner, title, vctrl_expr, codes, times, t_stop, data_file, vectors, guess=START_GUESSES[0],
              max_step=MAX_STEP):
    """A plain ngspice deck of the oscillator bench (see the module's text). guess is the first
    guess of vring for the operating point (.nodeset), or None."""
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
        "Xv2i vctrl iout_v2i vring vdd 0 v2i",
        "* the ring's own supply current, through a 0 V source (the loop bench's stand-in load)",
        "Vring_i vring vring_r 0",
        "Xring vring_r band0 band1 band2 band3 out vdd 0 ring",
        "Xladder vlo vmid vhi vdd 0 ladder",
        "* start: the operating point holds two ring nodes (as in the ring's schematic) at a logic",
        "* state, so the bias and the V-to-I start settled and the ring runs from its release",
        ".ic " + " ".join(f"v(xring.{node})={value}" for node, value in RING_START),
        *([f".nodeset v(vring)={guess}"] if guess else []),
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
    for bit, source in enumerate(drivers):
        lines += [
            f"Vbin{bit} bin{bit} 0 {source}",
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


def step_times(segment, start=T_START):
    """Switching instants of a step run: b for one segment after start-up, b+1, then b."""
    return [start + segment, start + 2 * segment], start + 3 * segment


def step_deck(corner, band, segment, start=T_START, guess=START_GUESSES[0], max_step=TUNE_MAX_STEP):
    """Band b to b+1 and back to b, each held for `segment` seconds after `start`, vctrl at vmid."""
    name = f"step_b{band:02d}"
    times, t_stop = step_times(segment, start)
    text = deck_text(corner, f"band {band} to {band + 1} and back, vctrl at vmid", tap_expr(7, 14),
                     [band, band + 1, band], times, t_stop, f"{name}.dat", STEP_VECTORS, guess, max_step)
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


def step_run(data, vdd, band, segment, start=T_START):
    """The two steps of one run (b to b+1, b+1 to b): a list of (from, to, excursion rad,
    f before, f after, bit skew)."""
    (t1, t2), t_stop = step_times(segment, start)
    edges = measure.crossings(data["time"], data["v(out)"], vdd / 2, "rise")
    fit = segment / 2
    found = []
    for codes, t_nominal, t_end in (((band, band + 1), t1, t2), ((band + 1, band), t2, t_stop)):
        t_step, skew = bit_switch_times(data, vdd, t_nominal, codes)
        excursion, f1, f2 = measure.step_excursion(edges, t_step, t_nominal - fit, t_end - fit, t_end, MIN_CYCLES)
        found.append((*codes, excursion, f1, f2, skew))
    return found


# ---------------------------------------------------------------- figures

def kv_over_f_table(f_table, vdd):
    """Kv/f (1/V) at vmid for every band, from the three tuning points."""
    volts = [vdd * numerator / denominator for _, numerator, denominator in TAPS]
    return np.array([measure.kv_over_f(volts, row, volts[1]) for row in np.asarray(f_table, float)])


def summary(f_table, f_max, power_w, vdd, excursions):
    """{figure name: value} as printed, from the measured table and runs; excursions None where
    the steps did not run (no step figure then)."""
    bands = measure.band_figures(f_table)
    kvf = kv_over_f_table(f_table, vdd)
    values = {
        "f_lowest_ghz": bands["f_lowest"] / 1e9,
        "f_highest_ghz": bands["f_highest"] / 1e9,
        "overlap_min_pct": bands["overlap_min_pct"],
        "f_max_ghz": f_max / 1e9,
        "kv_over_f_min": float(np.min(kvf)),
        "kv_over_f_max": float(np.max(kvf)),
        "power_mw": power_w * 1e3,
    }
    if excursions is not None:
        values["step_excursion_max_rad"] = float(np.max(excursions))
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


def runs_steps(corner, limits=LIMITS):
    """Whether this point runs the one-band steps: a corner of STEP_CORNERS at its own wire load
    and its own temperature, as the specification's corner table gives them (the locked copy in
    signoff/). The steps take more than half of a point's time; where they ran at both
    temperatures (signoff sim osc before 2fa1f58) the larger excursion was the one at the
    corner's own temperature (ss: 0.93 against 0.92 rad; ff: 1.18 against 0.81 rad)."""
    if corner.name not in STEP_CORNERS:
        return False
    try:
        with open(limits, "rb") as handle:
            table = tomllib.load(handle)
        entry = next(entry for entry in table["corner"] if entry["name"] == corner.name)
        own_wire, own_temp = entry["params"]["cwire"], float(entry["temp"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, StopIteration) as error:
        raise spice.SpiceError(f"{limits}: no wire load or temperature for corner {corner.name} ({error!r})") from None
    if corner.cwire is None:
        raise spice.SpiceError(f"corner {corner.name} has no cwire")
    return abs(corner.cwire - own_wire) <= 1e-3 * own_wire and abs(corner.temp - own_temp) < 0.5


# ---------------------------------------------------------------- the bench

def _read(deck, vectors):
    path = Path(deck.folder) / deck.outputs[0]
    data = measure.read_wrdata(path, vectors)
    if not os.environ.get("DEWFALL_KEEP_DATA"):
        path.unlink()
    return data


def run_decks(make, finer=None):
    """Run the decks make(guess) = {key: Deck} for the first guess of START_GUESSES, and again
    with the next guess those whose operating point did not converge. Where finer(guess) gives the
    same decks at a smaller largest step, a run that stopped with "timestep too small" runs again
    that way. Returns {key: Deck} of the runs that passed; any other failure, or one that no guess
    or finer step mends, raises SpiceError."""
    done, todo, refine = {}, None, {}
    for guess in START_GUESSES:
        decks = {key: deck for key, deck in make(guess).items() if todo is None or key in todo}
        results = spice.run_many(decks.values(), keep_going=True)
        todo = set()
        for (key, deck), result in zip(decks.items(), results):
            if not isinstance(result, spice.SpiceError):
                done[key] = deck
            elif result.op_failed and guess is not START_GUESSES[-1]:
                todo.add(key)
            elif finer is not None and "timestep too small" in str(result).lower():
                refine[key] = guess
            else:
                raise result
        if not todo:
            break
        print(f"osc: operating point not found with vring guessed at {guess}: "
              f"{', '.join(sorted(decks[key].name for key in todo))}; trying the next guess")
    if refine:
        again = {key: finer(guess)[key] for key, guess in refine.items()}
        print(f"osc: {', '.join(sorted(deck.name for deck in again.values()))} stopped with \"timestep too small\"; "
              f"running again at a smaller largest step")
        for (key, deck), result in zip(again.items(), spice.run_many(again.values(), keep_going=True)):
            if isinstance(result, spice.SpiceError):
                raise result
            done[key] = deck
    return done


def tune(corner, points, windows=None, steps=None):
    """f, power, end voltages and measurement start of each (band, tap) point. The first window
    of a point is windows[point] where given, else WINDOW, and its first largest step
    steps[point] where given, else TUNE_MAX_STEP. A point with too few cycles in its
    window runs again with a window of 12 cycles at the frequency it showed; one that has not
    settled runs again with its window 2 ns later (the lowest bands start slowest); one whose
    frequency gave fewer than STEPS_PER_CYCLE steps a cycle runs again with a finer step."""
    results = {}
    windows, steps = windows or {}, steps or {}
    todo = {point: (T_START, whole_ps(T_START + windows.get(point, WINDOW)), steps.get(point, TUNE_MAX_STEP))
            for point in points}
    for attempt in range(4):
        decks = run_decks(lambda guess: {point: tuning_deck(corner, *point, t_stop, guess, step)
                                         for point, (_, t_stop, step) in todo.items()},
                          finer=lambda guess: {point: tuning_deck(corner, *point, t_stop, guess, finer_step(step))
                                               for point, (_, t_stop, step) in todo.items()})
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


def finer_step(step):
    """The step of a run again after "timestep too small": TUNE_MAX_STEP after a coarser one,
    else MAX_STEP. (tt, -20 C: band 7 at vhi stopped at 1.7 ns at 3.5 ps, in the bias's start.)"""
    return TUNE_MAX_STEP if step > TUNE_MAX_STEP else MAX_STEP


def first_step(f_mid, tap):
    """The first largest step of a tuning point from its band's frequency at vmid (measured, or the
    prior at vmid itself): STEPS_PER_CYCLE steps a cycle at the point's highest frequency, within
    TUNE_MAX_STEP and COARSE_MAX_STEP. A point that shows fewer steps a cycle runs again finer
    (tune)."""
    return float(max(TUNE_MAX_STEP, fine_enough(f_mid * FASTER[tap], COARSE_MAX_STEP) or COARSE_MAX_STEP))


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
    # The end bands at vmid first, at the fixed first window and step; the other bands at vmid
    # from the ends' frequencies (1/f linear in the code); then vlo, vhi and vdd from each band's
    # vmid frequency. Each first window holds WINDOW_CYCLES cycles at that frequency, which covers
    # vlo's lower frequency (about 12 % below vmid at every corner).
    ends = [(0, "vmid"), (BANDS - 1, "vmid")]
    results = tune(corner, ends)
    prior = band_prior(results[ends[0]][0], results[ends[1]][0])
    middle = [(band, "vmid") for band in range(1, BANDS - 1)]
    results.update(tune(corner, middle, {(band, tap): min(WINDOW, first_window(prior[band])) for band, tap in middle},
                        {(band, tap): first_step(prior[band], tap) for band, tap in middle}))
    # the one-band steps need only the vmid runs, so they run beside the other taps
    f_mid = [results[(band, "vmid")][0] for band in range(BANDS)]
    starts = [results[(band, "vmid")][3] for band in range(BANDS)]
    others = [(band, tap) for band in range(BANDS) for tap, _, _ in TAPS if tap != "vmid"] + [(BANDS - 1, "vdd")]
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        steps_job = pool.submit(band_steps, corner, f_mid, starts) if runs_steps(corner) else None
        results.update(tune(corner, others, {(band, tap): first_window(f_mid[band]) for band, tap in others},
                            {(band, tap): first_step(f_mid[band], tap) for band, tap in others}))
        steps = steps_job.result() if steps_job else None
    for (band, tap), (_, _, ends, _) in results.items():
        check_taps(ends, corner.vdd, tap)
    f_table = np.array([[results[(band, tap)][0] for tap, _, _ in TAPS] for band in range(BANDS)])
    powers = [results[(band, "vmid")][1] for band in range(BANDS)]
    f_max = results[(BANDS - 1, "vdd")][0]
    nearest = int(np.argmin(np.abs(f_table[:, 1] - 5e9)))
    power = powers[nearest]

    print("osc: tuning table (GHz; mean vring in V at vmid)")
    print("osc:   band    vlo     vmid    vhi    vring")
    for band in range(BANDS):
        print(f"osc:   {band:4d} " + " ".join(f"{f / 1e9:7.3f}" for f in f_table[band])
              + f" {results[(band, 'vmid')][2]['vring']:7.4f}")
    print(f"osc: band 15 with vctrl at vdd: {f_max / 1e9:.3f} GHz")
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
    for start, stop, excursion, f1, f2, skew in steps:
        print(f"osc:   {start:4d} {stop:3d}  {excursion:9.4f}  {f1 / 1e9:8.4f} {f2 / 1e9:8.4f}  {skew * 1e12:8.2f}")

    worst = max(steps, key=lambda step: step[2])
    print(f"osc: largest step excursion from band {worst[0]} to {worst[1]}")
    return finish(corner, f_table, f_max, power, [step[2] for step in steps])


def band_steps(corner, f_mid, starts):
    """Every one-band step up and back at vmid: [(from, to, excursion, f before, f after, bit
    skew)]. Each segment holds 20 cycles of the slower band (at least 3 ns), so each side of a
    step has 10 or more whole cycles to fit its frequency, and each run starts its first segment
    as late as the tuning runs of its two bands had to."""
    segments = {band: whole_ps(max(3e-9, 20 / f_mid[band])) for band in range(BANDS - 1)}
    begins = {band: max(starts[band], starts[band + 1]) for band in segments}
    steps_max = {band: fine_enough(f_mid[band + 1], TUNE_MAX_STEP) or TUNE_MAX_STEP for band in segments}
    decks = run_decks(lambda guess: {band: step_deck(corner, band, segment, begins[band], guess, steps_max[band])
                                     for band, segment in segments.items()},
                      finer=lambda guess: {band: step_deck(corner, band, segment, begins[band], guess, MAX_STEP)
                                           for band, segment in segments.items()})
    steps = []
    for band, deck in sorted(decks.items()):
        try:
            steps += step_run(_read(deck, STEP_VECTORS), corner.vdd, band, segments[band], begins[band])
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{deck.name}: {error}") from None
    return steps


def finish(corner, f_table, f_max, power, excursions):
    """Print the point's figures (the step excursion only where the steps ran)."""
    values = summary(f_table, f_max, power, corner.vdd, excursions)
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
