"""Sampled z-domain model of the charge-pump loop, from the parts measured at one corner.

The PFD samples the phase error once a reference period, and the pump puts a charge
Q_k = Icp T theta_k / 2 pi onto vctrl. Each such charge is taken as an impulse, so the open
loop is the impulse-invariant transform of the continuous path from pump charge to divided
phase,

    H(s) = Icp Kv Z(s) / (N s)
    L(z) = T sum_{m >= 1} h(mT) z^-m

where Z(s) is every branch on vctrl in parallel (C2 and c_extra, R1 + C1, r_branch + c_branch)
and Kv is in Hz/V. The charge of cycle k is seen at the sample of cycle k + 1, which puts the
sampling lag into L(z): about pi f / f_ref at f when R1 C2 is far shorter than the reference
period, and less when the two are close, as here (3.6 ns against 4 ns at typical).

In lock the ring runs at N f_ref wherever vctrl sits, so Kv at a window position is the tuning
table's Kv/f there times N f_ref (lock_kv). A window position stands for the temperature at
which the band's curve puts the target there; the table's own frequency at that point is not a
lock point. Kv/N is then (Kv/f) f_ref, the same for every N.
"""

import dataclasses
import math
import warnings

import control
import numpy as np
import scipy.linalg

NS = (16, 20, 24)
PASSIVE_FACTORS = (0.85, 1.0, 1.15)
WINDOW = ("vlo", "vmid", "vhi")
PUMPS = ("up", "dn")
VALID_FRACTION = 0.1     # bandwidth over f_ref above which the sampled model is not used


class ModelError(ValueError):
    """Parts that the model cannot use, or a loop outside the sampled model's validity."""


# ---------------------------------------------------------------- checks

def _positive(name, value):
    if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value) or value <= 0:
        raise ModelError(f"{name} = {value!r}: must be a positive finite number")


def check_parts(parts):
    """Refuse parts that no loop could be built from."""
    for name in ("r1", "c1", "c2", "f_ref", "vdd", "boost_ratio"):
        _positive(name, getattr(parts, name))
    for name in ("c_extra", "r_branch", "c_branch"):
        value = getattr(parts, name)
        if not math.isfinite(value) or value < 0:
            raise ModelError(f"{name} = {value!r}: must be zero or positive")
    if (parts.r_branch > 0) != (parts.c_branch > 0):
        raise ModelError(f"series branch {parts.r_branch!r} Ohm, {parts.c_branch!r} F: give both or neither")
    if not parts.vlo < parts.vmid < parts.vhi:
        raise ModelError(f"window taps {parts.vlo}, {parts.vmid}, {parts.vhi} V do not rise")
    volts, up, dn = (np.asarray(values, float) for values in (parts.icp_volts, parts.icp_up, parts.icp_dn))
    if volts.ndim != 1 or len(volts) < 1 or up.shape != volts.shape or dn.shape != volts.shape:
        raise ModelError("pump currents: icp_volts, icp_up and icp_dn must be equal-length lists")
    if np.any(np.diff(volts) <= 0):
        raise ModelError("pump currents: icp_volts must rise")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(dn))) or np.any(up <= 0) or np.any(dn <= 0):
        raise ModelError("pump currents must be positive and finite (UP into vctrl, DN out of it)")


def window_voltage(parts, position):
    """vctrl at a window position, the comparators' offset taken outward."""
    if position == "vlo":
        return parts.vlo - parts.comparator_offset
    if position == "vmid":
        return parts.vmid
    if position == "vhi":
        return parts.vhi + parts.comparator_offset
    raise ModelError(f"window position {position!r} is not one of {WINDOW}")


def pump_current(parts, vctrl, boost=False, pump="mean"):
    """Icp at vctrl: UP, DN or their mean."""
    up, dn = parts.icp(vctrl, boost)
    if pump == "up":
        return up
    if pump == "dn":
        return dn
    if pump == "mean":
        return (up + dn) / 2
    raise ModelError(f"pump {pump!r} is not up, dn or mean")


# ---------------------------------------------------------------- the filter and the loop

def filter_state_space(parts):
    """(A, B, C) of vctrl driven by the pump current: states are the voltages on C1 and on the
    series branch's capacitor, and vctrl's own (C2 and c_extra)."""
    c_node = parts.c2 + parts.c_extra
    g1 = 1 / parts.r1
    if parts.r_branch > 0:
        gb = 1 / parts.r_branch
        a = np.array([[-(g1 + gb) / c_node, g1 / c_node, gb / c_node],
                      [g1 / parts.c1, -g1 / parts.c1, 0.0],
                      [gb / parts.c_branch, 0.0, -gb / parts.c_branch]])
        b = np.array([[1 / c_node], [0.0], [0.0]])
        c = np.array([[1.0, 0.0, 0.0]])
    else:
        a = np.array([[-g1 / c_node, g1 / c_node],
                      [g1 / parts.c1, -g1 / parts.c1]])
        b = np.array([[1 / c_node], [0.0]])
        c = np.array([[1.0, 0.0]])
    return a, b, c


