"""Command bench `blocks`: the block decks that the model reads, at the point, then the loop model's figures.

`python3 -m dewfall.blocks` runs under the sign-off command at one corner and temperature;
`python3 -m dewfall.blocks cases OUTDIR RUN_FOLDER...` copies the tuning tables of finished
points into OUTDIR for the logic's cases.
"""

import concurrent.futures
import csv
import dataclasses
import importlib
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from dewfall import measure, osc, spice, stim, top
from dewfall.loopparts import (ac_deck, boosted_results, loads_from_ac, pump_decks, pump_results, save_parts,
                               tap_volts)
from dewfall.model import loopmodel
from dewfall.model.params import BANDS, LoopParts, Tuning
from dewfall.spice import run_timed

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
# The ring, div and outbuf decks are deck benches of their own: no figure of theirs goes into the model.
DECKS = ("pfd", "cp", "ugb", "strongarm")
# CPU seconds at ss, 110 C (pfd in its short form): the order in which they start
DECK_SECONDS = {"pfd": 65, "cp": 50, "ugb": 34, "strongarm": 34}

# pfd's short form: the lock point and the threshold bisection alone
PFD_ERRORS = "foreach ev 0 20e-12 -20e-12 15e-12 -15e-12 60e-12 -60e-12"
PFD_FIGURES = ("reset_pulse_ps", "updn_skew_rise_ps", "updn_skew_fall_ps", "net_minus_error_0_ps", "q_err_0",
               "rst_updn_max_mv", "lock_threshold_pos_ps", "lock_threshold_neg_ps", "measure_failures")
F_REF = 250e6
T_REF = 1 / F_REF

# Tuning: a few bands at vmid, the window's ends in fewer, the other end of the temperature range
# at vmid in those. The rest is scaled from them (see tuning_table). Band 5 is the lowest run:
# below about 2 GHz the oscillator bench's first window holds too few cycles and every such run
# goes twice (bands 0 to 4 at ss). Temperature is linear between -20 and 110 C: runs at 45 C
# sat within 0.8 % of that line (tt and ss, 110 C points, bands 0, 8, 13 and 15).
RAMP_TEMPS = (-20.0, 110.0)
VMID_BANDS = (5, 8, 10, 13, 15)
SHAPE_BANDS = (5, 8, 13, 15)
TEMP_BANDS = (5, 8, 13, 15)
# Bands 5 and 8 run at the oscillator bench's coarse step (4 ps, 50 steps a cycle up to 5 GHz) at
# the slow corner alone, where they sit below 4 GHz. At ss, 110 C the tuning took 166 CPU-s against
# 233 and bw_max moved by -0.14 %, no other figure. At ff, -20 C every such run stopped ("timestep
# too small") and ran again at 2 ps, and at tt, -20 C band 8 at vhi did, which left the band's
# taps at two steps and bw_max 0.37 % off.
COARSE_BANDS = (5, 8)
COARSE_PROCESSES = ("ss",)

# Ripple in lock
# The PFD leaves reset before the first pair of edges, and the window opens half a nanosecond after
# that first event. A lead-in of one more cycle (release at 3.5 ns, window from 5.5 ns) read 59.30
# against 58.70 uV at ff, -20 C and 44.45 against 44.24 uV at ss, 110 C (the spur at most 0.09 dB
# higher) in about twice the CPU time.
RIPPLE_RELEASE = 0.5e-9
RIPPLE_FIRST_EDGE = 1e-9
RIPPLE_FROM = 1.5e-9
# One reference cycle at ngspice's default chgtol: at ss, 110 C the component read 45.82 uV against
# 45.48 uV over two cycles at chgtol 1e-18 (the spur 0.06 dB higher) in 65 % of the CPU time. The
# step stays at 2 ps: at 5 ps the spur moved by 2 dB, and at 4 ps the run stopped at ff, -20 C.
RIPPLE_CYCLES = 1
# One window position: at tt, 110 C vlo gave the largest component (57.7 uV against 53.6 at vmid
# and 45.2 at vhi, where the pump's current is lower), so its amplitude stands for all three.
RIPPLE_TAPS = ("vlo",)
RIPPLE_STEP = 2e-12
HARMONICS = 40


def say(text):
    print(f"blocks: {text}", flush=True)


# ---------------------------------------------------------------- block decks

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def declared_figures(deck_text):
    """The figure names that a deck prints: `echo NAME = ...` and `print NAME ...` lines."""
    names = []
    for line in deck_text.splitlines():
        echo = re.match(r'(?i)^\s*echo\s+"?([A-Za-z_]\w*)\s*=', line)
        if echo:
            names.append(echo[1])
            continue
        printed = re.match(r"(?i)^\s*print\s+(.*)$", line)
        if printed:
            names += [word for word in printed[1].split() if re.fullmatch(r"[A-Za-z_]\w*", word)]
    return list(dict.fromkeys(names))


