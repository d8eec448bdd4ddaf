"""The project's plots, from the last typical runs of the sign-off command's benches.

    python3 -m dewfall.plots [OSC_FOLDER LOOP_FOLDER]      (make plots)
    python3 -m dewfall.plots --lock [LOOP_FOLDER]           (the lock plot alone)

reads OSC_FOLDER/tt_temp_*/tuning.csv (osc bench at tt, -20 and 110 C) and
LOOP_FOLDER/settle.dat (the loop bench's settling run at tt, with the
corner's vdd from LOOP_FOLDER/header.spice), by default those of the last
`make osc` and `make loop` (build/signoff/dewfall.sim.osc/spec/osc and
build/signoff/dewfall.sim.loop/spec/loop/tt; a whole sign-off run leaves them under
build/signoff/dewfall/spec/osc and build/signoff/dewfall/spec/loop/tt), and writes small PNGs
into doc/plots/. A missing input is an error.
"""

import re
import sys
from pathlib import Path

from dewfall import loop, measure, osc

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "docs" / "plots"
OSC = ROOT / "build" / "signoff" / "dewfall.sim.osc" / "spec" / "osc"
LOOP = ROOT / "build" / "signoff" / "dewfall.sim.loop" / "spec" / "loop" / "tt"


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def tuning(png, folder=OSC):
    runs = []
    for temp in ("-20", "110"):
        path = Path(folder) / f"tt_temp_{temp}" / "tuning.csv"
        if not path.is_file():
            raise FileNotFoundError(f"{path}: run the osc bench at tt first")
        runs.append((path, f"tt, {temp} C"))
    osc.plot(png, runs)


def corner_vdd(folder):
    """The corner's vdd from the bench folder's header (`.param vdd=...`)."""
    path = Path(folder) / "header.spice"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no corner header in the loop bench's folder")
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*", line, re.I)
        if match:
            return float(match.group(1))
    raise measure.MeasureError(f"{path}: no .param vdd line")


def settle_band(folder):
    """The band of the settling run, from its deck's title line."""
    path = Path(folder) / "settle.sp"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no settling deck in the loop bench's folder")
    match = re.match(r"\*.*settling run: band (\d+),", path.read_text())
    if not match:
        raise measure.MeasureError(f"{path}: no band in the deck's title line")
    return int(match.group(1))


def lock(png, folder=LOOP, corner="tt"):
    plt = _pyplot()
    vdd = corner_vdd(folder)
    band = settle_band(folder)
    data = measure.read_wrdata(Path(folder) / "settle.dat")
    times = data["time"]
    refs = measure.crossings(times, data["v(ref)"], vdd / 2, "rise")
    refs = refs[refs > loop.T_SETTLE_RELEASE]
    errors = measure.phase_errors(refs, measure.crossings(times, data["v(div)"], vdd / 2, "rise"))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.0, 4.0), dpi=100, sharex=True)
    top.plot(times * 1e6, data["v(xpll.vctrl)"], linewidth=0.6, label="vctrl")
    top.plot(times * 1e6, data["v(xpll.xlpf.z)"], linewidth=0.9, label="C1")
    top.set_ylabel("V")
    top.legend(fontsize=7)
    top.grid(alpha=0.3)
    bottom.plot(refs * 1e6, errors * 1e12, ".", markersize=2)
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    top.set_title(f"Lock at {corner}, band {band}, N = {loop.N}: the loop bench's settling run (behavioural\n"
                  f"oscillator and dividers fitted at {corner}, other blocks transistors), edges at vdd/2",
                  fontsize=8)
    figure.tight_layout()
    figure.savefig(png)
    print(f"plots: wrote {png} from {folder}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    lock_only = argv[:1] == ["--lock"]
    if lock_only:
        argv = argv[1:]
    if len(argv) not in ((0, 1) if lock_only else (0, 2)):
        print("usage: python3 -m dewfall.plots [OSC_FOLDER LOOP_FOLDER] | --lock [LOOP_FOLDER]", file=sys.stderr)
        return 2
    if lock_only:
        osc_folder, loop_folder = None, (argv[0] if argv else LOOP)
    else:
        osc_folder, loop_folder = (argv if argv else (OSC, LOOP))
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        if osc_folder is not None:
            tuning(OUT / "tuning_tt.png", osc_folder)
        lock(OUT / "lock_tt.png", loop_folder)
    except (FileNotFoundError, measure.MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
