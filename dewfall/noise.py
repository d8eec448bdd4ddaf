"""Phase noise and rms jitter at 5 GHz from .noise and the ring's impulse sensitivity function."""

import dataclasses
import math
import os
import re
from pathlib import Path

import numpy as np

from dewfall import measure, osc, spice
from dewfall.model.jitter import (EDGE_JITTER_FLOOR, F_TARGET, N_TARGET, NoiseError, closed_loop, edge_floor_psd,
                                  frequency_noise_to_phase, jitter_rms, lock_point, log_interp, offset_grid,
                                  ring_phase_psd)

# impulse sensitivity run
KICKS = 30
KICK_CHARGE = 2e-15                 # about 1.5 % of a node's charge swing (~130 fC at tt)
KICK_EDGE = 2e-12                   # triangle of 4 ps base, 1 mA peak: short against the 200 ps cycle
# Kicks 5 cycles apart at a largest step of 2 ps (100 steps a cycle): at ss, 110 C the ring's share
# of the jitter read 0.819 ps and the jitter 3.8928 ps against 0.812 and 3.8918 ps with kicks 6
# cycles apart at 1 ps, in 45 % of the CPU time.
KICK_SPACING = 5                    # cycles from one kick to the next, 4.6 or 5.6
KICK_SETTLE = 2                     # cycles left out after each kick
KICK_START = osc.T_START + 1e-9     # the first kick's window starts after the start-up has died out
DRIFT_DEGREE = 7                    # polynomial of the slow frequency drift over the kick run
REFERENCE_SERIES = 0                # n1's rising edges: phase 0 of the sensitivity and the snapshots
RING_NODES = ("n1", "n2", "n3")
INNER_NODES = ("p1", "p2", "p3", "m1", "m2", "m3")
KICK_VECTORS = ("v(xring.n1)", "v(xring.n2)", "v(xring.n3)", "v(vring)") + tuple(f"v(xring.{node})" for node in INNER_NODES)
TUNE_WINDOW = 2.4e-9                # short tuning: 12 cycles at 5 GHz
# largest step of the kick run and of the tuning run that trims its vctrl (they must agree)
KICK_STEP = 2e-12

# .noise runs
SNAPSHOTS = 30
NOISE_GRID = (10, 1e3, 1e10)        # points a decade, first and last frequency

SOURCES = ("ring", "v2i", "bias", "pump", "r1", "pfd_div")

# The V-to-I's devices by group, as the log gives their shares; every device of the subcircuit
# must fall in exactly one group
V2I_GROUPS = (
    ("mirror diode (Npd, Rpd)", r"npd[ab]|rpd"),
    ("mirror output (Npo, Rpo)", r"npo[ab]|rpo"),
    ("filter resistors (Rf, Rrf)", r"rf|rrf"),
    ("fixed sink (Nnm, Rnm)", r"nnm[ab]|rnm"),
    ("sink's diode (Nnd, Rnd)", r"nnd[ab]|rnd"),
    ("replica's copy (Nro, Rro)", r"nro[ab]|rro"),
    ("replica (Nr, Rsr, Nrd, Rrd, Rr1, Rr2)", r"nr[ab]|rsr|nrd[ab]|rrd|rr[12]"),
    ("V-to-I device and Rs (Nv, Rs)", r"nv[ab]|rs"),
    ("filter bypass (Nb, Ni2, Ni3)", r"nb[fr][np]|ni[23][np]"),
)

# flicker study: BSIM-CMG's defaults of the unified flicker model, to which the flicker PSD is
# proportional when all three are scaled together
FLICKER_DEFAULTS = {"noia": 6.25e39, "noib": 3.125e24, "noic": 8.75e7}
FLICKER_FACTORS = (1, 10, 30)


# ---------------------------------------------------------------- impulse sensitivity

def kick_response(edge_series, kick_times, charge, settle_cycles, degree=DRIFT_DEGREE, lead=2 * KICK_EDGE):
    """Phase shift per charge (rad/C) and phase (rad, 0 at the reference series' edge) of each
    kick, and the rms residual (s) of the fit.

    edge_series: lists of edge times of the ring, one list per node and edge direction, each
    one edge a cycle. The ring's frequency still drifts slowly while the V-to-I's filters
    settle, so each series is fitted as a whole: a polynomial in the cycle count for the drift
    plus one step at each kick, leaving out the edges from `lead` before a kick's centre (the
    pulse has begun) to settle_cycles after it, and those before the first kick's own window
    (one kick spacing before it). Edges that come earlier after a kick are a phase advance
    (positive). The mean over every series is taken.
    Raises NoiseError where a kick has under two settled edges of a series on either side.
    """
    kick_times = np.asarray(kick_times, float)
    if len(kick_times) < 2 or np.any(np.diff(kick_times) <= 0):
        raise NoiseError("two kicks or more, at rising times")
    if charge == 0:
        raise NoiseError("the kicks carry no charge")
    shifts = np.zeros(len(kick_times))
    phases = np.zeros(len(kick_times))
    residuals = []
    for number, series in enumerate(edge_series):
        edges = np.asarray(series, float)
        if len(edges) < 4 or np.any(np.diff(edges) <= 0):
            raise NoiseError(f"edge series {number} has too few edges or does not rise")
        period = float(np.median(np.diff(edges)))
        first = kick_times[0] - (kick_times[1] - kick_times[0]) + settle_cycles * period
        keep = edges >= first
        for kick in kick_times:
            keep &= ~((edges >= kick - lead) & (edges < kick + settle_cycles * period))
        count = np.arange(len(edges), dtype=float)[keep]
        times = edges[keep]
        after = times[:, None] >= kick_times[None, :]
        bounds = np.concatenate([[first], kick_times, [np.inf]])
        for j in range(len(kick_times)):
            before_count = np.sum((times >= bounds[j]) & (times < bounds[j + 1]))
            after_count = np.sum((times >= bounds[j + 1]) & (times < bounds[j + 2]))
            if before_count < 2 or after_count < 2:
                raise NoiseError(f"kick {j} at {kick_times[j]:.4e} s: {before_count} settled edges before and "
                                 f"{after_count} after in series {number}, need 2 each")
        scaled = 2 * (count - count[0]) / max(count[-1] - count[0], 1) - 1
        drift = np.polynomial.legendre.legvander(scaled, degree)
        design = np.hstack([drift, after.astype(float)])
        solution, *_ = np.linalg.lstsq(design, times, rcond=None)
        residuals.append(times - design @ solution)
        steps = solution[degree + 1:]
        slope = np.polynomial.legendre.legder(solution[:degree + 1]) * 2 / max(count[-1] - count[0], 1)
        for j, kick in enumerate(kick_times):
            k_kick = np.interp(kick, edges, np.arange(len(edges), dtype=float))
            x = 2 * (k_kick - count[0]) / max(count[-1] - count[0], 1) - 1
            local = float(np.polynomial.legendre.legval(x, slope))
            shifts[j] += -2 * np.pi * steps[j] / local / len(edge_series)
            if number == REFERENCE_SERIES:
                last = edges[edges <= kick][-1]
                phases[j] = 2 * np.pi * (((kick - last) / local) % 1.0)
    return phases, shifts / charge, float(np.sqrt(np.mean(np.concatenate(residuals) ** 2)))


