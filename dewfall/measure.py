"""Measurements on ngspice waveforms: the figures that the benches print.

Every function works on plain numpy arrays of time (s) and value, and raises on an input that it
cannot measure rather than return a number that was not there. The definitions are those of the
architecture document (*dewfall-synth: architecture and budgets*, "Benches and sign-off").
"""

from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform or data file from which the asked figure cannot be taken."""


# ---------------------------------------------------------------- ngspice wrdata output

def read_wrdata(path, names=None):
    """Read a file written by ngspice `wrdata` with `set wr_singlescale` and `set wr_vecnames`.

    The first line holds the vector names, the first of them `time`; every other line holds one
    number per name. Returns {name: array}. With `names`, the vectors after `time` must be exactly
    those, in that order (ngspice writes them in the order asked). A missing or empty file, a wrong
    header, a short or non-numeric row, or time that runs backwards raises MeasureError.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such data file (did the simulation run?)")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty data file")
    header = lines[0].split()
    if header[0].lower() != "time" or len(header) < 2:
        raise MeasureError(f"{path}: header {lines[0].strip()!r} does not start with time and a vector")
    if names is not None and [name.lower() for name in header[1:]] != [name.lower() for name in names]:
        raise MeasureError(f"{path}: header holds {header[1:]}, expected {list(names)}")
    if len(lines) < 3:
        raise MeasureError(f"{path}: {len(lines) - 1} data rows, too few to measure")
    data = np.empty((len(lines) - 1, len(header)))
    for row, line in enumerate(lines[1:]):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}, line {row + 2}: {len(fields)} fields, expected {len(header)}")
        try:
            data[row] = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}, line {row + 2}: not a number in {line.strip()!r}") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: nan or inf in the data")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards (two runs written to one file?)")
    return {name: data[:, column] for column, name in enumerate(header)}


