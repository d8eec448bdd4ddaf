"""Every wire load doubled: the blocks, margin and loop benches at cwire = 0.30 fF, and the table of
each figure at 0.15 and 0.30 fF side by side (`make wires2`).

    python3 -m dewfall.wires2 run [--jobs N]     the benches at 0.30 fF by `signoff sim`; each
                                                 point's log is kept in build/wires2/
    python3 -m dewfall.wires2 table BASE OUT     OUT (markdown) from build/wires2/ and BASE, the
                                                 spec folder of a whole sign-off run (0.15 fF)

The osc bench runs at 0.30 fF in every whole sign-off run (the stretch rows range_*_wires2), so its
column comes from BASE. The loop runs at tt alone. Figures are read from the benches' own
`name = number` lines in each point's command.log.
"""

import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/dewfall.toml"
LIMITS = ROOT / "signoff" / "dewfall.limits.toml"
KEPT = ROOT / "build" / "wires2"
CWIRE = "3e-16"
TEMPS = (-20, 110)
CORNERS = ("tt", "ss", "ff")
# bench: (corners, temperatures swept or None)
RUNS = {"blocks": (CORNERS, TEMPS), "margin": (CORNERS, None), "loop": (("tt",), None)}
# the figures of the table, in its order, with the row that holds each
FIGURES = (
    ("osc", "f_lowest_ghz", "range_low"), ("osc", "f_highest_ghz", "range_high"),
    ("osc", "overlap_min_pct", "band_overlap"),
    ("blocks", "ref_spur_dbc", "ref_spur"), ("blocks", "bw_min_mhz", "bw_low"),
    ("blocks", "bw_max_mhz", "bw_high"), ("blocks", "pm_min_deg", "phase_margin"),
    ("blocks", "jitter_rms_ps", "jitter"), ("blocks", "lock_time_us", "lock_time"),
    ("blocks", "ramp_lock_drops", "ramp_lock_held"), ("blocks", "ramp_cycle_slips", "ramp_no_slip"),
    ("blocks", "ramp_freq_error_pct", "ramp_freq_error"),
    ("blocks", "pfd_lock_threshold_pos_ps", "sampler_threshold_pos"),
    ("blocks", "pfd_lock_threshold_neg_ps", "sampler_threshold_neg"),
    ("blocks", "strongarm_kickback_mv", "comparator_kickback"), ("blocks", "ugb_settle_ns_worst", "hold_settling"),
    ("blocks", "ugb_precharge_ns", "precharge"),
    ("margin", "pm_min_deg", "filter_margin"),
    ("loop", "settled", "lock_settled"), ("loop", "lock_error_ps", "lock_tt"),
    ("loop", "static_phase_error_ps", "static_phase_error"), ("loop", "count_error", "lock_count"),
    ("loop", "correction_ok", "lock_correction"), ("loop", "model_error_pct", "model_agreement"),
    ("loop", "power_mw", "power"),
)
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")


class Wires2Error(RuntimeError):
    pass


def figures(log):
    """{name: value} of a bench's `name = number` lines; a line of that form whose value is not a
    number raises."""
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise Wires2Error(f"{log}: {line.strip()!r} is not a number") from None
    return found


def limits(config_files=(LIMITS, ROOT / CONFIG)):
    """{row: (min, max)} of the rows in the locked limits and the project's configuration."""
    found = {}
    for path in config_files:
        with open(path, "rb") as stream:
            for row in tomllib.load(stream).get("spec", []):
                found[row["name"]] = (row.get("min"), row.get("max"))
    return found


def point_name(corner, temp=None, cwire=None):
    """The folder of a point under spec/BENCH/, as the sign-off command names it."""
    parts = [corner] + ([f"cwire_{cwire}"] if cwire else []) + ([f"temp_{temp}"] if temp is not None else [])
    return "_".join(parts)


