"""The project's plots, from the last typical runs of the sign-off command's benches.

    python3 -m dewfall.plots [OSC_FOLDER LOOP_FOLDER]      (make plots)

reads OSC_FOLDER/tt_temp_*/tuning.csv (osc bench at tt, -20 and 110 C) and
LOOP_FOLDER/settle.dat (the loop bench's settling run at tt), by default those of the last
`make osc` and `make loop` (build/signoff/dewfall.sim.osc/spec/osc and
build/signoff/dewfall.sim.loop/spec/loop/tt; a whole sign-off run leaves them under
build/signoff/dewfall/spec/osc and build/signoff/dewfall/spec/loop/tt), and writes small PNGs
into docs/plots/. A missing input is an error.
"""

import sys
from pathlib import Path

import numpy as np

from dewfall import measure, osc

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


def lock(png, folder=LOOP):
    plt = _pyplot()
    path = Path(folder) / "settle.dat"
    data = measure.read_wrdata(path)
    t = data["time"]
    refs = measure.crossings(t, data["v(ref)"], 0.35, "rise")
    divs = measure.crossings(t, data["v(div)"], 0.35, "rise")
    refs = refs[refs > refs[0] + 1e-12]
    errors = measure.phase_errors(refs, divs)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.0, 4.0), dpi=100, sharex=True)
    top.plot(t * 1e6, data["v(xpll.vctrl)"], linewidth=0.6, label="vctrl")
    top.plot(t * 1e6, data["v(xpll.xlpf.z)"], linewidth=0.9, label="C1")
    top.set_ylabel("V")
    top.legend(fontsize=7)
    top.grid(alpha=0.3)
    bottom.plot(refs * 1e6, errors * 1e12, ".", markersize=2)
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    top.set_title("Lock at tt, N = 20 (loop bench settling run: behavioural oscillator\n"
                  "and dividers fitted at tt, other blocks transistors)", fontsize=8)
    figure.tight_layout()
    figure.savefig(png)
    print(f"plots: wrote {png}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (0, 2):
        print("usage: python3 -m dewfall.plots [OSC_FOLDER LOOP_FOLDER]", file=sys.stderr)
        return 2
    osc_folder, loop_folder = (argv if argv else (OSC, LOOP))
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        tuning(OUT / "tuning_tt.png", osc_folder)
        lock(OUT / "lock_tt.png", loop_folder)
    except (FileNotFoundError, measure.MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
