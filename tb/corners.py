"""Loop parts for the logic bench's cases, one set a corner."""

from pathlib import Path

import numpy as np

from dewfall.model.params import BANDS, LoopParts, Tuning

CASES = Path(__file__).resolve().parents[1] / "tests" / "cases"

TEMPS = (-20.0, 110.0)

# Where tests/cases holds a corner's tuning tables from the blocks bench, they are used.
# Otherwise we build them from figures typed in from *dewfall-synth*, "Results", "Range" (osc
# bench, transistors): f(0, vlo) and f(15, vhi) at -20 and 110 C and the middle of the Kv/f range.
# Each band then follows the switched-capacitor law f = F (1 + k (v - vmid)) / (1 - a b), with a
# set by the two end figures, which gives steps of about 5 % at the bottom and 16 % at the top.
# The pump current, PFD reset and sampler threshold are the block figures there, the filter
# is the first-cut R1, C1, C2 with the corner's rscale and cscale, and the comparators' input
# filters are the series branch of finding L2 (*Design review of the plan*, "Review of the first
# landing").

# corner: vdd, temp, rscale, cscale, pump (A), PFD reset (s), sampler threshold (s),
# then per temperature: f(0, vlo) Hz, f(15, vhi) Hz, Kv/f range (1/V)
CORNERS = {
    "tt": dict(vdd=0.70, temp=25.0, rscale=1.0, cscale=1.0, icp=100.5e-6, pfd_reset=26.7e-12,
               threshold=30.5e-12,
               ends={-20.0: (2.112e9, 8.947e9, 1.06, 1.30), 110.0: (2.258e9, 8.684e9, 0.92, 1.19)}),
    "ss": dict(vdd=0.665, temp=110.0, rscale=1.15, cscale=1.15, icp=80.9e-6, pfd_reset=35.3e-12,
               threshold=39.6e-12,
               ends={-20.0: (1.545e9, 7.265e9, 1.08, 1.37), 110.0: (1.634e9, 6.989e9, 0.94, 1.27)}),
    "ff": dict(vdd=0.735, temp=-20.0, rscale=0.85, cscale=0.85, icp=125.8e-6, pfd_reset=21.3e-12,
               threshold=25.5e-12,
               ends={-20.0: (2.947e9, 10.89e9, 1.00, 1.21), 110.0: (3.150e9, 10.58e9, 0.86, 1.08)}),
}

R1, C1 = 1.9e3, 45e-12
R_BRANCH, C_BRANCH = 100e3, 0.2e-12      # two comparator inputs, 200 kOhm and 0.1 pF each


def band_law(f_low, f_high, kv_per_f, vlo, vmid, vhi):
    """(F, a) of f = F (1 + k (v - vmid)) / (1 - a b) through f(0, vlo) and f(15, vhi)."""
    f_mid0 = f_low / (1 + kv_per_f * (vlo - vmid))
    a = (1 - f_mid0 * (1 + kv_per_f * (vhi - vmid)) / f_high) / (BANDS - 1)
    return f_mid0, a


def measured_tuning(corner):
    """The blocks bench's tables of this corner in tests/cases, or None where there are none."""
    paths = sorted(CASES.glob(f"tuning_{corner}_*C.csv"))
    if not paths:
        return None
    from dewfall.blocks import read_tuning_csv

    tables = {}
    volts = None
    for path in paths:
        temp = float(path.stem.split("_")[-1][:-1])
        volts, table = read_tuning_csv(path)
        tables[temp] = table
    temps = tuple(sorted(tables))
    return Tuning(temps=temps, volts=tuple(volts), freq=np.array([tables[t] for t in temps]))


def tuning_source(corner):
    if measured_tuning(corner) is not None:
        return f"the blocks bench's {corner} tuning tables in tests/cases"
    return f"{corner} tuning tables typed in from the range figures of *dewfall-synth*, 'Results' (tb/corners.py)"


def typed_in_tuning(corner):
    c = CORNERS[corner]
    vdd = c["vdd"]
    vlo, vmid, vhi = vdd * 5 / 14, vdd * 7 / 14, vdd * 9 / 14
    volts = tuple(vdd * k / 14 for k in (2, 5, 7, 9, 12))
    freq = np.empty((len(TEMPS), BANDS, len(volts)))
    for i, temp in enumerate(TEMPS):
        f_low, f_high, k_lo, k_hi = c["ends"][temp]
        k = 0.5 * (k_lo + k_hi)
        f_mid0, a = band_law(f_low, f_high, k, vlo, vmid, vhi)
        for band in range(BANDS):
            freq[i, band] = f_mid0 * (1 + k * (np.array(volts) - vmid)) / (1 - a * band)
    return Tuning(temps=TEMPS, volts=volts, freq=freq)


def tuning(corner):
    return measured_tuning(corner) or typed_in_tuning(corner)


def corner_parts(corner, **changes):
    c = CORNERS[corner]
    vdd = c["vdd"]
    rs, cs = c["rscale"], c["cscale"]
    fields = dict(corner=corner, vdd=vdd, temp=c["temp"], vlo=vdd * 5 / 14, vmid=vdd * 7 / 14,
                  vhi=vdd * 9 / 14, icp_volts=(0.0, vdd), icp_up=(c["icp"], c["icp"]),
                  icp_dn=(c["icp"], c["icp"]), r1=R1 * rs, c1=C1 * cs, c2=C1 / 24 * cs,
                  tuning=tuning(corner), r_branch=R_BRANCH * rs, c_branch=C_BRANCH * cs,
                  pfd_reset=c["pfd_reset"], sampler_threshold=c["threshold"])
    fields.update(changes)
    return LoopParts(**fields)