def on_grid(phases, values, count):
    """A periodic function sampled at phases (rad), linearly interpolated onto count evenly
    spaced phases 0, 2 pi / count, ..."""
    phases = np.mod(np.asarray(phases, float), 2 * np.pi)
    order = np.argsort(phases)
    grid = 2 * np.pi * np.arange(count) / count
    return grid, np.interp(grid, phases[order], np.asarray(values, float)[order], period=2 * np.pi)


def kick_schedule(period, kicks=KICKS, spacing=KICK_SPACING, start=KICK_START):
    """Start times of the kicks, one about every `spacing` cycles after a first window of
    `spacing` cycles, and the run's stop time. Kick j lands a further frac(j g) of a cycle
    later, g the golden ratio's fraction, so the kicks stay spread over the cycle when the ring
    runs a little off the period given (an even sweep of 1/kicks a kick left a gap of 64 deg
    at ss, 110 C with the ring 0.16 % slow)."""
    golden = (math.sqrt(5) - 1) / 2
    times = np.array([start + ((j + 1) * spacing + (j * golden) % 1.0) * period for j in range(kicks)])
    return times, float(osc.whole_ps(times[-1] + (spacing + 1) * period))


def kick_source(times, charge=KICK_CHARGE, edge=KICK_EDGE, node="xring.n1"):
    """A current source of triangular pulses of `charge` into node, one at each time."""
    peak = charge / edge
    points = ["0 0"]
    for t in times:
        points += [f"{t:.9g} 0", f"{t + edge:.9g} {peak:.6g}", f"{t + 2 * edge:.9g} 0"]
    return f"Ikick 0 {node} pwl(" + " ".join(points) + ")"


def kick_deck(corner, band, vctrl, period, guess=osc.START_GUESSES[0]):
    """The oscillator bench's deck at one band and vctrl, with the kicks into node n1."""
    times, t_stop = kick_schedule(period)
    text = osc.deck_text(corner, f"impulse sensitivity, band {band}, vctrl {vctrl:.5f} V, {KICKS} kicks",
                         f"{vctrl:.6f}", [band], [], t_stop, "kicks.dat", KICK_VECTORS, guess, KICK_STEP)
    text = text.replace(".control\n", "* charge kicks into ring node n1\n" + kick_source(times) + "\n.control\n", 1)
    return spice.Deck(text, corner.folder, "kicks", ("kicks.dat",)), times


def tune_deck(corner, band, vctrl, guess=osc.START_GUESSES[0]):
    """A short tuning point of the oscillator bench at band and vctrl."""
    text = osc.deck_text(corner, f"tuning, band {band}, vctrl {vctrl:.5f} V", f"{vctrl:.6f}", [band], [],
                         float(osc.whole_ps(osc.T_START + TUNE_WINDOW)), "tune.dat", osc.TUNE_VECTORS, guess,
                         KICK_STEP)
    return spice.Deck(text, corner.folder, "tune", ("tune.dat",))


def one_edge_a_cycle(edges, shortest=0.75):
    """The edges less those that come within `shortest` of a cycle after the last one kept: a
    kick that lands on a node's crossing can stall it and cross the level twice more (seen at
    tt, 110 C: 1.4 mV back up within 1 ps)."""
    edges = np.asarray(edges, float)
    if len(edges) < 3:
        raise NoiseError(f"{len(edges)} edges: too few to tell the cycle")
    period = float(np.median(np.diff(edges)))
    kept = [edges[0]]
    for t in edges[1:]:
        if t - kept[-1] >= shortest * period:
            kept.append(t)
    return np.array(kept)


def ring_edges(data):
    """Rising and falling edge series of the three ring nodes at the middle of their swing,
    one edge a cycle."""
    series = []
    for node in RING_NODES:
        v = data[f"v(xring.{node})"]
        level = (np.max(v) + np.min(v)) / 2
        for edge in ("rise", "fall"):
            series.append(one_edge_a_cycle(measure.crossings(data["time"], v, level, edge)))
    return series


# ---------------------------------------------------------------- .noise decks