def log_figures(log_text, names):
    """{name: value text} of each declared figure, as the log printed it last. A declared figure
    that was not printed raises MeasureError (the deck's own checks found a fault)."""
    found = {}
    wanted = {name.lower(): name for name in names}
    for line in log_text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match[1].lower() in wanted:
            found[wanted[match[1].lower()]] = match[2]
    missing = [name for name in names if name not in found]
    if missing:
        raise measure.MeasureError(f"no line for {', '.join(missing[:6])}" + (f" and {len(missing) - 6} more" if len(missing) > 6 else ""))
    return found


def pfd_short(text):
    """benches/pfd.sp with the lock point alone before the threshold bisection: the six other
    error points feed only the deck's own figures (dead zone, R5), which its deck bench gives.
    r5_pass goes, as its points are not run."""
    if text.count(PFD_ERRORS) != 1:
        raise spice.SpiceError("benches/pfd.sp: its error points are not the ones the short form cuts")
    lines = text.replace(PFD_ERRORS, "foreach ev 0").splitlines()
    kept = [line for line in lines if not re.match(r'\s*echo\s+"r5_pass', line)]
    if len(kept) != len(lines) - 1:
        raise spice.SpiceError("benches/pfd.sp: no single r5_pass line to drop in the short form")
    return "\n".join(kept) + "\n"


def block_deck(corner, name, folder):
    """A block's deck with the corner's header and netlist included after its title line (the
    first line, whatever it holds: ngspice reads it as the title). pfd runs in its short form."""
    source = BENCHES / f"{name}.sp"
    lines = source.read_text().splitlines()
    if not lines or not lines[0].strip():
        raise spice.SpiceError(f"{source} has no title line")
    text = "\n".join([lines[0], f'.include "{corner.header}"', f'.include "{corner.netlist}"', *lines[1:]]) + "\n"
    if name == "pfd":
        text = pfd_short(text)
    return spice.Deck(text, folder, name, (), timeout=3600)


def deck_figure_names(name, deck_text):
    return list(PFD_FIGURES) if name == "pfd" else declared_figures(deck_text)


def run_block_decks(corner, workers):
    """The block decks at the corner; {deck: {figure: value text}} and the run times. The
    longest decks start first."""
    folder = corner.folder / "decks"
    order = sorted(DECKS, key=lambda name: -DECK_SECONDS.get(name, 0))
    decks = [block_deck(corner, name, folder) for name in order]
    results = run_timed(decks, workers)
    figures, seconds = {}, {}
    for name, deck, (log, elapsed) in zip(order, decks, results):
        names = deck_figure_names(name, deck.text)
        if not names:
            raise measure.MeasureError(f"benches/{name}.sp prints no figure")
        try:
            figures[name] = log_figures(log, names)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"deck {name}: {error}; see {folder / (name + '.log')}") from None
        seconds[name] = elapsed
    return figures, seconds


def number(figures, deck, name):
    try:
        value = float(figures[deck][name])
    except (KeyError, ValueError):
        raise measure.MeasureError(f"deck {deck}: {name} is missing or not a number") from None
    if not math.isfinite(value):
        raise measure.MeasureError(f"deck {deck}: {name} = {value}")
    return value


def deck_parts(figures):
    """The model's parts from the block decks' figures: ({LoopParts field: value}, the time
    model's options). The sampler's threshold is the smaller of its two signs (lock_sample reads
    1 soonest), the comparators' offset in LoopParts the more outward of the two, the hold
    buffer's settling its slowest step, and the shunt across R1 its largest path over the window
    (C1's slowest follow in hold)."""
    if number(figures, "pfd", "measure_failures") != 0:
        raise measure.MeasureError("deck pfd: measure_failures is not 0")
    threshold = min(number(figures, "pfd", "lock_threshold_pos_ps"), number(figures, "pfd", "lock_threshold_neg_ps"))
    above = number(figures, "strongarm", "threshold_above_mv") * 1e-3
    below = number(figures, "strongarm", "threshold_below_mv") * 1e-3
    fields = dict(pfd_reset=number(figures, "pfd", "reset_pulse_ps") * 1e-12, sampler_threshold=threshold * 1e-12,
                  comparator_offset=max(above, below))
    options = dict(hold_settle=number(figures, "ugb", "settle_ns_worst") * 1e-9, offset_above=above, offset_below=below,
                   r_shunt=number(figures, "ugb", "shunt_path_ohm_max"))
    for name, value in (("reset_pulse_ps", fields["pfd_reset"]), ("lock threshold", threshold),
                        ("settle_ns_worst", options["hold_settle"]), ("shunt_path_ohm_max", options["r_shunt"])):
        if value <= 0:
            raise measure.MeasureError(f"block decks: {name} = {value:g} is not positive")
    return fields, options