def continuous_loop(parts, icp, kv, n):
    """H(s) = Icp Kv Z(s) / (N s) as a state space: the filter's states, then the divided phase
    (rad) as the integral of 2 pi Kv vctrl / N."""
    a_f, b_f, c_f = filter_state_space(parts)
    order = a_f.shape[0]
    a = np.zeros((order + 1, order + 1))
    a[:order, :order] = a_f
    a[order, :order] = 2 * np.pi * kv / n * c_f[0]
    b = np.zeros((order + 1, 1))
    b[:order] = b_f * icp / (2 * np.pi)      # pump current per radian of phase error
    c = np.zeros((1, order + 1))
    c[0, order] = 1.0
    return a, b, c


def sampled_loop(parts, icp, kv, n):
    """L(z) = T sum_{m >= 1} h(mT) z^-m = T C Phi (zI - Phi)^-1 B, Phi = exp(A T), as a
    python-control system with dt = T."""
    period = 1 / parts.f_ref
    a, b, c = continuous_loop(parts, icp, kv, n)
    phi = scipy.linalg.expm(a * period)
    return control.ss(phi, b, period * c @ phi, np.zeros((1, 1)), dt=period)


def lock_kv(parts, band, vctrl, n):
    """Kv (Hz/V) in lock at vctrl in band: the table's Kv/f there times N f_ref."""
    kv = parts.tuning.kv(band, vctrl, parts.temp)
    if not math.isfinite(kv) or kv <= 0:
        raise ModelError(f"Kv = {kv!r} Hz/V in band {band} at {vctrl:.3f} V: the tuning must rise with vctrl")
    return kv / parts.tuning.f(band, vctrl, parts.temp) * n * parts.f_ref


def _loop_at(parts, band, vctrl, n, boost, pump):
    check_parts(parts)
    if not isinstance(n, (int, np.integer)) or n < 1:
        raise ModelError(f"N = {n!r}: must be a positive whole number")
    return sampled_loop(parts, pump_current(parts, vctrl, boost, pump), lock_kv(parts, band, vctrl, n), n)


def loop_gain(parts, band, vctrl, n, f_hz, boost=False, pump="mean"):
    """The sampled open loop L(exp(j 2 pi f T)) at each frequency of f_hz (Hz)."""
    system = _loop_at(parts, band, vctrl, n, boost, pump)
    f_hz = np.atleast_1d(np.asarray(f_hz, float))
    if np.any(f_hz <= 0) or np.any(f_hz >= parts.f_ref / 2):
        raise ModelError("loop gain is asked for between 0 and f_ref / 2 only")
    z = np.exp(2j * np.pi * f_hz / parts.f_ref)
    return np.array([complex(system(point)) for point in z])


def bandwidth_margin(parts, band, vctrl, n, boost=False, pump="mean"):
    """(f_c in Hz, phase margin in degrees) of the sampled loop, f_c the open loop's 0 dB
    crossover. A crossover above a tenth of f_ref is refused: the impulse model of the pump's
    pulses no longer holds there."""
    system = _loop_at(parts, band, vctrl, n, boost, pump)
    with warnings.catch_warnings():
        # python-control warns that it falls back from its polynomial method to the frequency
        # response for a sampled system of this order; the crossover is checked below instead
        warnings.filterwarnings("ignore", "stability_margins: Falling back", UserWarning)
        _, pm, _, wcp = control.margin(system)
    f_c = float(wcp) / (2 * np.pi)
    if not math.isfinite(f_c) or not math.isfinite(pm) or not 0 < f_c < parts.f_ref / 2:
        raise ModelError(f"no gain crossover found (band {band}, {vctrl:.3f} V, N = {n})")
    gain = complex(system(np.exp(2j * np.pi * f_c / parts.f_ref)))
    if abs(abs(gain) - 1) > 1e-3:
        raise ModelError(f"python-control's crossover at {f_c / 1e6:.4f} MHz has |L| = {abs(gain):.4f}")
    if f_c > VALID_FRACTION * parts.f_ref:
        raise ModelError(f"bandwidth {f_c / 1e6:.2f} MHz is above a tenth of f_ref "
                         f"({parts.f_ref / 1e6:g} MHz): outside the sampled model")
    return f_c, float(pm)


