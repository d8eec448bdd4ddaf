"""Block decks and the osc bench at the crossings of the specification's ranges, outside CI."""

import argparse
import concurrent.futures
import dataclasses
import datetime
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from dewfall import spice
from dewfall.blocks import declared_figures

ROOT = Path(__file__).resolve().parents[1]
LIMITS_FILE = Path("signoff/dewfall.limits.toml")
CONFIG = Path("signoff/dewfall.toml")
OUT = Path("build/crossings")
DOC = Path("doc/crossings.md")

# The decks that the sign-off configuration runs inside the blocks bench alone get a deck
# bench of their own in the driver's copy of the configuration.
DECKS = ("pfd", "cp", "ugb", "strongarm", "ring", "div", "outbuf")
OWN_DECK_BENCHES = ("pfd", "cp", "ugb", "strongarm")
OSC_FIGURES = ("f_lowest_ghz", "f_highest_ghz", "overlap_min_pct", "f_max_ghz", "kv_over_f_min",
               "kv_over_f_max", "power_mw")
BENCHES = ("osc", "pfd", "div", "ring", "strongarm", "ugb", "cp", "outbuf")   # longest first

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
EXACT = 1e-3   # the division ratios are means of whole-cycle counts


class CrossingError(RuntimeError):
    """A run that can't be read: no log, a missing figure or one that is not a number."""


@dataclasses.dataclass(frozen=True)
class Point:
    """One column: a corner of the driver's configuration, made from a sign-off corner."""

    name: str
    label: str
    base: str
    changes: tuple = ()

    def corner(self, corners):
        entry = dict(corners[self.base])
        entry["params"] = dict(entry["params"])
        for key, value in self.changes:
            if key in ("vdd", "temp"):
                entry[key] = value
            else:
                entry["params"][key] = value
        return entry


# Each crossing stands beside the sign-off corner it is made from. Every column is a corner of
# the driver's own configuration, the copies of ss and ff too, because the osc bench adds its
# one-band steps at a corner named ss or ff at its own temperature and wire load, which would
# more than double its time here.
POINTS = (
    Point("x_ss", "ss (sign-off corner)", "ss"),
    Point("x_ss_cold", "ss, −20 °C", "ss", (("temp", -20),)),
    Point("x_ss_rc085", "ss, R and C × 0.85", "ss", (("rscale", 0.85), ("cscale", 0.85))),
    Point("x_ff", "ff (sign-off corner)", "ff"),
    Point("x_ff_hot_low", "ff, 110 °C, 0.665 V", "ff", (("temp", 110), ("vdd", 0.665))),
    Point("x_ff_rc115", "ff, R and C × 1.15", "ff", (("rscale", 1.15), ("cscale", 1.15))),
)


@dataclasses.dataclass(frozen=True)
class Limit:
    low: float = None
    high: float = None
    source: str = ""
    tt_only: bool = False

    def text(self):
        if self.low is not None and self.high is not None:
            words = f"{self.low:g}" if self.low == self.high else f"{self.low:g} to {self.high:g}"
        else:
            words = f"≥ {self.low:g}" if self.low is not None else f"≤ {self.high:g}"
        return words + " at tt" * self.tt_only

    def missed(self, value):
        if self.tt_only:
            return False
        if self.low is not None and self.low == self.high:
            return abs(value - self.low) > EXACT
        return (self.low is not None and value < self.low) or (self.high is not None and value > self.high)


