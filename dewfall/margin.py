"""Command bench `margin`: the loop's bandwidth and phase margin in the corner's preset band."""

import dataclasses
import os
import sys
import time
from pathlib import Path

import numpy as np

from dewfall import blocks, loopparts, measure, osc, spice
from dewfall.model import loopmodel
from dewfall.model.params import LoopParts, Tuning

# the band that the logic presets at each corner for N = 20
PRESET_BANDS = {"tt": 10, "ss": 12, "ff": 7}
N = 20
# The preset band's tuning runs measure from 1.5 ns over 2.5 ns: the band holds 5 GHz inside the
# window, so vlo runs above 3.9 GHz and the window holds 8 whole cycles or more (10 at 4.18 GHz,
# ss). Against the bench's 2 to 6 ns the frequencies moved 0.02 % and the margin under 0.01 deg.
TUNE_START = 1.5e-9
TUNE_WINDOW = 2.5e-9
# The cases read UP and DN alone: no boost, no leakage.
PUMP_STATES = ("up", "dn")


def say(text):
    print(f"margin: {text}", flush=True)


def preset_band(corner_name):
    if corner_name not in PRESET_BANDS:
        raise spice.SpiceError(f"corner {corner_name!r} has no preset band (known: {', '.join(PRESET_BANDS)})")
    return PRESET_BANDS[corner_name]


def band_tuning(corner, band, log=say, start=osc.T_START, window=osc.WINDOW):
    """The band's tuning at vlo, vmid and vhi at the point, on transistors, each tap run once in
    the folder tune."""
    here = dataclasses.replace(corner, folder=corner.folder / "tune")
    return tuning_of(here, band, blocks.tune_once(here, [(band, tap) for tap in loopmodel.WINDOW], start, window), log)


def tuning_of(corner, band, results, log=say):
    """The band's Tuning from the results of its tuning runs in corner's folder."""
    blocks.check_temperature(corner.folder, corner.temp)
    for (_, tap), (_, _, ends, _) in results.items():
        osc.check_taps(ends, corner.vdd, tap)
    freq = [results[(band, tap)][0] for tap in loopmodel.WINDOW]
    log(f"tuning of band {band}, transistors (bias, v2i, ring, ladder, tspc2, outbuf): "
        + ", ".join(f"{tap} {f / 1e9:.4f} GHz" for tap, f in zip(loopmodel.WINDOW, freq)))
    return Tuning(temps=(corner.temp,), volts=tuple(loopparts.tap_volts(corner.vdd)),
                  freq=np.array([[freq]]), bands=(band,))


def pump_currents(corner, folder, rscale, log_text, log=say):
    """(volts, up, dn) of the pump run at the corner's resistors: UP into vctrl, DN out of it."""
    loopparts.check_rscale(log_text, rscale)
    volts = loopparts.pump_volts(corner.vdd)
    name = f"pump_r{rscale:.2f}"
    up = loopparts.read_sweep(Path(folder) / f"{name}_up.dat", volts)
    dn = -loopparts.read_sweep(Path(folder) / f"{name}_dn.dat", volts)
    if np.any(up <= 0) or np.any(dn <= 0):
        raise measure.MeasureError(f"{name}: pump currents have the wrong sign: UP {up}, DN {dn}")
    log(f"pump currents, schematic (bias, cp, ugb, ladder; resistors at {rscale:g} of nominal), uA: " + ", ".join(
        f"{v:.3f} V UP {u * 1e6:.2f} DN {d * 1e6:.2f}" for v, u, d in zip(volts, up, dn)))
    return tuple(volts), tuple(up), tuple(dn)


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
    here = dataclasses.replace(corner, folder=corner.folder / "tune")
    tuning_decks = blocks.tuning_decks(here, [(band, tap) for tap in loopmodel.WINDOW], TUNE_START, TUNE_WINDOW)
    decks = (loopparts.pump_decks(corner, pump_folder, [rscale], PUMP_STATES) + [loopparts.ac_deck(corner, ac_folder)]
             + list(tuning_decks.values()))
    logs = spice.run_many(decks, workers)
    volts, up, dn = pump_currents(corner, pump_folder, rscale, logs[0])
    r1, c1, c2, c_extra, r_branch, c_branch = loopparts.loads_from_ac(ac_folder, say)
    tuning = tuning_of(here, band, blocks.tuning_results(here, tuning_decks, TUNE_START))
    vlo, vmid, vhi = loopparts.tap_volts(corner.vdd)
    parts = LoopParts(corner.name, corner.vdd, corner.temp, vlo, vmid, vhi, volts, up, dn, r1, c1, c2, tuning,
                      c_extra=c_extra, r_branch=r_branch, c_branch=c_branch, f_ref=blocks.F_REF)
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