def run_one(bench, corner, temps):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--at", f"cwire={CWIRE}"]
    if temps:
        command += ["--at", "temp=" + ",".join(str(t) for t in temps)]
    # A row missed at 0.30 fF makes the exit code non-zero, and is what the table is for; a bench
    # that failed leaves no figures in its log, which the table refuses.
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    source = ROOT / "build" / "signoff" / f"dewfall.sim.{bench}" / "spec" / bench
    if not source.is_dir():
        raise Wires2Error(f"{' '.join(command)} ran no point:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    for folder in source.iterdir():
        log = folder / "command.log"
        if log.is_file():
            target = KEPT / bench / re.sub(r"\.0(?=_|$)", "", folder.name)
            target.mkdir(parents=True, exist_ok=True)
            shutil.copy(log, target / "command.log")
    return done.stdout


def run(jobs, only=None):
    """Each bench's corners in turn (one bench's runs share its build folder), benches side by side,
    each running one ngspice at a time unless DEWFALL_JOBS says otherwise."""
    os.environ.setdefault("DEWFALL_JOBS", "1")
    benches = {bench: RUNS[bench] for bench in (only or RUNS)}

    def bench_runs(bench):
        corners, temps = benches[bench]
        return [run_one(bench, corner, temps) for corner in corners]

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for bench, outputs in zip(benches, pool.map(bench_runs, benches)):
            for text in outputs:
                print(text.strip().splitlines()[0] if text.strip() else f"{bench}: no output")


def value(folder, figure):
    log = Path(folder) / "command.log"
    if not log.is_file():
        raise Wires2Error(f"no log {log}")
    found = figures(log)
    if figure not in found:
        raise Wires2Error(f"{log} prints no {figure}")
    return found[figure]


def verdict(number, bounds):
    low, high = bounds
    return (low is None or number >= low) and (high is None or number <= high)


def limit_text(bounds):
    low, high = bounds
    return " to ".join(f"{x:g}" for x in bounds) if None not in bounds else (f"≥ {low:g}" if high is None else f"≤ {high:g}")


def table(base, out, kept=KEPT, about=""):
    """The markdown table of every figure at 0.15 fF (base: a whole sign-off run's spec folder) and
    at 0.30 fF (the osc points of base at doubled load, and the runs kept in `kept`), written to
    out under a line saying that it is generated, and `about` (the runs that made it)."""
    base, kept = Path(base), Path(kept)
    bounds = limits()
    lines = ["| figure | row | limit | point | 0.15 fF | 0.30 fF | at 0.30 fF |", "|---|---|---|---|---|---|---|"]
    for bench, figure, row in FIGURES:
        corners, temps = RUNS.get(bench, (CORNERS, TEMPS))
        for corner in corners:
            for temp in temps or (None,):
                here = point_name(corner, temp)
                single = base / bench / here
                double = (base / bench / point_name(corner, temp, CWIRE)) if bench == "osc" else kept / bench / point_name(corner, temp, CWIRE)
                a = value(single, figure)
                where = corner + (f" {temp} °C" if temp is not None else "")
                if bench != "osc" and not (kept / bench).is_dir():
                    # a bench not run at 0.30 fF at all is said so; a run that printed nothing fails
                    lines.append(f"| {figure} | {row} | {limit_text(bounds[row])} | {where} | {a:.4g} | not run | not run |")
                    continue
                b = value(double, figure)
                status = "met" if verdict(b, bounds[row]) else "**missed**"
                lines.append(f"| {figure} | {row} | {limit_text(bounds[row])} | {where} | {a:.4g} | {b:.4g} | {status} |")
    head = ["# Every wire load doubled", "",
            "Generated by `python3 -m dewfall.wires2 table` (`make wires2`); do not edit by hand. "
            "Schematic figures of the benches named in the first column, at cwire = 0.15 fF and 0.30 fF "
            "on every net between and inside the blocks. " + about, ""]
    Path(out).write_text("\n".join(head + lines) + "\n")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dewfall.wires2")
    sub = parser.add_subparsers(dest="what", required=True)
    runs = sub.add_parser("run")
    runs.add_argument("--jobs", type=int, default=2)
    runs.add_argument("--only", help="these benches alone, with commas between them")
    tab = sub.add_parser("table")
    tab.add_argument("base")
    tab.add_argument("out")
    tab.add_argument("--about", default="", help="the runs that made the table, for its opening lines")
    args = parser.parse_args(argv)
    try:
        if args.what == "run":
            run(args.jobs, args.only.split(",") if args.only else None)
        else:
            print("\n".join(table(args.base, args.out, about=args.about)))
    except (Wires2Error, OSError) as error:
        print(f"wires2: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