ARCH = '*dewfall-synth: architecture and budgets*, "Blocks"'
SPEC = '*dewfall-synth: specification*, "Rows"'
R5 = "*Design review of the plan*, R5"
R7 = "*Design review of the plan*, R7"
DECK_CHECK = "the deck's own check"
# Limits from the decks' own comments and the architecture's block budgets; figures without
# one are printed for comparison.
LIMITS = {
    ("osc", "f_lowest_ghz"): Limit(high=4.0, source=SPEC),
    ("osc", "f_highest_ghz"): Limit(low=6.0, source=SPEC),
    ("osc", "overlap_min_pct"): Limit(low=30, source=SPEC),
    ("pfd", "reset_pulse_ps"): Limit(20, 30, ARCH, tt_only=True),
    ("pfd", "updn_skew_rise_ps"): Limit(-2, 2, ARCH),
    ("pfd", "updn_skew_fall_ps"): Limit(-2, 2, ARCH),
    ("pfd", "r5_pass"): Limit(1, 1, R5),
    ("pfd", "measure_failures"): Limit(0, 0, DECK_CHECK),
    ("pfd", "q_err_0"): Limit(0, 0, R5),
    ("pfd", "q_err_p15"): Limit(0, 0, R5),
    ("pfd", "q_err_m15"): Limit(0, 0, R5),
    ("pfd", "q_err_p60"): Limit(1, 1, R5),
    ("pfd", "q_err_m60"): Limit(1, 1, R5),
    ("cp", "mismatch_pct_worst"): Limit(high=4, source=ARCH),
    ("cp", "leak_na_en0"): Limit(high=50, source=ARCH),
    ("cp", "leak_na_idle"): Limit(high=50, source=ARCH),
    ("ugb", "track_mv_worst"): Limit(high=5, source=ARCH),
    ("ugb", "settle_ns_worst"): Limit(high=120, source=ARCH),
    ("ugb", "precharge_ns"): Limit(high=200, source=ARCH),
    ("strongarm", "kickback_mv"): Limit(high=0.1, source=ARCH),
    ("strongarm", "input_branch_pf"): Limit(high=0.2, source=ARCH),
    ("strongarm", "threshold_above_mv"): Limit(-15, 15, ARCH),
    ("strongarm", "threshold_below_mv"): Limit(-15, 15, ARCH),
    ("strongarm", "resolve_ps"): Limit(high=2000, source=ARCH),
    ("ring", "band_skew_ps"): Limit(high=10, source=ARCH),
    ("div", "div_ratio_n16"): Limit(16, 16, ARCH),
    ("div", "div_ratio_n20"): Limit(20, 20, ARCH),
    ("div", "div_ratio_n24"): Limit(24, 24, ARCH),
    ("div", "div_ratio_dev_max"): Limit(high=0.25, source=DECK_CHECK),
    ("div", "count_ok_fmax"): Limit(1, 1, R7),
    ("div", "fmax_headroom_ghz"): Limit(low=0, source=R7),
    ("outbuf", "rise_6g_ps"): Limit(high=25, source=ARCH + " (15 % of the period)"),
    ("outbuf", "fall_6g_ps"): Limit(high=25, source=ARCH + " (15 % of the period)"),
    ("outbuf", "rise_4g_ps"): Limit(high=37.5, source=ARCH + " (15 % of the period)"),
    ("outbuf", "fall_4g_ps"): Limit(high=37.5, source=ARCH + " (15 % of the period)"),
}


# ---------------------------------------------------------------- configuration

def corners_of(limits_text):
    """{name: corner table} of the sign-off corners in the locked limits' text."""
    table = tomllib.loads(limits_text)
    corners = {entry["name"]: entry for entry in table.get("corner", [])}
    for point in POINTS:
        if point.base not in corners:
            raise CrossingError(f"the limits file has no corner {point.base}")
    return corners


def toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    return repr(value) if isinstance(value, float) else str(value)


def config_text(corners):
    """The driver's own configuration: the project's, its four block decks as deck benches, and
    one corner a column."""
    lines = [f'include = "{CONFIG}"', ""]
    for name in OWN_DECK_BENCHES:
        lines += ["[[bench]]", f'name = "{name}"', f'deck = "benches/{name}.sp"', ""]
    for point in POINTS:
        entry = point.corner(corners)
        params = ", ".join(f"{key} = {toml_value(value)}" for key, value in entry["params"].items())
        lines += ["[[corner]]", f'name = "{point.name}"', f'process = "{entry["process"]}"',
                  f"vdd = {toml_value(entry['vdd'])}", f"temp = {toml_value(entry['temp'])}",
                  f"params = {{ {params} }}", ""]
    return "\n".join(lines)


def sim_command(config, bench, point, corners, out):
    """signoff sim at one column. temp and cwire are given again with --at because the osc rows
    sweep temperature and wire load themselves."""
    entry = point.corner(corners)
    return ["signoff", "sim", str(config), bench, "--corner", point.name, "-j", "1", "--out", str(out),
            "--at", f"temp={entry['temp']:g}", "--at", f"cwire={entry['params']['cwire']:g}"]


# ---------------------------------------------------------------- reading a run

