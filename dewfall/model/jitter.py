"""Phase noise and rms jitter through the sampled loop, from each source's spectrum."""

import math

import numpy as np

F_TARGET = 5e9
N_TARGET = 20
F_LOW, F_HIGH = 1e4, 1e8            # integration band of the jitter row
POINTS_PER_DECADE = 40              # grid of the phase-noise estimate
RING_NODE_COUNT = 3

# PFD and dividers: a stated floor, not a simulation
EDGE_JITTER_FLOOR = 100e-15         # rms white timing noise of each path (ref, div) per edge


class NoiseError(ValueError):
    """An input from which the estimate cannot be made."""


# ---------------------------------------------------------------- spectra and integration

def integrate_power_law(f, psd):
    """Integral of a PSD given at rising frequencies, each segment taken as a power law."""
    f, psd = np.asarray(f, float), np.asarray(psd, float)
    if f.ndim != 1 or f.shape != psd.shape or len(f) < 2:
        raise NoiseError("frequency and PSD must be equal-length lists of two points or more")
    if not np.all(np.isfinite(psd)) or np.any(psd < 0) or np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise NoiseError("the PSD must be finite and not negative, on positive rising frequencies")
    total = 0.0
    for f1, f2, s1, s2 in zip(f[:-1], f[1:], psd[:-1], psd[1:]):
        if s1 == 0 or s2 == 0:
            total += (s1 + s2) / 2 * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def jitter_rms(f, l_dbc, f_carrier=F_TARGET, f_low=F_LOW, f_high=F_HIGH):
    """rms jitter (s) of a phase noise L(f) in dBc/Hz (single sideband), integrated over
    f_low..f_high: sqrt(2 int L df) / (2 pi f_carrier)."""
    f, l_dbc = np.asarray(f, float), np.asarray(l_dbc, float)
    if f.size < 2 or f[0] > f_low * (1 + 1e-9) or f[-1] < f_high * (1 - 1e-9):
        raise NoiseError(f"the spectrum must cover {f_low:g} to {f_high:g} Hz")
    inside = (f >= f_low * (1 - 1e-9)) & (f <= f_high * (1 + 1e-9))
    phase_power = integrate_power_law(f[inside], 2 * 10 ** (l_dbc[inside] / 10))
    return math.sqrt(phase_power) / (2 * math.pi * f_carrier)


def offset_grid(f_low=F_LOW, f_high=F_HIGH, per_decade=POINTS_PER_DECADE):
    decades = math.log10(f_high / f_low)
    return np.logspace(math.log10(f_low), math.log10(f_high), int(round(decades * per_decade)) + 1)


def log_interp(f_new, f, values):
    """Values (positive, last axis over f) at f_new, linear in log-log."""
    values = np.maximum(np.asarray(values, float), 1e-300)
    flat = values.reshape(-1, values.shape[-1])
    out = np.array([np.exp(np.interp(np.log(f_new), np.log(f), np.log(row))) for row in flat])
    return out.reshape(values.shape[:-1] + (len(f_new),))


# ---------------------------------------------------------------- the ring's phase noise

def ring_phase_psd(f, gamma, flicker, thermal, nodes=RING_NODE_COUNT):
    """One-sided phase PSD (rad^2/Hz) of the free-running ring at offsets f, in the manner of
    *A General Theory of Phase Noise in Electrical Oscillators* (Hajimiri and Lee, sections III
    and IV). We kick node n1 alone and take the noise into n1 alone; the three stages are alike,
    so the other two nodes add the same again each (nodes = 3).

    gamma: phase shift per charge (rad/C) at K evenly spaced phases. flicker: (K, D, F) flicker
    PSD (A^2/Hz) of each device into the node at each phase and offset; thermal: (K, F) the
    node's white PSD at each phase. Each device's flicker is one process whose size follows its
    bias over the cycle, so it reaches the phase through the cycle's mean of gamma times its
    amplitude; white noise reaches it through the mean square (the theory's Gamma_dc and
    Gamma_rms). The nodes are alike and independent.
    """
    f = np.asarray(f, float)
    gamma = np.asarray(gamma, float)
    flicker, thermal = np.asarray(flicker, float), np.asarray(thermal, float)
    if flicker.ndim != 3 or flicker.shape[0] != len(gamma) or flicker.shape[2] != len(f):
        raise NoiseError(f"flicker PSD has shape {flicker.shape}, expected ({len(gamma)}, devices, {len(f)})")
    if thermal.shape != (len(gamma), len(f)):
        raise NoiseError(f"white PSD has shape {thermal.shape}, expected ({len(gamma)}, {len(f)})")
    if np.any(flicker < 0) or np.any(thermal < 0) or not np.all(np.isfinite(gamma)):
        raise NoiseError("a negative PSD or a gamma that is not finite")
    upconverted = np.sum(np.mean(gamma[:, None, None] * np.sqrt(flicker), axis=0) ** 2, axis=0)
    white = np.mean(gamma[:, None] ** 2 * thermal, axis=0)
    return nodes * (upconverted + white) / (2 * np.pi * f) ** 2


# ---------------------------------------------------------------- the loop's shaping

def closed_loop(loop, n):
    """(|1/(1+L)|^2, |N L/(1+L)|^2): the shaping of noise that enters at the oscillator and of
    noise that enters at the input (reference phase), from the open loop L at each offset."""
    loop = np.asarray(loop, complex)
    if not np.all(np.isfinite(loop)):
        raise NoiseError("the open loop gain is not finite")
    return np.abs(1 / (1 + loop)) ** 2, np.abs(n * loop / (1 + loop)) ** 2


def frequency_noise_to_phase(f, psd_hz2):
    """Phase PSD (rad^2/Hz) of a frequency noise (Hz^2/Hz): S_phi = S_f / f^2."""
    return np.asarray(psd_hz2, float) / np.asarray(f, float) ** 2


def edge_floor_psd(f, sigma=EDGE_JITTER_FLOOR, f_ref=250e6):
    """Input phase PSD (rad^2/Hz, reference phase) of white timing noise sigma (s rms) on each
    of the two edges that the PFD compares, sampled once a reference period."""
    return np.full(len(f), (2 * np.pi * f_ref) ** 2 * 4 * sigma ** 2 / f_ref)


# ---------------------------------------------------------------- the lock point

def lock_point(parts, target=F_TARGET, n=N_TARGET):
    """(band, vctrl) that give target at the parts' temperature: of the bands whose window
    vlo..vhi holds it, the one whose vctrl lies nearest vmid."""
    from scipy.optimize import brentq

    found = []
    for band in parts.tuning.bands:
        low, high = (parts.tuning.f(band, v, parts.temp) for v in (parts.vlo, parts.vhi))
        if low <= target <= high:
            v = brentq(lambda v: parts.tuning.f(band, v, parts.temp) - target, parts.vlo, parts.vhi, xtol=1e-7)
            found.append((abs(v - parts.vmid), band, v))
    if not found:
        raise NoiseError(f"no band of the tuning holds {target / 1e9:g} GHz within vlo..vhi at {parts.temp:g} C")
    _, band, v = min(found)
    return band, v