# ---------------------------------------------------------------- bands and the sweep

def holding_bands(parts, n, temp):
    """Bands whose window f(b, vlo) .. f(b, vhi) at temp holds N f_ref."""
    target = n * parts.f_ref
    low, high = window_voltage(parts, "vlo"), window_voltage(parts, "vhi")
    return [band for band in parts.tuning.bands
            if parts.tuning.f(band, low, temp) <= target <= parts.tuning.f(band, high, temp)]


@dataclasses.dataclass(frozen=True)
class Point:
    """One case of the sweep and its result."""

    n: int
    band: int
    position: str
    vctrl: float
    r_factor: float
    c_factor: float
    pump: str
    f_c: float
    pm: float
    boost: bool = False

    def __str__(self):
        return (f"N = {self.n}, band {self.band}, vctrl at {self.position} ({self.vctrl:.4f} V), "
                f"R x{self.r_factor:.2f} C x{self.c_factor:.2f} of nominal, {self.pump.upper()} current"
                f"{' with boost' if self.boost else ''}: {self.f_c / 1e6:.3f} MHz, {self.pm:.2f} deg")


def sweep(parts, rscale, cscale, ns=NS, factors=PASSIVE_FACTORS, boost=False, pumps=None):
    """Every case: N, each band that holds N f_ref, vctrl at vlo, vmid and vhi, R and C each at
    every factor of nominal (the parts come with the corner's rscale and cscale in them), and
    the UP and the DN current. pumps, where given, holds the pump currents measured with every
    resistor at each R factor ({factor: (volts, up, dn)}): the bias is resistor-referenced, so
    Icp moves against R1. With boost they are the boosted currents as measured, taken as they
    are. Without pumps the pump stays as measured at the corner, times boost_ratio with boost.
    Returns the list of Points; no holding band for some N raises."""
    _positive("rscale", rscale)
    _positive("cscale", cscale)
    if pumps is not None and set(pumps) != set(factors):
        raise ModelError(f"pump currents are given at R factors {sorted(pumps)}, the sweep needs {sorted(factors)}")
    points = []
    for n in ns:
        bands = holding_bands(parts, n, parts.temp)
        if not bands:
            raise ModelError(f"no band holds N = {n} ({n * parts.f_ref / 1e9:g} GHz) at {parts.temp:g} C")
        for r_factor in factors:
            pumped = parts
            if pumps is not None:
                volts, up, dn = pumps[r_factor]
                pumped = dataclasses.replace(parts, icp_volts=tuple(volts), icp_up=tuple(up), icp_dn=tuple(dn))
            for c_factor in factors:
                scaled = pumped.with_passives(r_factor / rscale, c_factor / cscale)
                for band in bands:
                    for position in WINDOW:
                        vctrl = window_voltage(parts, position)
                        for pump in PUMPS:
                            f_c, pm = bandwidth_margin(scaled, band, vctrl, n, boost and pumps is None, pump)
                            points.append(Point(n, band, position, vctrl, r_factor, c_factor, pump, f_c, pm, boost))
    return points


def rows_sweep(parts, rscale, cscale, pumps, boosted, ns=NS, factors=PASSIVE_FACTORS):
    """The cases of the bandwidth and margin rows: sweep's every case with boost off (pumps) and
    again with it on (boosted, the boosted currents at each R factor). Boost is a register
    setting that raises the pump for 300 ns after any band step, so every case can see it."""
    return (sweep(parts, rscale, cscale, ns, factors, boost=False, pumps=pumps)
            + sweep(parts, rscale, cscale, ns, factors, boost=True, pumps=boosted))


def extremes(points):
    """{'bw_min': Point, 'bw_max': Point, 'pm_min': Point} of a sweep."""
    if not points:
        raise ModelError("the sweep holds no case")
    return {"bw_min": min(points, key=lambda point: point.f_c),
            "bw_max": max(points, key=lambda point: point.f_c),
            "pm_min": min(points, key=lambda point: point.pm)}


# ---------------------------------------------------------------- reference spur

def ref_spur_dbc(ripple, kv, f_ref):
    """Spur at f_ref offset (dBc) from vctrl's component at f_ref (amplitude in V): narrow-band
    FM with index beta = Kv A / f_ref gives sidebands of beta / 2."""
    _positive("ripple amplitude", ripple)
    _positive("Kv", kv)
    _positive("f_ref", f_ref)
    return 20 * math.log10(kv * ripple / f_ref / 2)