def log_figures(log_text, names):
    """{name: value} of each named figure, as the log printed it last. A name with no line, or
    whose last line is not a bare number, raises CrossingError."""
    wanted = {name.lower(): name for name in names}
    found = {}
    for line in log_text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match[1].lower() in wanted:
            found[wanted[match[1].lower()]] = match[2]
    missing = [name for name in names if name not in found]
    if missing:
        raise CrossingError(f"no line for {', '.join(missing)}")
    values = {}
    for name in names:
        if not NUMBER.fullmatch(found[name]):
            raise CrossingError(f"{name} = {found[name]!r} is not a number")
        values[name] = float(found[name])
        if not math.isfinite(values[name]):
            raise CrossingError(f"{name} = {found[name]} is not finite")
    return values


def run_log(out, bench):
    """The one log that signoff sim left for the bench in out: a deck's ngspice log, or the osc
    command's output."""
    name = "command.log" if bench == "osc" else "run.log"
    logs = sorted((Path(out) / "spec" / bench).glob(f"*/{name}"))
    if len(logs) != 1:
        raise CrossingError(f"{out}: {len(logs)} run logs of {bench}, expected one")
    return logs[0]


def read_run(out, bench, deck_text=None):
    """Figures of one run from its log. A deck's log must also hold no ngspice error line."""
    log = run_log(out, bench)
    text = log.read_text(errors="replace")
    if bench == "osc":
        return log_figures(text, OSC_FIGURES)
    errors = spice.log_errors(text)
    if errors:
        raise CrossingError(f"{log}: {errors[0]}")
    if "Doing analysis at TEMP" not in text:
        raise CrossingError(f"{log}: no analysis ran")
    return log_figures(text, declared_figures(deck_text))


# ---------------------------------------------------------------- the table

def derived(results):
    """The divider's headroom at each column: its test frequency less the highest frequency that
    the ring reached there in the ring deck and in the osc bench."""
    for point, by_bench in results.items():
        div = by_bench.get("div")
        reached = [by_bench[name]["f_max_ghz"] for name in ("ring", "osc")
                   if isinstance(by_bench.get(name), dict) and "f_max_ghz" in by_bench[name]]
        if isinstance(div, dict) and "f_test_ghz" in div and len(reached) == 2:
            div["fmax_headroom_ghz"] = div["f_test_ghz"] - max(reached)


def judge(bench, figure, value):
    limit = LIMITS.get((bench, figure))
    return limit is not None and limit.missed(value)


def cell(bench, figure, result):
    if isinstance(result, Exception) or result is None:
        return "failed"
    if figure not in result:
        return "failed (no figure)"
    value = result[figure]
    text = f"{value:.4g}"
    if judge(bench, figure, value):
        return f"**{text}** missed"
    return text


def rows_of(results):
    """(bench, figure) in bench order, each figure once, as the runs printed them."""
    rows = []
    for bench in BENCHES:
        for by_bench in results.values():
            result = by_bench.get(bench)
            if isinstance(result, dict):
                rows += [(bench, figure) for figure in result if (bench, figure) not in rows]
    return rows


def misses(results):
    found = []
    for point in POINTS:
        for bench, figure in rows_of(results):
            result = results.get(point.name, {}).get(bench)
            if isinstance(result, dict) and figure in result and judge(bench, figure, result[figure]):
                found.append((point, bench, figure, result[figure]))
    return found


def failures(results):
    return [(point, bench, result) for point in POINTS for bench, result in results.get(point.name, {}).items()
            if isinstance(result, Exception)]