def subckt_devices(netlist_text, name):
    """Instance names of the FinFETs (N...) and resistors (R...) inside subcircuit `name`, lower
    case, in the order written."""
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s(.*?)^\.ends", netlist_text)
    if not found:
        raise NoiseError(f"the netlist holds no subcircuit {name}")
    devices = [line.split()[0].lower() for line in found[1].splitlines()
               if line[:1].lower() in ("n", "r") and len(line.split()) > 2]
    if not devices:
        raise NoiseError(f"subcircuit {name} holds no FinFET or resistor")
    return devices


def device_groups(devices, groups=V2I_GROUPS):
    """{group: [device, ...]} in the order of groups, for instance names as subckt_devices gives
    them. A device in no group or in two raises NoiseError, so that the groups follow the
    circuit."""
    found = {name: [] for name, _ in groups}
    for device in devices:
        names = [name for name, pattern in groups if re.fullmatch(pattern, device)]
        if len(names) != 1:
            raise NoiseError(f"V-to-I device {device} falls in {len(names)} device groups, not one: "
                             "the groups do not match the circuit")
        found[names[0]].append(device)
    return found


def device_vector(instance, device):
    """ngspice's name of one device's output noise density in a noise plot."""
    return f"onoise_{device[0]}.{instance}.{device}"


def _noise_header(corner, title):
    return [f"* dewfall noise estimate: {title}", f'.include "{corner.header}"', f'.include "{corner.netlist}"',
            "* KLU breaks .noise in ngspice-45: the sparse solver is picked here", ".options sparse"]


def _control(analyses):
    """The .control block: each analysis is (output node, input source, [(file, vectors)],
    commands before it). The spectra of the k-th noise analysis are ngspice's plot noise(2k+1)."""
    points, start, stop = NOISE_GRID
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
    for k, (output, source, files, before) in enumerate(analyses):
        lines += list(before)
        lines.append(f"noise v({output}) {source} dec {points} {start:g} {stop:g} 1")
        lines.append(f"setplot noise{2 * k + 1}")
        for file, vectors in files:
            lines.append(f"wrdata {file} " + " ".join(vectors))
    return lines + [".endc", ".end"]


def _chunks(vectors, size=24):
    return [vectors[i:i + size] for i in range(0, len(vectors), size)]


def snapshot_deck(corner, band, k, row, inner, devices):
    """The ring alone at snapshot k of its cycle: nodes n1, n2, n3 and the supply vring held by
    sources at row (v(n1), v(n2), v(n3), v(vring)); the stacks' inner nodes given the
    transient's voltages (inner, in the order of INNER_NODES) as first guesses and echoed back
    after the operating point. The noise current into n1 goes through a current-controlled
    source of 1 Ohm (noiseless) to a node. Writes snap_K_tP.dat (every device's density,
    A/sqrt(Hz)) and snap_K_fP.dat (the FinFETs' flicker parts)."""
    lines = _noise_header(corner, f"ring held at snapshot {k} of its cycle, band {band}")
    lines += ["Vdd vdd 0 {vdd}", f"Vring vring 0 dc {row[3]:.6f}",
              "Xring vring band0 band1 band2 band3 out vdd 0 ring"]
    for bit in range(4):
        lines.append(f"Vband{bit} band{bit} 0 " + ("{vdd}" if (band >> bit) & 1 else "0"))
    for number, node in enumerate(RING_NODES):
        lines.append(f"Vh{node} xring.{node} 0 dc {row[number]:.6f}" + (" ac 1" if number == 0 else ""))
    lines.append(".nodeset " + " ".join(f"v(xring.{node})={value:.6f}" for node, value in zip(INNER_NODES, inner)))
    lines += ["* noise current into n1 as a voltage", "Hsense sense 0 Vhn1 1"]
    totals = [device_vector("xring", device) for device in devices]
    flickers = [vector + "_1overf" for vector in totals if vector.startswith("onoise_n.")]
    files = [(f"snap_{k:02d}_t{part}.dat", chunk) for part, chunk in enumerate(_chunks(totals))]
    files += [(f"snap_{k:02d}_f{part}.dat", chunk) for part, chunk in enumerate(_chunks(flickers))]
    check = ["op"] + [f"let inner{i} = v(xring.{node})" for i, node in enumerate(INNER_NODES)]
    check.append("echo OPERATING " + " ".join(f"$&inner{i}" for i in range(len(INNER_NODES))))
    text = "\n".join(lines + _control([("sense", "Vhn1", files, check)])) + "\n"
    deck = spice.Deck(text, corner.folder, f"snap_{k:02d}", tuple(file for file, _ in files))
    return deck, totals, flickers, files


def check_operating_point(log_text, inner, tolerance=0.2):
    """The snapshot's operating point must put the inner nodes near where the transient had
    them: BSIM-CMG's operating point can land on a spurious state (seen: p1 at 0.06 V against
    0.44 V, with a device's inner node at -6 kV), whose noise is meaningless. The tolerance
    allows for the transient's own dips (the stacks' middle nodes go 0.1 V below ground as the
    gates fall)."""
    found = re.search(r"(?m)^OPERATING\s+(.*)$", log_text)
    if not found:
        raise NoiseError("the snapshot's log holds no operating point line")
    try:
        values = np.array([float(field) for field in found[1].split()])
    except ValueError:
        raise NoiseError(f"operating point line not understood: {found[0]!r}") from None
    if values.shape != np.shape(inner):
        raise NoiseError(f"operating point line holds {values.size} values, expected {len(inner)}")
    worst = int(np.argmax(np.abs(values - inner)))
    if abs(values[worst] - inner[worst]) > tolerance:
        raise NoiseError(f"operating point puts {INNER_NODES[worst]} at {values[worst]:.4f} V, the transient "
                         f"at {inner[worst]:.4f} V")


