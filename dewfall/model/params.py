"""The loop's measured parts at one corner, as the model uses them.

Every field comes from a bench run at the same corner (the `blocks` bench fills them), or from
numbers typed in by a test. Frequencies are in Hz, times in s, currents in A, voltages in V.
"""

import dataclasses

import numpy as np

BANDS = 16


@dataclasses.dataclass(frozen=True)
class Tuning:
    """The ring's frequency over band, vctrl and temperature.

    freq[i, k, j] is f(bands[k], volts[j], temps[i]); a bench that needs a few bands alone (the
    loop bench: its preset band) lists them in bands. Between the vctrl points f is the
    least-squares quadratic through them (a straight line for two); beyond the end points it
    goes on along the end slope. In temperature it is linear between the points, and goes on
    along the end segment beyond them.
    """

    temps: tuple
    volts: tuple
    freq: np.ndarray
    bands: tuple = tuple(range(BANDS))

    def __post_init__(self):
        freq = np.asarray(self.freq, dtype=float)
        if freq.shape != (len(self.temps), len(self.bands), len(self.volts)):
            raise ValueError(f"freq has shape {freq.shape}, expected "
                             f"({len(self.temps)}, {len(self.bands)}, {len(self.volts)})")
        if any(not 0 <= b < BANDS for b in self.bands) or len(set(self.bands)) != len(self.bands):
            raise ValueError(f"bands {self.bands} are not distinct codes 0..15")
        if len(self.volts) < 2 or np.any(np.diff(self.volts) <= 0):
            raise ValueError("volts must rise, two points at least")
        if np.any(np.diff(self.temps) <= 0):
            raise ValueError("temps must rise")
        if not np.all(np.isfinite(freq)) or np.any(freq <= 0):
            raise ValueError("every frequency must be positive and finite")
        object.__setattr__(self, "freq", freq)
        degree = min(2, len(self.volts) - 1)
        volts = np.asarray(self.volts)
        fits = np.empty((len(self.temps), len(self.bands), degree + 1))
        for i in range(len(self.temps)):
            for k in range(len(self.bands)):
                fits[i, k] = np.polyfit(volts, freq[i, k], degree)
        object.__setattr__(self, "_fits", fits)

    def _at_temp(self, band, v, i):
        lo, hi = self.volts[0], self.volts[-1]
        fit = self._fits[i, self.bands.index(band)]
        if v < lo:
            return np.polyval(fit, lo) + np.polyval(np.polyder(fit), lo) * (v - lo)
        if v > hi:
            return np.polyval(fit, hi) + np.polyval(np.polyder(fit), hi) * (v - hi)
        return np.polyval(fit, v)

    def _temp_weights(self, temp):
        temps = self.temps
        if len(temps) == 1:
            return 0, 0, 0.0
        i = int(np.clip(np.searchsorted(temps, temp) - 1, 0, len(temps) - 2))
        return i, i + 1, (temp - temps[i]) / (temps[i + 1] - temps[i])

    def f(self, band, v, temp):
        """f(band, vctrl, temperature) in Hz."""
        if band not in self.bands:
            raise ValueError(f"band {band} is not in the tuning table ({self.bands})")
        i, j, w = self._temp_weights(temp)
        return float((1 - w) * self._at_temp(band, v, i) + w * self._at_temp(band, v, j))

    def kv(self, band, v, temp, dv=1e-4):
        """df/dvctrl in Hz/V."""
        return (self.f(band, v + dv, temp) - self.f(band, v - dv, temp)) / (2 * dv)


@dataclasses.dataclass(frozen=True)
class LoopParts:
    """Everything the model needs of one corner at one temperature."""

    corner: str
    vdd: float
    temp: float
    # window taps from the ladder (vlo, vmid, vhi)
    vlo: float
    vmid: float
    vhi: float
    # pump currents over vctrl (UP into vctrl, DN out of it), boost off
    icp_volts: tuple
    icp_up: tuple
    icp_dn: tuple
    # filter as built (corner's rscale and cscale applied)
    r1: float
    c1: float
    c2: float
    # the ring
    tuning: Tuning
    # every other branch on vctrl, from the .ac run of vctrl's impedance with the whole IP's
    # loads: a plain capacitance beside C2 (about 17 fF, most of it the V-to-I's gate) and one
    # series R-C branch (the comparators' filters)
    c_extra: float = 0.0
    r_branch: float = 0.0
    c_branch: float = 0.0
    boost_ratio: float = 1.2
    leakage: float = 0.0              # net current out of vctrl with the pump idle
    pfd_reset: float = 27e-12         # up and dn both high in lock
    sampler_threshold: float = 30e-12  # phase error above which lock_sample reads 1
    comparator_offset: float = 0.0    # added to vhi and taken from vlo (worst direction)
    div_latency: float = 0.0          # ring edge to divided edge at the PFD
    f_ref: float = 250e6

    def icp(self, v, boost=False):
        """(UP, DN) pump currents at vctrl = v, linear between the measured points, held at the
        end values beyond them."""
        scale = self.boost_ratio if boost else 1.0
        up = float(np.interp(v, self.icp_volts, self.icp_up))
        dn = float(np.interp(v, self.icp_volts, self.icp_dn))
        return scale * up, scale * dn

    def with_passives(self, rscale=1.0, cscale=1.0):
        """The same parts with R1 and every capacitor of the filter and branches scaled."""
        return dataclasses.replace(self, r1=self.r1 * rscale, c1=self.c1 * cscale, c2=self.c2 * cscale,
                                   r_branch=self.r_branch * rscale, c_branch=self.c_branch * cscale,
                                   c_extra=self.c_extra * cscale)