def ugb_notes(figures):
    """What the ugb deck's figures mean, for the bench's log: the precharge row takes the slower
    of its two starts, and the shunt's figures stand at this point alone."""
    ugb = figures["ugb"]
    return [
        f"ugb_precharge_ns, {ugb['precharge_ns']} ns, is the slower of the precharges from 0 V (power-up, "
        f"{ugb['precharge_ns_from_0']} ns) and from vdd (after a loss of lock, {ugb['precharge_ns_from_vdd']} ns), "
        "each until vctrl and C1 are both within 1 mV of vmid for good, the shunt closed (ugb deck, transistors)",
        f"ugb_settle_ns_worst, {ugb['settle_ns_worst']} ns, is the slowest 0.1 V hold step of vctrl to 1 mV with "
        "the shunt closed; C1's own settling is ugb_c1_settle_ns_*",
        f"ugb shunt at this point: path {ugb['shunt_path_ohm_min']} to {ugb['shunt_path_ohm_max']} Ohm over the "
        f"window (on), off-leakage {ugb['shunt_leak_na']} nA into vctrl and C1 (largest over the window), "
        f"charge at opening {ugb['shunt_charge_fc']} fC ({ugb['shunt_step_mv']} mV on vctrl once R1 has shared it)",
    ]


# ---------------------------------------------------------------- tuning

def temperature_corner(corner, temp):
    """The corner at another temperature: a header that includes the corner's and sets .temp
    after it (ngspice keeps the last .temp), and a folder of its own."""
    folder = corner.folder / f"tune_{temp:+.0f}C"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f'.include "{corner.header}"\n.temp {temp:g}\n')
    return dataclasses.replace(corner, header=header, folder=folder, temp=temp)


def check_temperature(folder, temp):
    """Every tuning log in folder must report its analysis at temp."""
    logs = sorted(Path(folder).glob("tune_*.log"))
    if not logs:
        raise spice.SpiceError(f"{folder}: no tuning log")
    for path in logs:
        found = re.findall(r"Doing analysis at TEMP = (\S+)", path.read_text(errors="replace"))
        if not found or any(abs(float(value) - temp) > 1e-6 for value in found):
            raise spice.SpiceError(f"{path} ran at TEMP {found or 'unknown'}, not {temp:g} C")


def scale_table(vmid, shape_bands, shape, temp_bands=None, ratio=None):
    """The whole table (bands x taps) from every band's f at vmid, the curve's shape
    f(b, tap) / f(b, vmid) measured in shape_bands (rows of shape, one column a tap), and
    optionally the ratio f(b, vmid, T) / f(b, vmid, T0) measured in temp_bands: each linear in
    the band code between the measured bands, and held at the end band's value beyond them."""
    bands = np.arange(len(vmid))
    shape = np.asarray(shape, float)
    table = np.array([[vmid[b] * np.interp(b, shape_bands, shape[:, j]) for j in range(shape.shape[1])] for b in bands])
    if ratio is not None:
        table *= np.interp(bands, temp_bands, ratio)[:, None]
    return table


def band_interpolation(bands, values):
    """Every band's f from the measured bands, linear in 1/f between them and along the end
    segments beyond them: the switched-capacitor law f = F / (1 - a b) is exactly that."""
    bands, inverse = np.asarray(bands, float), 1 / np.asarray(values, float)
    codes = np.arange(BANDS)
    found = np.interp(codes, bands, inverse)
    low, high = codes < bands[0], codes > bands[-1]
    found[low] = inverse[0] + (codes[low] - bands[0]) * (inverse[1] - inverse[0]) / (bands[1] - bands[0])
    found[high] = inverse[-1] + (codes[high] - bands[-1]) * (inverse[-1] - inverse[-2]) / (bands[-1] - bands[-2])
    if np.any(found <= 0):
        raise measure.MeasureError(f"tuning: bands {bands.astype(int).tolist()} at {values} extrapolate to no frequency")
    return 1 / found


def coarse_steps(corner, points):
    """The first largest step of the points that run coarse at this corner (osc.tune's steps)."""
    if corner.process not in COARSE_PROCESSES:
        return {}
    return {point: osc.COARSE_MAX_STEP for point in points if point[0] in COARSE_BANDS}


