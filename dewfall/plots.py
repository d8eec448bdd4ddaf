"""The project's plots, from the last typical runs of the sign-off command's benches.

    python3 -m dewfall.plots      (make plots)

reads build/signoff/dewfall.sim.osc/spec/osc/tt_temp_*/tuning.csv (osc bench at tt, -20 and
110 C) and build/signoff/dewfall.sim.loop/spec/loop/tt/settle.dat (the loop bench's settling
run at tt), and writes small PNGs into docs/plots/. A missing input is an error.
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


def tuning(png):
    plt = _pyplot()
    figure, axes = plt.subplots(figsize=(5.0, 3.6), dpi=100)
    found = False
    for temp, style in (("-20", "-"), ("110", "--")):
        path = OSC / f"tt_temp_{temp}" / "tuning.csv"
        if not path.is_file():
            raise FileNotFoundError(f"{path}: run `make osc` first")
        volts, table = osc.read_csv(path)
        for band, row in enumerate(table):
            axes.plot(volts, row / 1e9, style, marker="o", markersize=2, linewidth=0.8,
                      color=plt.cm.viridis(band / (len(table) - 1)),
                      label=f"{temp} C" if band == 0 else None)
        found = True
    if not found:
        raise FileNotFoundError("no tuning table")
    axes.axhspan(4.0, 6.0, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V): vlo, vmid, vhi")
    axes.set_ylabel("f (GHz)")
    axes.set_title("Ring tuning, bands 0-15, tt (osc bench, transistors)", fontsize=9)
    axes.legend(fontsize=7, loc="upper left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)
    print(f"plots: wrote {png}")


def lock(png):
    plt = _pyplot()
    path = LOOP / "settle.dat"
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


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        tuning(OUT / "tuning_tt.png")
        lock(OUT / "lock_tt.png")
    except (FileNotFoundError, measure.MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