def v2i_deck(corner, vctrl, vring, devices):
    """Bias and V-to-I at the lock point, vctrl from a source and vring held at its mean: the
    noise current of the V-to-I's output (the ring's supply current)."""
    lines = _noise_header(corner, f"V-to-I and bias into vring held at {vring:.4f} V, vctrl {vctrl:.5f} V")
    lines += ["Vdd vdd 0 {vdd}",
              "Xbias iout_cp iout_ugb iout_v2i vdd 0 bias",
              "* the pump's and the buffer's input branches",
              "Ncpin iout_cp iout_cp 0 0 nmos_lvt l=20n nfin=4",
              "Nugbin iout_ugb iout_ugb 0 0 nmos_lvt l=20n nfin=4",
              "Xv2i vctrl iout_v2i 0 vring vdd 0 v2i",
              f"Vctl vctrl 0 dc {vctrl:.6f} ac 1",
              f"Vhr vring 0 dc {vring:.6f}",
              "Hsense sense 0 Vhr 1"]
    vectors = ["onoise_spectrum", "inoise_spectrum"] + [device_vector("xv2i", device) for device in devices]
    files = [(f"v2i_{part}.dat", chunk) for part, chunk in enumerate(_chunks(vectors))]
    text = "\n".join(lines + _control([("sense", "Vctl", files, [])])) + "\n"
    return spice.Deck(text, corner.folder, "v2i_noise", tuple(file for file, _ in files)), vectors


def pump_deck(corner, vctrl):
    """Bias, pump and buffer with UP and DN both on (the lock's reset pulse), vctrl held at the
    lock voltage: the pump's output noise current."""
    lines = _noise_header(corner, f"pump with UP and DN on into vctrl held at {vctrl:.5f} V")
    lines += ["Vdd vdd 0 {vdd}",
              "Xbias icp iugb iv2i vdd 0 bias",
              "* the V-to-I's input branch",
              "Nv2iin iv2i iv2i 0 0 nmos_lvt l=20n nfin=16",
              "Xcp up upb dn dnb boost vctrl vdum icp en vdd 0 cp",
              "Xugb vctrl vdum iugb hold hsel0 hsel1 vlo vmid vhi vctrl vdd 0 ugb",
              "Xladder vlo vmid vhi vdd 0 ladder",
              "Vup up 0 {vdd}", "Vupb upb 0 0", "Vdn dn 0 {vdd}", "Vdnb dnb 0 0",
              "Ven en 0 {vdd}", "Vboost boost 0 0", "Vhold hold 0 0", "Vhsel0 hsel0 0 0", "Vhsel1 hsel1 0 0",
              f"Vhc vctrl 0 dc {vctrl:.6f} ac 1",
              "Hsense sense 0 Vhc 1"]
    files = [("pump.dat", ["onoise_spectrum"])]
    text = "\n".join(lines + _control([("sense", "Vhc", files, [])])) + "\n"
    return spice.Deck(text, corner.folder, "pump_noise", ("pump.dat",))


def filter_deck(corner, parts):
    """The loop filter as measured (parts: R1, C1, C2 and every other branch on vctrl), open at
    vctrl as the idle pump leaves it: R1's noise voltage on vctrl."""
    lines = _noise_header(corner, "loop filter open at vctrl (pump idle)")
    lines += [".subckt noisefilter vctrl",
              f"R1 vctrl z {parts.r1:.6g}", f"C1 z 0 {parts.c1:.6g}", f"C2 vctrl 0 {parts.c2 + parts.c_extra:.6g}"]
    if parts.r_branch > 0:
        lines += [f"Rb vctrl zb {parts.r_branch:.6g}", f"Cb zb 0 {parts.c_branch:.6g}"]
    lines += [".ends noisefilter", "Xf vctrl noisefilter",
              "* a DC path for the operating point, far above every impedance of the filter",
              "Vin in 0 dc 0 ac 1", "Rdc in vctrl 1e15"]
    files = [("filter.dat", ["onoise_spectrum", "onoise_r.xf.r1"])]
    text = "\n".join(lines + _control([("vctrl", "Vin", files, [])])) + "\n"
    return spice.Deck(text, corner.folder, "filter_noise", ("filter.dat",))