def tuning_table(corner, log=say):
    """Tuning over band, vctrl (vlo, vmid, vhi) and temperature (this point's, -20 and 110 C),
    and {temp: (table, measured mask)} for the CSVs."""
    volts = tap_volts(corner.vdd)
    here_folder = corner.folder / "tune_here"
    here = dataclasses.replace(corner, folder=here_folder)
    # the other end of the temperature range runs beside this point's own runs
    other_ends = {temp: temperature_corner(corner, temp) for temp in RAMP_TEMPS if abs(temp - corner.temp) >= 1}
    with concurrent.futures.ThreadPoolExecutor(max_workers=1 + len(other_ends)) as pool:
        other_points = [(band, "vmid") for band in TEMP_BANDS]
        other_jobs = {temp: pool.submit(osc.tune, other, other_points, steps=coarse_steps(corner, other_points))
                      for temp, other in other_ends.items()}
        points = [(band, "vmid") for band in VMID_BANDS] + [(band, tap) for band in SHAPE_BANDS for tap in ("vlo", "vhi")]
        results = osc.tune(here, points, steps=coarse_steps(corner, points))
        other_results = {temp: job.result() for temp, job in other_jobs.items()}
    check_temperature(here_folder, corner.temp)
    for (band, tap), (_, _, ends, _) in results.items():
        osc.check_taps(ends, corner.vdd, tap)
    measured_vmid = [results[(band, "vmid")][0] for band in VMID_BANDS]
    vmid = band_interpolation(VMID_BANDS, measured_vmid)
    shape = np.array([[results[(band, tap)][0] / results[(band, "vmid")][0] for tap in ("vlo", "vmid", "vhi")]
                      for band in SHAPE_BANDS])
    table = scale_table(vmid, SHAPE_BANDS, shape)
    measured = np.zeros(table.shape, bool)
    measured[list(VMID_BANDS), 1] = True
    measured[list(SHAPE_BANDS), :] = True

    # leave-one-out checks of the band interpolations
    left = VMID_BANDS.index(10)
    guess = band_interpolation(np.delete(VMID_BANDS, left), np.delete(measured_vmid, left))[10]
    log(f"tuning check: band 10 at vmid from bands {[b for b in VMID_BANDS if b != 10]} is off by "
        f"{100 * abs(guess / measured_vmid[left] - 1):.2f} %")
    inner = SHAPE_BANDS[len(SHAPE_BANDS) // 2]
    others = [b for b in SHAPE_BANDS if b != inner]
    guess = scale_table(vmid, others, np.delete(shape, SHAPE_BANDS.index(inner), axis=0))[inner]
    error = 100 * np.max(np.abs(guess / table[inner] - 1))
    log(f"tuning check: band {inner} at vlo and vhi from bands {others} is off by {error:.2f} % at most")

    tables = {corner.temp: (table, measured)}
    for temp, other in other_ends.items():
        found = other_results[temp]
        check_temperature(other.folder, temp)
        ratio = [found[(band, "vmid")][0] / vmid[band] for band in TEMP_BANDS]
        scaled = scale_table(vmid, SHAPE_BANDS, shape, TEMP_BANDS, ratio)
        mask = np.zeros(table.shape, bool)
        mask[list(TEMP_BANDS), 1] = True
        tables[temp] = (scaled, mask)
        middle = len(TEMP_BANDS) // 2
        guess = np.interp(TEMP_BANDS[middle], np.delete(TEMP_BANDS, middle), np.delete(ratio, middle))
        log(f"tuning at {temp:g} C: vmid measured in bands {list(TEMP_BANDS)}, f/f({corner.temp:g} C) = "
            + ", ".join(f"{r:.4f}" for r in ratio)
            + f"; check: band {TEMP_BANDS[middle]} from the others is off by {100 * abs(guess / ratio[middle] - 1):.2f} %")
    temps = tuple(sorted(tables))
    tuning = Tuning(temps=temps, volts=tuple(volts), freq=np.array([tables[t][0] for t in temps]))
    return tuning, tables


def write_tuning_csv(path, table, measured, volts, temp, corner_name, point_temp=None):
    point_temp = temp if point_temp is None else point_temp
    with open(path, "w", newline="") as handle:
        handle.write(f"# tuning of the ring, corner {corner_name}, {temp:g} C (point at {point_temp:g} C): transistors "
                     "(bias, v2i, ring, ladder, tspc2, outbuf) where measured is 1, else scaled from the measured bands\n")
        out = csv.writer(handle)
        out.writerow(["band", "vlo_v", "vmid_v", "vhi_v", "f_vlo_ghz", "f_vmid_ghz", "f_vhi_ghz",
                      "measured_vlo", "measured_vmid", "measured_vhi"])
        for band, (row, flags) in enumerate(zip(table, measured)):
            out.writerow([band, *(f"{v:.4f}" for v in volts), *(f"{f / 1e9:.5f}" for f in row), *(int(flag) for flag in flags)])


def read_tuning_csv(path):
    """(volts, table in Hz) from a tuning CSV of this bench."""
    lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if len(rows) != BANDS:
        raise measure.MeasureError(f"{path}: {len(rows)} bands, expected {BANDS}")
    try:
        volts = [float(rows[0][f"{tap}_v"]) for tap in ("vlo", "vmid", "vhi")]
        table = np.array([[float(row[f"f_{tap}_ghz"]) * 1e9 for tap in ("vlo", "vmid", "vhi")] for row in rows])
    except (KeyError, ValueError, TypeError) as error:
        raise measure.MeasureError(f"{path}: unreadable ({error!r})") from None
    return volts, table


# ---------------------------------------------------------------- ripple in lock

def fourier_amplitude(t, v, f, t_from, t_to):
    """Peak amplitude of v's component at f over [t_from, t_to], a whole number of periods,
    after taking out the straight line through the window (the drift that the static phase
    offset cancels in the loop)."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    cycles = (t_to - t_from) * f
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise measure.MeasureError(f"the window holds {cycles:.4f} periods, not a whole number")
    if t_from < t[0] or t_to > t[-1]:
        raise measure.MeasureError("the window runs outside the data")
    if np.count_nonzero((t >= t_from) & (t <= t_to)) < 20:
        raise measure.MeasureError("too few samples in the window")
    grid = np.linspace(t_from, t_to, 8192, endpoint=False)
    phase = 2 * np.pi * f * grid
    # The line and every harmonic up to HARMONICS are fitted together: a line taken out alone
    # takes part of each harmonic with it (a pump's ripple is a train of spikes, rich in them).
    columns = [np.ones_like(grid), (grid - t_from) / (t_to - t_from)]
    for k in range(1, HARMONICS + 1):
        columns += [np.cos(k * phase), np.sin(k * phase)]
    weights = np.linalg.lstsq(np.column_stack(columns), np.interp(grid, t, v), rcond=None)[0]
    return float(np.hypot(weights[2], weights[3]))


def ripple_top(comparators=None):
    """The IP without its oscillator and dividers: div is driven by the bench. comparators, where
    given, names the subcircuits of xabove and xbelow in place of strongarm."""
    text = top.derive_top("pll_ripple", drop=("xv2i", "xring", "xdiv2", "xcount", "xout"), add=[
        "* stand-ins: the V-to-I's input diode on the bias; clk_out left open",
        "Nv2i_in iv2i iv2i vss vss nmos_lvt l=20n nfin=4",
        "Rclk_out clk_out vss 1meg",
    ])
    if comparators is None:
        return text
    lines = text.splitlines()
    for instance, cell in zip(("xabove", "xbelow"), comparators):
        found = [k for k, line in enumerate(lines) if line.lower().split()[:1] == [instance]]
        if len(found) != 1 or lines[found[0]].split()[-1].lower() != "strongarm":
            raise ValueError(f"analog/pll.sp: no single {instance} of strongarm to rename")
        lines[found[0]] = lines[found[0]].rsplit(None, 1)[0] + f" {cell}"
    return "\n".join(lines) + "\n"


def ripple_deck(corner, folder, tap, cells=None, comparators=None, vectors=("v(xpll.vctrl)",)):
    """The ripple run at a window tap. The mismatch bench's seeds give their own cells file (in
    place of the corner's netlist), comparator subcircuits and vectors; the deck is otherwise
    this bench's."""
    _, numerator, denominator = next(entry for entry in osc.TAPS if entry[0] == tap)
    name = f"ripple_{tap}"
    t_stop = ripple_window()[1]
    level = f"{{vdd*{numerator}/{denominator}}}"
    lines = [
        f"* dewfall blocks: ripple on vctrl in lock at {tap} (PFD, pump, buffer, filter, comparators, sampler)",
        f'.include "{corner.header}"',
        f'.include "{cells or corner.netlist}"',
        ripple_top(comparators),
        ".options method=trap rshunt=1e9",
        top.LATCH_NODESET,
        "Vdd vdd 0 {vdd}",
        "Vdrv vdrv 0 {vdd}",
        "* ref and div with their rising edges together: zero phase error",
        *stim.clock("ref", T_REF, RIPPLE_FIRST_EDGE),
        *stim.clock("div", T_REF, RIPPLE_FIRST_EDGE),
    ]
    levels = {f"band{bit}": 0 for bit in range(4)}
    levels.update(boost=0, cp_en=1, hold=0, hsel0=0, hsel1=0, div_rst=0, nsel0=1, nsel1=0, pre=0, shunt=0)
    for node, bit in levels.items():
        lines += stim.logic(node, [bit])
    lines += stim.logic("pfd_rst", [1, 0], [RIPPLE_RELEASE])
    lines += [
        "Xpll ref band0 band1 band2 band3 boost cp_en hold hsel0 hsel1 pfd_rst div_rst pre shunt",
        "+ nsel0 nsel1 clk_out div lock_sample above below vdd 0 pll_ripple",
        "* the logic's inputs (div is the bench's: it stands for the divider)",
        *(line for node in ("lock_sample", "above", "below") for line in top.logic_load(node)),
        f".ic v(xpll.vctrl)={level} v(xpll.xlpf.z)={level} {top.LATCH_IC}",
        *spice.transient(RIPPLE_STEP, t_stop, RIPPLE_STEP, f"{name}.dat", vectors),
    ]
    return spice.Deck("\n".join(lines) + "\n", folder, name, (f"{name}.dat",), timeout=3600)


def ripple_amplitudes(corner, folder, workers, log=say):
    """{tap: amplitude (V) of vctrl's component at f_ref in lock}, vctrl starting at each tap."""
    run_timed([ripple_deck(corner, folder, tap) for tap in RIPPLE_TAPS], workers)
    return ripple_from_runs(folder, log)


def ripple_window():
    """(from, to) of the ripple run's window: RIPPLE_CYCLES whole reference periods. Both are
    rounded to the deck's own digits, so that the window's end is the run's last time point."""
    return float(f"{RIPPLE_FROM:.6g}"), float(f"{RIPPLE_FROM + RIPPLE_CYCLES * T_REF:.6g}")


def ripple_amplitude(path, added=None, vectors=("v(xpll.vctrl)",)):
    """vctrl's component at f_ref over the window of one ripple run's data file, which holds
    vectors. added, where given, is a function of time whose values are added to vctrl first."""
    data = measure.read_wrdata(Path(path), list(vectors))
    v = np.asarray(data["v(xpll.vctrl)"], float)
    if added is not None:
        v = v + added(np.asarray(data["time"], float))
    return fourier_amplitude(data["time"], v, F_REF, *ripple_window())


def ripple_from_runs(folder, log=say):
    """ripple_amplitudes' figures from the runs of ripple_deck in folder."""
    found = {tap: ripple_amplitude(Path(folder) / f"ripple_{tap}.dat") for tap in RIPPLE_TAPS}
    log("ripple in lock, schematic (PFD, pump, buffer, filter, comparators, sampler; ref and div aligned), "
        "component at f_ref: " + ", ".join(f"{tap} {value * 1e6:.2f} uV" for tap, value in found.items()))
    return found


def worst_spur(parts, ripple, ns=loopmodel.NS):
    """(dBc, n, band, tap) of the largest spur over N, the bands that hold N f_ref, and the window
    positions. A position without its own ripple run takes the largest amplitude that was run."""
    if not ripple:
        raise measure.MeasureError("no ripple amplitude")
    largest = max(ripple.values())
    worst = None
    for n in ns:
        for band in loopmodel.holding_bands(parts, n, parts.temp):
            for tap in loopmodel.WINDOW:
                amplitude = ripple.get(tap, largest)
                v = loopmodel.window_voltage(parts, tap)
                spur = loopmodel.ref_spur_dbc(amplitude, loopmodel.lock_kv(parts, band, v, n), parts.f_ref)
                if worst is None or spur > worst[0]:
                    worst = (spur, n, band, tap)
    if worst is None:
        raise loopmodel.ModelError("no band holds any target: no spur to give")
    return worst


# ---------------------------------------------------------------- other helpers' figures

def optional(module, function):
    """dewfall.module.function, or None when the module or the function is not in the tree."""
    try:
        found = importlib.import_module(f"dewfall.{module}")
    except ModuleNotFoundError as error:
        if error.name == f"dewfall.{module}":
            return None
        raise
    return getattr(found, function, None)


# ---------------------------------------------------------------- the bench

def parts_at(corner, tuning, pump, loads, from_decks):
    volts, up, dn, boost_ratio, leakage = pump
    r1, c1, c2, c_extra, r_branch, c_branch = loads
    vlo, vmid, vhi = tap_volts(corner.vdd)
    return LoopParts(corner.name, corner.vdd, corner.temp, vlo, vmid, vhi, volts, up, dn, r1, c1, c2, tuning,
                     c_extra=c_extra, r_branch=r_branch, c_branch=c_branch, boost_ratio=boost_ratio,
                     leakage=leakage, f_ref=F_REF, **from_decks)


def simple_filter_error(parts, log=say):
    """Loop gain and bandwidth of R1, C1, C2 alone against the model with every branch."""
    n = 20
    bands = loopmodel.holding_bands(parts, n, parts.temp)
    if not bands:
        raise loopmodel.ModelError("no band holds N = 20")
    band = bands[0]
    bare = dataclasses.replace(parts, c_extra=0.0, r_branch=0.0, c_branch=0.0)
    f_c, pm = loopmodel.bandwidth_margin(parts, band, parts.vmid, n)
    f_bare, pm_bare = loopmodel.bandwidth_margin(bare, band, parts.vmid, n)
    full = loopmodel.loop_gain(parts, band, parts.vmid, n, f_c)[0]
    simple = loopmodel.loop_gain(bare, band, parts.vmid, n, f_c)[0]
    log(f"model (N = 20, band {band}, vmid): every branch {f_c / 1e6:.3f} MHz {pm:.2f} deg; R1, C1, C2 alone "
        f"{f_bare / 1e6:.3f} MHz {pm_bare:.2f} deg; |L| of R1, C1, C2 alone is {100 * (abs(simple) / abs(full) - 1):+.1f} % "
        f"at {f_c / 1e6:.3f} MHz, its phase {math.degrees(np.angle(simple / full)):+.2f} deg")


def figure(name, value):
    """Print one figure; a value that is not finite is printed as it is, so its row fails."""
    if not isinstance(value, (int, float, np.integer, np.floating)):
        raise measure.MeasureError(f"{name} is {value!r}, not a number")
    if not math.isfinite(value):
        say(f"{name} is {value}: printed as it is, so its row fails")
    print(f"{name} = {value:.6g}", flush=True)


def run_bench(corner, workers):
    rscale, cscale = corner.params.get("rscale"), corner.params.get("cscale")
    if rscale is None or cscale is None:
        raise spice.SpiceError("the corner gives no rscale or cscale")
    say(f"corner {corner}, temperature {corner.temp:g} C; {workers} parallel ngspice runs")

    # The block decks, the tuning runs and the pump, .ac and ripple runs need nothing of one
    # another, so they wait on the machine's pool together rather than one stage after another.
    factors = list(loopmodel.PASSIVE_FACTORS)
    if not any(abs(factor - rscale) < 1e-9 for factor in factors):
        raise spice.SpiceError(f"the corner's rscale {rscale:g} is not one of the sweep's factors")
    pump_folder, ac_folder, ripple_folder = (corner.folder / name for name in ("pump", "ac", "ripple"))
    ripple_decks = [ripple_deck(corner, ripple_folder, tap) for tap in RIPPLE_TAPS]
    decks = ripple_decks + pump_decks(corner, pump_folder, factors) + [ac_deck(corner, ac_folder)]

    def timed(job, *args):
        start = time.monotonic()
        return job(*args), time.monotonic() - start

    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        deck_job = pool.submit(timed, run_block_decks, corner, workers)
        tuning_job = pool.submit(timed, tuning_table, corner)
        runs_job = pool.submit(timed, run_timed, decks, workers)
        (figures, seconds), deck_time = deck_job.result()
        (tuning, tables), tuning_time = tuning_job.result()
        results, runs_time = runs_job.result()

    for name in DECKS:
        form = " (short form: lock point and threshold bisection)" if name == "pfd" else ""
        say(f"deck {name}: schematic, benches/{name}.sp{form} at this point, {seconds[name]:.0f} s")
        for label, value in figures[name].items():
            print(f"{name}_{label} = {value}")
    for line in ugb_notes(figures):
        say(line)
    from_decks, plant_options = deck_parts(figures)
    say(f"from the decks into the model: pfd_reset {from_decks['pfd_reset'] * 1e12:.2f} ps (pfd reset_pulse_ps), "
        f"sampler_threshold {from_decks['sampler_threshold'] * 1e12:.2f} ps (pfd lock_threshold, smaller sign), "
        f"comparator_offset {from_decks['comparator_offset'] * 1e3:.3f} mV (strongarm threshold_above_mv and "
        f"threshold_below_mv, the more outward; each its own side in the time model), hold settling "
        f"{plant_options['hold_settle'] * 1e9:.2f} ns (ugb settle_ns_worst, time model), shunt across R1 "
        f"{plant_options['r_shunt']:.0f} Ohm (ugb shunt_path_ohm_max, time model)")
    say(f"block decks took {deck_time:.0f} s")

    volts = tap_volts(corner.vdd)
    for temp, (table, measured) in tables.items():
        write_tuning_csv(corner.folder / f"tuning_{temp:+.0f}C.csv", table, measured, volts, temp, corner.name, corner.temp)
    here = tables[corner.temp][0]
    say("tuning at this temperature, transistors (bias, v2i, ring, ladder, tspc2, outbuf), GHz at vlo vmid vhi:")
    for band, row in enumerate(here):
        say(f"  band {band:2d} " + " ".join(f"{f / 1e9:7.3f}" for f in row))
    say(f"tuning took {tuning_time:.0f} s; tables in {corner.folder}/tuning_*.csv")

    for deck, (_, elapsed) in zip(decks, results):
        say(f"run {deck.name}: {elapsed:.0f} s")
    logs = [text for text, _ in results]
    pumps = pump_results(corner, pump_folder, factors, logs[len(ripple_decks):len(ripple_decks) + len(factors)], say)
    boosted = boosted_results(corner, pump_folder, factors)
    pump = pumps[min(pumps, key=lambda factor: abs(factor - rscale))]
    loads = loads_from_ac(ac_folder, say)
    ripple = ripple_from_runs(ripple_folder)
    say(f"pump, .ac and ripple runs took {runs_time:.0f} s")

    parts = parts_at(corner, tuning, pump, loads, from_decks)
    save_parts(corner.folder / "parts.json", parts, pumps, rscale, cscale, boosted)
    return model_figures(corner, parts, pumps, boosted, ripple, workers, plant_options)


def model_figures(corner, parts, pumps, boosted, ripple, workers, plant_options=None):
    """The model's figures from the point's measured parts, printed as they come."""
    rscale, cscale = corner.params["rscale"], corner.params["cscale"]
    values = {}
    simple_filter_error(parts)
    origin = ("model (sampled z-domain) from this point's runs: pump currents (schematic), vctrl's .ac "
              "(schematic, every block on vctrl), tuning (transistors)")

    spur, n, band, tap = worst_spur(parts, ripple)
    say(f"ref_spur_dbc: {origin} and the ripple in lock (schematic, run at {', '.join(ripple)}); "
        f"worst at N = {n}, band {band}, {tap}")
    values["ref_spur_dbc"] = spur
    figure("ref_spur_dbc", spur)

    points = loopmodel.rows_sweep(parts, rscale, cscale, {factor: result[:3] for factor, result in pumps.items()}, boosted)
    worst = loopmodel.extremes(points)
    say(f"sweep: {len(points)} cases (N 16, 20, 24; every band that holds the target; vlo, vmid, vhi; R and C "
        f"each at 0.85, 1.00, 1.15 of nominal, the pump measured at each R; UP and DN current; boost off and on, "
        f"the boosted currents measured at each R; sampling lag in the model)")
    for key, point in worst.items():
        say(f"{key}: {point}")
    say(f"bw_min_mhz, bw_max_mhz, pm_min_deg: {origin}, with boost off and on")
    values["bw_min_mhz"] = worst["bw_min"].f_c / 1e6
    values["bw_max_mhz"] = worst["bw_max"].f_c / 1e6
    values["pm_min_deg"] = worst["pm_min"].pm
    for name in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg"):
        figure(name, values[name])
    for boost in (False, True):
        for position in loopmodel.WINDOW:
            cases = [point for point in points if point.position == position and point.boost == boost]
            say(f"  boost {'on ' if boost else 'off'} at {position}: bandwidth {min(p.f_c for p in cases) / 1e6:.3f} to "
                f"{max(p.f_c for p in cases) / 1e6:.3f} MHz, margin from {min(p.pm for p in cases):.2f} deg")

    lock_time = optional("model.scenarios", "lock_time")
    ramp = optional("model.scenarios", "ramp")
    if lock_time is None or ramp is None:
        say("lock_time_us and the ramp figures left out: dewfall.model.scenarios (lock_time, ramp) is not in the tree")
    else:
        say("lock_time_us, ramp_*: model (cycle-by-cycle, dewfall.model.scenarios) from this point's parts, worst over N = 16, 20, 24")
        times = {n: lock_time(parts, n, plant_options=plant_options) for n in loopmodel.NS}
        say("lock time by N: " + ", ".join(f"{n}: {t * 1e6:.3f} us" for n, t in times.items()))
        values["lock_time_us"] = max(times.values()) * 1e6
        figure("lock_time_us", values["lock_time_us"])
        ramps = {n: ramp(parts, n, plant_options=plant_options) for n in loopmodel.NS}
        for n, result in ramps.items():
            say(f"ramp at N = {n}: " + ", ".join(f"{key} {value}" for key, value in result.items()))
        for key in ("lock_drops", "cycle_slips", "freq_error_pct"):
            values[f"ramp_{key}"] = max(result[key] for result in ramps.values())
            figure(f"ramp_{key}", values[f"ramp_{key}"])
    jitter = optional("noise", "jitter_figures")
    if jitter is None:
        say("jitter_rms_ps left out: dewfall.noise (jitter_figures) is not in the tree")
    else:
        found = jitter(corner, parts, corner.folder / "noise", say, jobs=workers)
        if "jitter_rms_ps" not in found:
            raise measure.MeasureError("dewfall.noise.jitter_figures gave no jitter_rms_ps")
        say("jitter figures: model estimate (dewfall.noise) from this point's parts and its own runs")
        for name, value in found.items():
            if isinstance(value, (int, float, np.integer, np.floating)):
                values[name] = value
                figure(name, value)
    return values


def plot(png_path, runs):
    """Tuning curves of one or more of this bench's CSVs, f against vctrl in every band."""
    osc.plot(png_path, runs, read_tuning_csv)


def measured_count(path):
    """How many of a tuning CSV's points were run on transistors (its measured_* columns)."""
    lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    try:
        return sum(int(row[f"measured_{tap}"]) for row in csv.DictReader(lines) for tap in ("vlo", "vmid", "vhi"))
    except (KeyError, ValueError, TypeError) as error:
        raise measure.MeasureError(f"{path}: unreadable measured columns ({error!r})") from None


def write_cases(out_folder, run_folders):
    """Copy the tuning CSVs of the run folders into out_folder as tuning_CORNER_TEMP.csv, with a
    first line that says where each came from. Where two points give one corner and temperature,
    the table with more measured points wins (the point run at that temperature), the first
    folder given on a tie."""
    chosen = {}
    for folder in map(Path, run_folders):
        paths = sorted(folder.glob("tuning_*.csv"))
        if not paths:
            raise measure.MeasureError(f"{folder}: no tuning_*.csv (not a blocks bench folder?)")
        for path in paths:
            header = path.read_text().splitlines()[0]
            match = re.match(r"# tuning of the ring, corner (\w+), (-?[\d.]+) C[ :(]", header)
            if not match:
                raise measure.MeasureError(f"{path}: not a tuning table of this bench")
            read_tuning_csv(path)
            key = (match[1], float(match[2]))
            count = measured_count(path)
            if key not in chosen or count > chosen[key][1]:
                chosen[key] = (path, count)
    out = Path(out_folder)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for (corner, temp), (path, _) in sorted(chosen.items()):
        target = out / f"tuning_{corner}_{temp:+.0f}C.csv"
        target.write_text(f"# generated by `python3 -m dewfall.blocks cases` from {path}; do not edit\n" + path.read_text())
        written.append(target)
    return written


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["cases"]:
        if len(argv) < 3:
            print("usage: python3 -m dewfall.blocks cases OUTDIR RUN_FOLDER [RUN_FOLDER ...]", file=sys.stderr)
            return 2
        for path in write_cases(argv[1], argv[2:]):
            print(f"blocks: wrote {path}")
        return 0
    if argv[:1] == ["plot"]:
        if len(argv) < 4 or len(argv) % 2:
            print("usage: python3 -m dewfall.blocks plot PNG TUNING_CSV LABEL [TUNING_CSV LABEL ...]", file=sys.stderr)
            return 2
        plot(argv[1], list(zip(argv[2::2], argv[3::2])))
        return 0
    if argv:
        print("usage: python3 -m dewfall.blocks [cases OUTDIR RUN_FOLDER ... | plot PNG CSV LABEL ...]", file=sys.stderr)
        return 2
    try:
        corner = spice.corner_from_environment()
        # lowest priority, as the osc bench: the loop bench's runs keep their cores
        os.nice(19)
        run_bench(corner, spice.jobs())
    except (spice.SpiceError, ValueError) as error:     # measure, model and noise errors are ValueErrors
        print(f"blocks: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