def table_text(results, date, about=""):
    lines = [
        "# Crossings",
        "",
        "The crossings are corners that the specification's ranges allow but sign-off does not run: "
        "slow devices when cold (ss, −20 °C), fast devices when hot at the lowest supply (ff, 110 °C, "
        "0.665 V), and the passives spread against the devices (ss with R and C × 0.85, ff with × 1.15). "
        "Each block's shortest bench ran once at every crossing and at the sign-off corner beside it, "
        "on schematic transistors through `signoff sim`: the block decks, and the osc bench's tuning "
        "of all 16 bands without its band steps. "
        f"This table was made by `python3 -m dewfall.crossings` on {date}." + (f" {about}" if about else ""),
        "",
        "A crossing keeps its sign-off corner's values but for the ones it names. ss is 0.665 V and "
        "110 °C with R and C × 1.15, ff is 0.735 V and −20 °C with R and C × 0.85, and every net "
        "carries 0.15 fF. A figure in bold misses its limit, and \"failed\" marks a run that gave no "
        "readable figure.",
        "",
        "| bench | figure | limit | " + " | ".join(point.label for point in POINTS) + " |",
        "|---|---|---|" + "---|" * len(POINTS),
    ]
    for bench, figure in rows_of(results):
        limit = LIMITS.get((bench, figure))
        cells = [cell(bench, figure, results.get(point.name, {}).get(bench)) for point in POINTS]
        lines.append(f"| {bench} | {figure} | {limit.text() if limit else ''} | " + " | ".join(cells) + " |")
    found = misses(results)
    broken = failures(results)
    lines += ["", "## Misses", ""]
    if not found and not broken:
        lines.append("Every figure with a limit meets it at every column.")
    for point, bench, figure, value in found:
        limit = LIMITS[(bench, figure)]
        lines.append(f"- {bench} `{figure}` at {point.label}: {value:.4g} against {limit.text()} ({limit.source}).")
    for point, bench, error in broken:
        lines.append(f"- {bench} at {point.label}: the run failed ({error}).")
    lines += ["", "The limits come from the specification's rows for the osc bench, and otherwise from "
              "the block budgets of *dewfall-synth: architecture and budgets*, \"Blocks\", and the decks' "
              "own checks. `fmax_headroom_ghz` is the divider deck's test frequency less the highest "
              "frequency that the ring reached at the same column (band 15, vctrl at vdd, the larger of "
              "the ring deck's and the osc bench's)."]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- running

def run_one(config, bench, point, corners, out, deck_texts):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, DEWFALL_JOBS="1")
    environment.pop("DEWFALL_CORES", None)
    command = sim_command(config, bench, point, corners, out)
    start = time.monotonic()
    with open(out.parent / f"{out.name}.out", "w") as stream:
        stream.write(" ".join(command) + "\n")
        stream.flush()
        subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment)
        stream.write(f"crossings: {time.monotonic() - start:.0f} s\n")
    return read_run(out, bench, deck_texts.get(bench))


def collect(points, benches, corners, config, run, deck_texts, jobs):
    """{point name: {bench: figures or the exception}} from running (or reading) every pair."""
    pairs = [(bench, point) for bench in BENCHES if bench in benches for point in points]
    results = {point.name: {} for point in points}

    def one(pair):
        bench, point = pair
        out = OUT / "runs" / point.name / bench
        try:
            if run:
                return run_one(config, bench, point, corners, out, deck_texts)
            return read_run(out, bench, deck_texts.get(bench))
        except (CrossingError, OSError) as error:
            return CrossingError(f"{bench} at {point.name}: {error}")

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for (bench, point), result in zip(pairs, pool.map(one, pairs)):
            results[point.name][bench] = result
            state = "failed: " + str(result) if isinstance(result, Exception) else f"{len(result)} figures"
            print(f"crossings: {bench} at {point.name}: {state}", flush=True)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dewfall.crossings")
    parser.add_argument("--jobs", type=int, default=2, help="runs at once, one ngspice each")
    parser.add_argument("--only", help="benches, with commas between them (default: all)")
    parser.add_argument("--from-logs", action="store_true", help="read the last runs' logs, run nothing")
    parser.add_argument("--about", default="", help="the runs that made the table, for its opening lines")
    args = parser.parse_args(argv)
    os.chdir(ROOT)
    benches = args.only.split(",") if args.only else list(BENCHES)
    if unknown := [name for name in benches if name not in BENCHES]:
        parser.error(f"no bench {', '.join(unknown)}")
    try:
        corners = corners_of(LIMITS_FILE.read_text())
    except (OSError, tomllib.TOMLDecodeError, KeyError, CrossingError) as error:
        print(f"crossings: failed: {LIMITS_FILE}: {error}", file=sys.stderr)
        return 1
    config = OUT / "crossings.toml"
    config.parent.mkdir(parents=True, exist_ok=True)
    config.write_text(config_text(corners))
    deck_texts = {name: Path(f"benches/{name}.sp").read_text() for name in DECKS}

    results = collect(POINTS, benches, corners, config, not args.from_logs, deck_texts, args.jobs)
    if set(benches) == set(BENCHES):
        derived(results)
        date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
        DOC.write_text(table_text(results, date, args.about))
        print(f"crossings: wrote {DOC}")
    for point, bench, figure, value in misses(results):
        print(f"crossings: missed: {bench} {figure} = {value:.4g} at {point.label}")
    broken = failures(results)
    for point, bench, error in broken:
        print(f"crossings: failed: {error}", file=sys.stderr)
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