def read_spectra(path, names):
    """{name: array} from a wrdata file of a noise plot: a header of names, the first of them
    frequency, then exactly `names`; one row of numbers a frequency. A missing or empty file, a
    wrong header, a short or non-numeric row, or frequencies that do not rise raise
    NoiseError."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such data file (did the noise analysis run?)")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise NoiseError(f"{path}: {max(len(lines) - 1, 0)} data rows, too few")
    header = [name.lower() for name in lines[0].split()]
    if header != ["frequency"] + [name.lower() for name in names]:
        raise NoiseError(f"{path}: header {lines[0].split()}, expected frequency and {list(names)}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise NoiseError(f"{path}: a field is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise NoiseError(f"{path}: rows of {len(header)} numbers expected")
    if not np.all(np.isfinite(data)) or np.any(data[:, 1:] < 0) or np.any(np.diff(data[:, 0]) <= 0):
        raise NoiseError(f"{path}: nan, inf, a negative density or frequencies that do not rise")
    return {name: data[:, column] for column, name in enumerate(header)}


def read_noise(folder, files_and_vectors):
    """{vector: density} and the frequencies from wrdata files of one noise analysis; every file
    must hold the same frequencies."""
    found, frequency = {}, None
    for file, vectors in files_and_vectors:
        data = read_spectra(Path(folder) / file, vectors)
        f = data["frequency"]
        if frequency is None:
            frequency = f
        elif len(f) != len(frequency) or np.any(np.abs(f / frequency - 1) > 1e-6):
            raise NoiseError(f"{file}: its frequencies differ from the analysis's other files")
        for vector in vectors:
            found[vector] = data[vector]
    if frequency is None or frequency[0] <= 0:
        raise NoiseError("no noise spectrum read")
    return frequency, found


def snapshot_voltages(data, edges, first_kick, count=SNAPSHOTS):
    """Rows of v(n1), v(n2), v(n3), v(vring) and the inner nodes at count evenly spaced phases of the last whole
    cycle before the first kick, phase 0 at n1's rising edge (edges: n1's rising edges)."""
    edges = np.asarray(edges, float)
    whole = edges[np.nonzero(edges[1:] < first_kick)[0]]
    if len(whole) == 0:
        raise NoiseError("no whole cycle of the ring before the first kick")
    start = whole[-1]
    period = float(edges[np.searchsorted(edges, start) + 1] - start)
    times = start + period * np.arange(count) / count
    columns = [f"v(xring.{node})" for node in RING_NODES + ("vring",) + INNER_NODES]
    columns[3] = "v(vring)"
    return np.array([[np.interp(t, data["time"], data[column]) for column in columns] for t in times])


# ---------------------------------------------------------------- the ring's phase noise

def snapshot_spectra(folder, count, totals, flickers, f):
    """(flicker (K, D, F), white (K, F)) PSDs in A^2/Hz at offsets f from the snapshot run's
    files: each FinFET's flicker part, and the node's total less every flicker part."""
    flicker, white = [], []
    for k in range(count):
        files = [(f"snap_{k:02d}_t{part}.dat", chunk) for part, chunk in enumerate(_chunks(totals))]
        files += [(f"snap_{k:02d}_f{part}.dat", chunk) for part, chunk in enumerate(_chunks(flickers))]
        grid, found = read_noise(folder, files)
        if grid[0] > f[0] or grid[-1] < f[-1]:
            raise NoiseError(f"snapshot {k}: the noise analysis does not cover {f[0]:g} to {f[-1]:g} Hz")
        device_flicker = np.array([found[vector] ** 2 for vector in flickers])
        total = np.sum([found[vector] ** 2 for vector in totals], axis=0)
        rest = np.maximum(total - device_flicker.sum(axis=0), 0.0)
        flicker.append(log_interp(f, grid, device_flicker))
        white.append(log_interp(f, grid, rest))
    return np.array(flicker), np.array(white)


def _run_with_guesses(make):
    """Run make(guess) with the oscillator bench's first guesses of vring in turn, until the
    operating point converges; returns (log, guess)."""
    for guess in osc.START_GUESSES:
        try:
            return spice.run(make(guess)), guess
        except spice.SpiceError as error:
            if not error.op_failed or guess is osc.START_GUESSES[-1]:
                raise
    raise AssertionError("unreachable")


# ---------------------------------------------------------------- the estimate

class Figures(dict):
    """{figure name: value} as the bench prints them; `spectra` holds the curves for plot():
    offsets (Hz), {source: L(f) in dBc/Hz at 5 GHz, closed loop}, the total, and a label.
    `groups` holds the jitter (ps) of each V-to-I device group and of the bias, and
    `ring_flicker_ps` the ring's flicker alone."""

    spectra = None
    groups = None
    ring_flicker_ps = None


def _edge_series(data):
    series = ring_edges(data)
    return [edges[edges >= osc.T_START] for edges in series]


