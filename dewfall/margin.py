"""Command bench `margin`: the loop's bandwidth and phase margin in the corner's preset band."""

import dataclasses
import os
import sys
import time

import numpy as np

from dewfall import blocks, loopparts, measure, osc, spice
from dewfall.model import loopmodel
from dewfall.model.params import LoopParts, Tuning

# the band that the logic presets at each corner for N = 20
PRESET_BANDS = {"tt": 10, "ss": 12, "ff": 7}
N = 20


def say(text):
    print(f"margin: {text}", flush=True)


def preset_band(corner_name):
    if corner_name not in PRESET_BANDS:
        raise spice.SpiceError(f"corner {corner_name!r} has no preset band (known: {', '.join(PRESET_BANDS)})")
    return PRESET_BANDS[corner_name]


def band_tuning(corner, band, log=say):
    """The band's tuning at vlo, vmid and vhi at the point, on transistors."""
    here = dataclasses.replace(corner, folder=corner.folder / "tune")
    results = osc.tune(here, [(band, tap) for tap in loopmodel.WINDOW])
    blocks.check_temperature(here.folder, corner.temp)
    for (_, tap), (_, _, ends, _) in results.items():
        osc.check_taps(ends, corner.vdd, tap)
    freq = [results[(band, tap)][0] for tap in loopmodel.WINDOW]
    log(f"tuning of band {band}, transistors (bias, v2i, ring, ladder, tspc2, outbuf): "
        + ", ".join(f"{tap} {f / 1e9:.4f} GHz" for tap, f in zip(loopmodel.WINDOW, freq)))
    return Tuning(temps=(corner.temp,), volts=tuple(loopparts.tap_volts(corner.vdd)),
                  freq=np.array([[freq]]), bands=(band,))


def cases(parts, band, rscale, cscale, n=N):
    """A Point for each window position and pump (UP, DN), at the parts' own R and C (the
    corner's rscale and cscale of nominal)."""
    points = []
    for position in loopmodel.WINDOW:
        vctrl = loopmodel.window_voltage(parts, position)
        for pump in loopmodel.PUMPS:
            f_c, pm = loopmodel.bandwidth_margin(parts, band, vctrl, n, pump=pump)
            points.append(loopmodel.Point(n, band, position, vctrl, rscale, cscale, pump, f_c, pm))
    return points


def run_bench(corner, workers):
    band = preset_band(corner.name)
    say(f"corner {corner}, temperature {corner.temp:g} C, preset band {band}, N = {N}; "
        f"{workers} parallel ngspice runs")
    start = time.monotonic()

    pump_folder, ac_folder = corner.folder / "pump", corner.folder / "ac"
    rscale, cscale = corner.params.get("rscale"), corner.params.get("cscale")
    if rscale is None or cscale is None:
        raise spice.SpiceError("the corner gives no rscale or cscale")
    decks = loopparts.pump_decks(corner, pump_folder, [rscale]) + [loopparts.ac_deck(corner, ac_folder)]
    logs = [text for text, _ in spice.run_timed(decks, workers)]
    volts, up, dn, boost_ratio, leakage = loopparts.pump_results(corner, pump_folder, [rscale], logs[:1], say)[rscale]
    r1, c1, c2, c_extra, r_branch, c_branch = loopparts.loads_from_ac(ac_folder, say)
    tuning = band_tuning(corner, band)
    vlo, vmid, vhi = loopparts.tap_volts(corner.vdd)
    parts = LoopParts(corner.name, corner.vdd, corner.temp, vlo, vmid, vhi, volts, up, dn, r1, c1, c2, tuning,
                      c_extra=c_extra, r_branch=r_branch, c_branch=c_branch, boost_ratio=boost_ratio,
                      leakage=leakage, f_ref=blocks.F_REF)
    say(f"runs took {time.monotonic() - start:.0f} s")

    points = cases(parts, band, rscale, cscale)
    for point in points:
        say(f"  {point}")
    worst = loopmodel.extremes(points)
    say("bw_min_mhz, bw_max_mhz, pm_min_deg: model (sampled z-domain) from this point's runs: pump currents "
        "(schematic), vctrl's .ac (schematic, the filter and every block on vctrl), the preset band's tuning "
        f"(transistors); N = {N}, vlo, vmid and vhi, UP and DN current, R and C as the corner builds them")
    values = {"bw_min_mhz": worst["bw_min"].f_c / 1e6, "bw_max_mhz": worst["bw_max"].f_c / 1e6,
              "pm_min_deg": worst["pm_min"].pm}
    for name, value in values.items():
        blocks.figure(name, value)
    return values


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m dewfall.margin", file=sys.stderr)
        return 2
    try:
        corner = spice.corner_from_environment()
        # its short chain of runs fills the machine's gaps (dewfall.cores)
        os.environ["DEWFALL_LAST"] = "1"
        # lowest priority, as the osc bench: the loop bench's runs keep their cores
        os.nice(19)
        run_bench(corner, spice.jobs())
    except (spice.SpiceError, ValueError) as error:     # measure and model errors are ValueErrors
        print(f"margin: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