def read_raw_point(path, t):
    """(time, {vector: value}) of the last point at or before t in a binary raw file written by
    ngspice's `write` after a transient. A missing or garbled file, or no point at or before t,
    raises MeasureError."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file (did the simulation run?)")
    blob = path.read_bytes()
    mark = blob.find(b"Binary:\n")
    if mark < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    lines = blob[:mark].decode(errors="replace").splitlines()
    fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith("\t"))
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        first = lines.index("Variables:") + 1
        names = [lines[first + k].split()[1] for k in range(count)]
    except (KeyError, ValueError, IndexError):
        raise MeasureError(f"{path}: garbled header") from None
    if "complex" in fields.get("Flags", "") or names[0] != "time":
        raise MeasureError(f"{path}: not a real transient (flags {fields.get('Flags', '').strip()!r}, "
                           f"first vector {names[0]!r})")
    body = blob[mark + len(b"Binary:\n"):]
    if len(body) != 8 * count * points or points == 0:
        raise MeasureError(f"{path}: {len(body)} bytes of data for {points} points of {count} vectors")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    before = np.flatnonzero(data[:, 0] <= t)
    if len(before) == 0:
        raise MeasureError(f"{path}: no point at or before {t * 1e9:.4f} ns (first at {data[0, 0] * 1e9:.4f} ns)")
    row = data[before[-1]]
    if not np.all(np.isfinite(row)):
        raise MeasureError(f"{path}: nan or inf at {row[0] * 1e9:.4f} ns")
    return float(row[0]), dict(zip(names[1:], (float(value) for value in row[1:])))


# ---------------------------------------------------------------- edges, frequency, phase

def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, by linear interpolation between samples.

    edge = "rise" (v goes from below level to at or above it) or "fall" (from above to at or
    below). A sample exactly at the level counts once, on the step that reaches it.
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasureError("time and value must be one-dimensional arrays of one length")
    before, after = v[:-1], v[1:]
    if edge == "rise":
        hit = (before < level) & (after >= level)
    elif edge == "fall":
        hit = (before > level) & (after <= level)
    else:
        raise ValueError(f"edge is 'rise' or 'fall', not {edge!r}")
    i = np.nonzero(hit)[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def frequency(t, v, level, t_from=None, t_to=None, min_cycles=8):
    """Frequency (Hz) from the rising crossings of level inside [t_from, t_to].

    f = (n - 1) / (t_n - t_1) over the n crossings in the window, i.e. the mean period over whole
    cycles. Fewer than min_cycles whole cycles in the window raises MeasureError.
    """
    edges = crossings(t, v, level, "rise")
    t_from = -np.inf if t_from is None else t_from
    t_to = np.inf if t_to is None else t_to
    edges = edges[(edges >= t_from) & (edges <= t_to)]
    if len(edges) - 1 < max(min_cycles, 1):
        raise MeasureError(f"{len(edges) - 1} whole cycles in the window, need {min_cycles}")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def period(t, v, level, t_from=None, t_to=None, min_cycles=8):
    """Mean period (s) over the window: 1 / frequency."""
    return 1.0 / frequency(t, v, level, t_from, t_to, min_cycles)


def duty_cycle(t, v, level, t_from=None, t_to=None, min_cycles=8):
    """Share of each period spent above level, averaged over the whole cycles in the window."""
    rises, falls = crossings(t, v, level, "rise"), crossings(t, v, level, "fall")
    t_from = -np.inf if t_from is None else t_from
    t_to = np.inf if t_to is None else t_to
    rises = rises[(rises >= t_from) & (rises <= t_to)]
    if len(rises) - 1 < max(min_cycles, 1):
        raise MeasureError(f"{len(rises) - 1} whole cycles in the window, need {min_cycles}")
    high = []
    for start, end in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > start) & (falls < end)]
        if len(fall) != 1:
            raise MeasureError(f"{len(fall)} falling crossings in the cycle from {start:.4e} s")
        high.append((fall[0] - start) / (end - start))
    return float(np.mean(high))


def phase_errors(t_ref, t_div):
    """Phase error at the PFD for each reference edge: t(div rising) - t(ref rising), in seconds.

    Each ref edge is paired with the nearest div edge, so a div that lags gives a positive error.
    """
    t_ref, t_div = np.asarray(t_ref, float), np.asarray(t_div, float)
    if len(t_ref) == 0 or len(t_div) == 0:
        raise MeasureError("no reference or no divided edges to pair")
    nearest = np.abs(t_div[None, :] - t_ref[:, None]).argmin(axis=1)
    return t_div[nearest] - t_ref


def time_average(t, v, t_from, t_to):
    """Mean of v over [t_from, t_to] by the trapezoid rule on the samples (v interpolated
    linearly at the window's ends)."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if not t[0] <= t_from < t_to <= t[-1]:
        raise MeasureError(f"window {t_from:.4e} to {t_to:.4e} s is not inside the run, {t[0]:.4e} to {t[-1]:.4e} s")
    grid = np.concatenate([[t_from], t[(t > t_from) & (t < t_to)], [t_to]])
    w = np.interp(grid, t, v)
    return float(np.sum((w[1:] + w[:-1]) * np.diff(grid)) / 2 / (t_to - t_from))


def average_power(t, current, voltage, t_from, t_to):
    """Mean of voltage * current over [t_from, t_to] (W).

    current is the current that the supply delivers (positive when it feeds the circuit; for an
    ngspice source that is -i(vsource)). voltage is an array or one number.
    """
    t, current = np.asarray(t, float), np.asarray(current, float)
    voltage = np.broadcast_to(np.asarray(voltage, float), t.shape)
    return time_average(t, current * voltage, t_from, t_to)


# ---------------------------------------------------------------- tuning curves and bands

def kv(v_tune, f_tune, v_at):
    """Oscillator gain df/dv (Hz/V) at v_at from a tuning curve.

    A parabola through the points (a line through two) differentiated at v_at. With three points
    and v_at midway between the outer two, that is (f3 - f1) / (v3 - v1).
    """
    v_tune, f_tune = np.asarray(v_tune, float), np.asarray(f_tune, float)
    if len(v_tune) < 2 or len(v_tune) != len(f_tune) or len(set(v_tune)) != len(v_tune):
        raise MeasureError("a tuning curve needs two or more points at distinct voltages")
    fit = np.polyfit(v_tune, f_tune, min(2, len(v_tune) - 1))
    return float(np.polyval(np.polyder(fit), v_at))


def kv_over_f(v_tune, f_tune, v_at):
    """Kv / f (1/V) at v_at: the gain over the frequency there, from the same parabola."""
    v_tune, f_tune = np.asarray(v_tune, float), np.asarray(f_tune, float)
    fit = np.polyfit(v_tune, f_tune, min(2, len(v_tune) - 1))
    return kv(v_tune, f_tune, v_at) / float(np.polyval(fit, v_at))


def band_figures(f_table):
    """The band plan's figures from f_table[b] = (f(b, vlo), f(b, vmid), f(b, vhi)), b = 0..15.

    f_lowest = f(0, vlo); f_highest = f(15, vhi);
    overlap_pct[b] = 100 * [f(b, vhi) - f(b+1, vlo)] / [f(b+1, vmid) - f(b, vmid)], b = 0..14;
    overlap_min_pct is the smallest of them and overlap_min_band its b.
    A step that does not rise (f(b+1, vmid) <= f(b, vmid)) raises: the overlap has no meaning there.
    """
    f = np.asarray(f_table, float)
    if f.ndim != 2 or f.shape[1] != 3 or f.shape[0] < 2:
        raise MeasureError(f"a band table is (bands, 3) of vlo, vmid, vhi; got shape {f.shape}")
    step = f[1:, 1] - f[:-1, 1]
    if np.any(step <= 0):
        b = int(np.nonzero(step <= 0)[0][0])
        raise MeasureError(f"band {b + 1} is not faster than band {b} at vmid")
    overlap = 100.0 * (f[:-1, 2] - f[1:, 0]) / step
    worst = int(np.argmin(overlap))
    return {"f_lowest": f[0, 0], "f_highest": f[-1, 2], "overlap_pct": overlap,
            "overlap_min_pct": float(overlap[worst]), "overlap_min_band": worst}


# ---------------------------------------------------------------- band steps

def _line(t, k):
    """Least-squares cycle count k = a + f t: returns (a, f)."""
    f, a = np.polyfit(t, k, 1)
    return a, f


def step_excursion(edges, t_step, t_before, t_after, t_end=np.inf, min_cycles=8):
    """Phase excursion (rad) of an oscillator beyond that of an ideal frequency step at t_step.

    edges are the oscillator's rising crossings, one a cycle. The ideal step runs at the
    frequency fitted to the edges in [t_before, t_step) up to t_step and at the frequency fitted
    to the edges in [t_after, t_end) from there on, with continuous phase. The excursion is the
    largest |2 pi (k - k_ideal(t_k))| over the edges in [t_step, t_end); a lasting phase offset
    counts as well as a transient. Fewer than min_cycles whole cycles in either fit raises
    MeasureError. Returns (excursion, f_before, f_after).

    Where in its cycle a real oscillator takes the step moves its next edge by up to about
    2 pi |f_after - f_before| / f_before rad against the ideal step; smaller excursions are
    within that resolution.
    """
    edges = np.asarray(edges, float)
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times must rise")
    k = np.arange(len(edges), dtype=float)
    before = (edges >= t_before) & (edges < t_step)
    after = (edges >= t_after) & (edges < t_end)
    if not t_before < t_step <= t_after < t_end:
        raise MeasureError("the windows must run t_before < t_step <= t_after < t_end")
    if before.sum() - 1 < min_cycles or after.sum() - 1 < min_cycles:
        raise MeasureError(f"{before.sum() - 1} cycles before and {after.sum() - 1} after the step, need {min_cycles}")
    a1, f1 = _line(edges[before], k[before])
    _, f2 = _line(edges[after], k[after])
    late = (edges >= t_step) & (edges < t_end)
    ideal = a1 + f1 * t_step + f2 * (edges[late] - t_step)
    return float(np.max(np.abs(2 * np.pi * (k[late] - ideal)))), f1, f2