def jitter_figures(corner, parts, folder, log=print, jobs=2, loop_gain=None, n=N_TARGET,
                   parameters="BSIM-CMG's default noise parameters"):
    """The phase noise at 5 GHz by source and its rms jitter over 10 kHz to 100 MHz at one
    corner point (corner: the netlist of bias, v2i, ring, ladder, tspc2, outbuf, cp, ugb; parts:
    the corner's measured loop). loop_gain(parts, band, vctrl, n, f_hz) is the open loop,
    dewfall.model.loopmodel.loop_gain by default; parameters names the noise parameters in the log.
    Returns Figures; raises NoiseError or SpiceError."""
    if loop_gain is None:
        try:
            from dewfall.model.loopmodel import loop_gain
        except ImportError as error:
            raise NoiseError(f"no open loop to shape the noise with: {error}") from None
    corner = dataclasses.replace(corner, folder=Path(folder))
    netlist = Path(corner.netlist).read_text()
    ring_devices = subckt_devices(netlist, "ring")
    v2i_devices = subckt_devices(netlist, "v2i")
    offsets = offset_grid()
    label = (f"corner {corner.name}, {corner.temp:g} C, {F_TARGET / 1e9:g} GHz (N = {n}); estimate from .noise "
             f"and the ring's impulse sensitivity, on {parameters}")
    log(f"noise: {label} (the kit's model cards leave their noise section empty); a model estimate, not a "
        f"transient measurement: ngspice devices are silent in transient")

    # lock point: the tuning table's band and vctrl, trimmed by one short transistor run
    band, v_table = lock_point(parts, F_TARGET, n)
    kv = parts.tuning.kv(band, v_table, parts.temp)
    _, guess = _run_with_guesses(lambda guess: tune_deck(corner, band, v_table, guess))
    data = measure.read_wrdata(corner.folder / "tune.dat", osc.TUNE_VECTORS)
    f_tuned, _, ends = osc.tuning_point(data, corner.vdd, osc.T_START)
    vctrl = v_table + (F_TARGET - f_tuned) / kv
    log(f"noise: lock point band {band}: the tuning table gives {F_TARGET / 1e9:g} GHz at {v_table:.5f} V; "
        f"transistors (bias, v2i, ring, ladder, tspc2, outbuf) run {f_tuned / 1e9:.4f} GHz there, so vctrl = "
        f"{vctrl:.5f} V (Kv {kv / 1e9:.3f} GHz/V); mean vring {ends['vring']:.4f} V")

    # the kick run beside the .noise runs of the V-to-I, the pump and the filter
    kicks, times = kick_deck(corner, band, vctrl, 1 / F_TARGET, guess)
    v2i, v2i_vectors = v2i_deck(corner, vctrl, ends["vring"], v2i_devices)
    v2i_files = [(f"v2i_{part}.dat", chunk) for part, chunk in enumerate(_chunks(v2i_vectors))]
    results = spice.run_many([kicks, v2i, pump_deck(corner, vctrl), filter_deck(corner, parts)], workers=jobs,
                             keep_going=True)
    for result in results[1:]:
        if isinstance(result, spice.SpiceError):
            raise result
    if isinstance(results[0], spice.SpiceError):
        # the trimmed vctrl can need another first guess than the tuning run (seen at ff, 110 C)
        if not results[0].op_failed:
            raise results[0]
        _, again = _run_with_guesses(lambda guess: kick_deck(corner, band, vctrl, 1 / F_TARGET, guess)[0])
        log(f"noise: the kick run's operating point needed the first guess vring = {again}")

    data = measure.read_wrdata(corner.folder / "kicks.dat", KICK_VECTORS)
    series = _edge_series(data)
    centres = times + KICK_EDGE
    phases, shifts, residual = kick_response(series, centres, KICK_CHARGE, KICK_SETTLE)
    f_ring = 1 / float(np.median(np.diff(series[0])))
    _, gamma = on_grid(phases, shifts, SNAPSHOTS)
    ordered = np.sort(phases)
    spread = np.diff(np.concatenate([ordered, ordered[:1] + 2 * np.pi]))
    log(f"noise: impulse sensitivity: {KICKS} kicks of {KICK_CHARGE * 1e15:g} fC into ring node n1, one every "
        f"{KICK_SPACING} cycles, ring at {f_ring / 1e9:.4f} GHz (transistors, noiseless transient); largest gap "
        f"between kick phases {np.max(spread) / (2 * np.pi) * 360:.1f} deg; edges fitted with the drift and one step a "
        f"kick to {residual * 1e15:.2f} fs rms")
    log(f"noise: phase shift per charge: mean {np.mean(gamma) * 1e-15:+.5f}, rms {np.sqrt(np.mean(gamma ** 2)) * 1e-15:.5f}, "
        f"largest {np.max(gamma) * 1e-15:+.5f}, smallest {np.min(gamma) * 1e-15:+.5f} rad/fC")

    # the ring held at the snapshots of its cycle
    rows = snapshot_voltages(data, series[0], times[0])
    made = [snapshot_deck(corner, band, k, row[:4], row[4:], ring_devices) for k, row in enumerate(rows)]
    logs = spice.run_many([deck for deck, *_ in made], workers=jobs)
    for text, row in zip(logs, rows):
        check_operating_point(text, row[4:])
    _, totals, flickers, _ = made[0]
    flicker, white = snapshot_spectra(corner.folder, len(rows), totals, flickers, offsets)
    ring_open = ring_phase_psd(offsets, gamma, flicker, white)
    ring_white = ring_phase_psd(offsets, gamma, np.zeros_like(flicker), white)
    i = int(np.argmin(np.abs(offsets - 1e6)))
    log(f"noise: free-running ring at 1 MHz: {10 * np.log10(ring_open[i] / 2):.1f} dBc/Hz, of which white noise "
        f"(through Gamma rms) {10 * np.log10(ring_white[i] / 2):.1f} and flicker (through Gamma dc) "
        f"{10 * np.log10(max(ring_open[i] - ring_white[i], 1e-300) / 2):.1f}; {len(rows)} snapshots, "
        f"{flicker.shape[1]} FinFETs")

    # V-to-I and bias into the ring's current
    frequency, found = read_noise(corner.folder, v2i_files)
    gain = found["onoise_spectrum"][0] / found["inoise_spectrum"][0]
    own = np.sum([found[vector] ** 2 for vector in v2i_vectors[2:]], axis=0)
    rest = np.maximum(found["onoise_spectrum"] ** 2 - own, 0.0)
    per_ampere = kv / gain
    open_phase = lambda psd: frequency_noise_to_phase(offsets, per_ampere ** 2 * log_interp(
        offsets, frequency, np.maximum(psd, 1e-300)))
    v2i_open = open_phase(own)
    bias_open = open_phase(rest)
    group_open = {group: open_phase(np.sum([found[device_vector("xv2i", device)] ** 2 for device in members], axis=0))
                  for group, members in device_groups(v2i_devices).items() if members}
    log(f"noise: V-to-I: {gain * 1e3:.4f} mA/V into vring, so {per_ampere / 1e12:.4f} GHz/mA; its output noise "
        f"{np.sqrt(np.interp(1e6, frequency, own + rest)) * 1e12:.3f} pA/sqrt(Hz) at 1 MHz, of which the bias "
        f"{np.sqrt(np.interp(1e6, frequency, rest)) * 1e12:.3f}")

    # pump: on for the reset pulse of each reference period
    frequency, found = read_noise(corner.folder, [("pump.dat", ["onoise_spectrum"])])
    up, dn = parts.icp(vctrl)
    icp = (up + dn) / 2
    duty = parts.pfd_reset * parts.f_ref
    pump_in = duty * log_interp(offsets, frequency, found["onoise_spectrum"] ** 2) * (2 * np.pi / icp) ** 2
    log(f"noise: pump with UP and DN on: {np.sqrt(np.interp(1e6, frequency, found['onoise_spectrum'] ** 2)) * 1e12:.3f} "
        f"pA/sqrt(Hz) at 1 MHz, on for {parts.pfd_reset * 1e12:.1f} ps of each period (duty {duty:.4f}); Icp {icp * 1e6:.2f} uA")

    # R1 on vctrl, the pump idle
    frequency, found = read_noise(corner.folder, [("filter.dat", ["onoise_spectrum", "onoise_r.xf.r1"])])
    r1_open = (kv / offsets) ** 2 * log_interp(offsets, frequency, found["onoise_r.xf.r1"] ** 2)

    edge_in = edge_floor_psd(offsets, EDGE_JITTER_FLOOR, parts.f_ref)
    log(f"noise: PFD and dividers: a stated floor of {EDGE_JITTER_FLOOR * 1e15:.0f} fs rms white timing noise on each "
        f"compared edge (not simulated)")

    # closed loop
    loop = loop_gain(parts, band, vctrl, n, offsets)
    at_oscillator, at_input = closed_loop(loop, n)
    phase = {"ring": ring_open * at_oscillator, "v2i": v2i_open * at_oscillator, "bias": bias_open * at_oscillator,
             "pump": pump_in * at_input, "r1": r1_open * at_oscillator, "pfd_div": edge_in * at_input}
    total = np.sum(list(phase.values()), axis=0)
    to_dbc = lambda psd: 10 * np.log10(np.maximum(psd, 1e-300) / 2)
    figures = Figures()
    figures["jitter_rms_ps"] = jitter_rms(offsets, to_dbc(total)) * 1e12
    for source in SOURCES:
        figures[f"jitter_{source}_ps"] = jitter_rms(offsets, to_dbc(phase[source])) * 1e12
    figures.spectra = {"offsets": offsets, "sources": {source: to_dbc(psd) for source, psd in phase.items()},
                       "total": to_dbc(total), "ring_free": to_dbc(ring_open), "label": label}
    for mark in (1e5, 1e6, 1e7):
        i = int(np.argmin(np.abs(offsets - mark)))
        log(f"noise: L({mark / 1e6:g} MHz) = {to_dbc(total)[i]:.1f} dBc/Hz closed loop; free-running ring "
            f"{to_dbc(ring_open)[i]:.1f} dBc/Hz")
    log("noise: rms jitter 10 kHz to 100 MHz at 5 GHz by source (ps; model estimate from .noise and the impulse "
        f"sensitivity function, on {parameters}): "
        + ", ".join(f"{source} {figures[f'jitter_{source}_ps']:.3f}" for source in SOURCES))

    # shares of the V-to-I's device groups and of the ring's flicker, closed loop
    figures.groups = {group: jitter_rms(offsets, to_dbc(psd * at_oscillator)) * 1e12 for group, psd in group_open.items()}
    figures.groups["bias"] = figures["jitter_bias_ps"]
    both = math.hypot(figures["jitter_v2i_ps"], figures["jitter_bias_ps"])
    log(f"noise: V-to-I and bias {both:.3f} ps, by device group (ps, each alone through the closed loop): "
        + ", ".join(f"{group} {value:.3f}" for group, value in sorted(figures.groups.items(), key=lambda item: -item[1])))
    ring_flicker = np.maximum(ring_open - ring_white, 0.0) * at_oscillator
    figures.ring_flicker_ps = jitter_rms(offsets, to_dbc(ring_flicker)) * 1e12
    log(f"noise: the ring's own flicker {figures.ring_flicker_ps:.3f} ps of its {figures['jitter_ring_ps']:.3f} ps "
        f"(white {jitter_rms(offsets, to_dbc(ring_white * at_oscillator)) * 1e12:.3f} ps)")
    return figures


def plot(png_path, result, note=""):
    """Phase noise by source at 5 GHz, closed loop, as a small PNG; note (the run that made it)
    goes in the footer."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    spectra = getattr(result, "spectra", None)
    if not spectra:
        raise NoiseError("the result holds no spectra to plot")
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    offsets = spectra["offsets"]
    for source, curve in spectra["sources"].items():
        axes.semilogx(offsets, curve, linewidth=1, label=f"{source} {result[f'jitter_{source}_ps']:.2f} ps")
    axes.semilogx(offsets, spectra["ring_free"], ":", color="0.5", linewidth=1, label="ring, free-running")
    axes.semilogx(offsets, spectra["total"], "k", linewidth=1.6, label=f"total {result['jitter_rms_ps']:.2f} ps rms")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) at 5 GHz (dBc/Hz)")
    axes.set_title(spectra["label"].split(";")[0] + ", closed loop", fontsize=8)
    low = np.floor(np.min(spectra["total"]) / 10) * 10 - 30
    axes.set_ylim(low, max(np.max(spectra["total"]), np.max(spectra["ring_free"][offsets >= 1e5])) + 10)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    footer = "model estimate on BSIM-CMG's default noise parameters" + (f"; {note}" if note else "")
    figure.text(0.99, 0.01, footer, fontsize=6, ha="right")
    figure.tight_layout()
    Path(png_path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png_path)


# ---------------------------------------------------------------- outside the sign-off run

def scaled_flicker_header(header_text, factor, folder):
    """The corner's header with every model card it includes given BSIM-CMG's default flicker
    parameters times factor; the cards' copies are written into folder. The kit's cards leave
    their noise section empty, and a card that sets a flicker parameter of its own raises
    NoiseError (it would not be scaled)."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    scaled = " ".join(f"{name} = {value * factor:.6g}" for name, value in FLICKER_DEFAULTS.items())
    lines, count = [], 0
    for line in header_text.splitlines():
        found = re.match(r'\s*\.include\s+"?([^"\s]+\.pm)"?\s*$', line, re.I)
        if not found:
            lines.append(line)
            continue
        card = Path(found[1]).read_text()
        if re.search(r"(?im)^\+.*\bnoi[abc]\s*=", card):
            raise NoiseError(f"{found[1]} sets a flicker parameter of its own")
        card, models = re.subn(r"(?im)^(\.model\s+\S+\s+bsimcmg\S*.*)$", rf"\1\n+{scaled}", card)
        if not models:
            raise NoiseError(f"{found[1]} holds no BSIM-CMG model card")
        copy = folder / f"flicker_{factor:g}x_{Path(found[1]).name}"
        copy.write_text(card)
        lines.append(f'.include "{copy}"')
        count += models
    if not count:
        raise NoiseError("the header includes no model file (.pm)")
    return "\n".join(lines) + "\n"


def point_corner(run_folder, folder, header=None):
    """(corner, parts) of a blocks bench's point from its folder (header.spice, cells.spice,
    parts.json), to run in folder, with another header if given."""
    from dewfall import loopparts

    run_folder, folder = Path(run_folder).resolve(), Path(folder).resolve()
    parts = loopparts.load_parts(run_folder / "parts.json")[0]
    header_path = run_folder / "header.spice"
    text = header_path.read_text()
    process = re.search(r"(?im)^\.include\s.*7nm_(\w+)\.pm", text)
    values = dict(re.findall(r"(?im)^\.param\s+(\w+)\s*=\s*(\S+)", text))
    corner_params = {name: float(values[name]) for name in ("rscale", "cscale", "cwire", "vt_sigma") if name in values}
    folder.mkdir(parents=True, exist_ok=True)
    if header is not None:
        header_path = folder / "header.spice"
        header_path.write_text(header)
    corner = spice.Corner(parts.corner, process[1].lower() if process else parts.corner, parts.vdd, parts.temp,
                          corner_params, header_path, run_folder / "cells.spice", folder)
    return corner, parts


def flicker_study(run_folder, out, factors=FLICKER_FACTORS, jobs=2, log=print):
    """The jitter at one blocks bench point with BSIM-CMG's flicker parameters scaled by each
    factor: rows of (factor, figures)."""
    rows = []
    for factor in factors:
        folder = Path(out) / f"flicker_{factor:g}x"
        header = scaled_flicker_header((Path(run_folder) / "header.spice").read_text(), factor, folder)
        corner, parts = point_corner(run_folder, folder, header)
        log(f"noise: flicker parameters x{factor:g} of BSIM-CMG's defaults ({folder})")
        found = jitter_figures(corner, parts, folder, log=log, jobs=jobs,
                               parameters=f"BSIM-CMG's flicker parameters x{factor:g} (thermal at default)")
        rows.append((factor, found))
    return rows


def flicker_table(rows, label):
    """The study's rows as a Markdown table."""
    lines = [f"Jitter with BSIM-CMG's flicker parameters (NOIA, NOIB, NOIC) scaled, {label}. Model estimate "
             "from .noise and the impulse sensitivity function, closed loop, 10 kHz to 100 MHz at 5 GHz.", "",
             "| flicker | jitter (ps) | V-to-I and bias (ps) | ring (ps) | ring's own flicker (ps) | pump (ps) | R1 (ps) |",
             "|---|---|---|---|---|---|---|"]
    for factor, found in rows:
        lines.append(f"| x{factor:g} | {found['jitter_rms_ps']:.3f} | "
                     f"{math.hypot(found['jitter_v2i_ps'], found['jitter_bias_ps']):.3f} | {found['jitter_ring_ps']:.3f} | "
                     f"{found.ring_flicker_ps:.3f} | {found['jitter_pump_ps']:.3f} | {found['jitter_r1_ps']:.3f} |")
    return "\n".join(lines) + "\n"


def kit_startup(folder):
    """Outside the sign-off command, ngspice's start-up file that loads the kit's FinFET model
    (as the command writes it for its benches), in folder; a start-up file already set stays."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return
    if not os.environ.get("PDK_ROOT"):
        raise NoiseError("PDK_ROOT is not set: the runs outside the sign-off command need the ASAP7 kit")
    osdi = Path(os.environ["PDK_ROOT"]) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not osdi.is_file():
        raise NoiseError(f"the kit's FinFET model is not at {osdi} (PDK_ROOT)")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nosdi {osdi}\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)


def main(argv=None):
    import sys

    argv = sys.argv[1:] if argv is None else argv
    usage = ("usage: python3 -m dewfall.noise plot BLOCKS_POINT_FOLDER PNG OUT\n"
             "       python3 -m dewfall.noise flicker BLOCKS_POINT_FOLDER OUT")
    if len(argv) not in (3, 4) or argv[0] not in ("plot", "flicker") or (argv[0] == "plot") != (len(argv) == 4):
        print(usage, file=sys.stderr)
        return 2
    try:
        kit_startup(Path(argv[-1]) / "spice")
        if argv[0] == "plot":
            corner, parts = point_corner(argv[1], argv[3])
            note = f"blocks bench point {Path(argv[1]).resolve().name}, rerun by dewfall.noise"
            plot(argv[2], jitter_figures(corner, parts, argv[3], jobs=spice.jobs()), note)
            return 0
        rows = flicker_study(argv[1], argv[2], jobs=spice.jobs())
        table = flicker_table(rows, f"blocks bench point {argv[1]}")
        Path(argv[2], "flicker.md").write_text(table)
        print(table)
    except (spice.SpiceError, ValueError, OSError) as error:
        print(f"noise: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
