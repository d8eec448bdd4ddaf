"""Flow bench: python3 -m dewfall.flow [FOLDER], else $SIGNOFF_DIR, else build/flow."""

import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "asap7"
NICKNAME = "dewfall"
CORNERS = ("slow", "fast")

# The architecture's clocks: the reference, and the divided rate of the ring's highest
# frequency with its margin.
PERIODS_PS = {"clk_ref": 4000.0, "div_clk": 1250.0}

# About 3.5 minutes and 4.5 CPU-minutes here on two threads, and 6.5 minutes and 9.5 CPU-minutes
# with the planted fault's SDC, three fifths of it in detailed routing. The time-outs leave room
# for a host 1.3 times slower that gives the flow half a core.
FLOW_TIMEOUT_S = 45 * 60
STA_TIMEOUT_S = 5 * 60

# The flow stops after detailed routing: fill cells, metal fill and the GDS bear on no row. Each
# corner's session extracts the routed database with the platform's OpenRCX rules, as the
# flow's own final report does, and times it with the specification's 5 % derate whatever the
# SDC holds.
ROUTED = "5_2_route"
STA_TCL = """\
foreach lib $::env([string toupper $::env(STA_CORNER)]_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/%s.odb
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(RESULTS_DIR)/sta_$::env(STA_CORNER).spef
read_spef $::env(RESULTS_DIR)/sta_$::env(STA_CORNER).spef
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_parasitic_annotation
report_units
report_clock_properties
check_setup -verbose
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_checks -path_delay min_max -format full_clock_expanded
""" % ROUTED

TIME_UNIT = re.compile(r"^\s*time 1(ps|ns)\s*$", re.MULTILINE)
WORST = re.compile(r"^worst slack (max|min) (.*)$", re.MULTILINE)
VIOLATIONS = re.compile(r"Number of violations = (\d+)\.")
UNTIMED = re.compile(r"^Warning: There (?:is|are) \d+ .*$", re.MULTILINE)
EXTRACTED = re.compile(r"^\[INFO RCX-0045\] Extract (\d+) nets", re.MULTILINE)
ANNOTATION = re.compile(r"^Found (\d+) unannotated drivers\.\nFound (\d+) partially unannotated drivers\.$", re.MULTILINE)
NUMBER = re.compile(r"^[-+]?\d+(\.\d*)?([eE][-+]?\d+)?$")


class FlowError(RuntimeError):
    pass


def parse_timing(text):
    """(worst setup slack, worst hold slack) in ns from one corner's STA log."""
    units = TIME_UNIT.findall(text)
    if len(units) != 1:
        raise FlowError("the STA log gives no single time unit")
    to_ps = 1.0 if units[0] == "ps" else 1000.0

    # Drivers of an unloaded pin or port have no net to annotate (25 of them here, beside 899
    # extracted nets); a session that read no parasitics would count every driver.
    extracted, annotation = EXTRACTED.findall(text), ANNOTATION.findall(text)
    if len(extracted) != 1 or len(annotation) != 1:
        raise FlowError("the STA log shows no single extraction and annotation of the routed nets")
    unannotated, partly = map(int, annotation[0])
    if partly or unannotated >= int(extracted[0]):
        raise FlowError(f"the extracted parasitics miss {unannotated} drivers and part of {partly} nets")

    untimed = UNTIMED.findall(text)
    if untimed:
        raise FlowError("the SDC leaves part of the logic untimed: " + " ".join(untimed))

    for clock, limit in PERIODS_PS.items():
        match = re.search(rf"^{clock}\s+(\S+)\s+\S+\s+\S+\s*$", text, re.MULTILINE)
        if match is None or not NUMBER.match(match.group(1)):
            raise FlowError(f"the STA log has no period for {clock}")
        period = float(match.group(1)) * to_ps
        if period > limit + 1e-6:
            raise FlowError(f"{clock} is timed at {period:g} ps, longer than the architecture's {limit:g} ps")

    slack = {}
    for kind, value in WORST.findall(text):
        if kind in slack or not NUMBER.match(value.strip()):
            raise FlowError(f"unreadable worst slack line: worst slack {kind} {value}")
        slack[kind] = float(value) * to_ps / 1000.0
    if set(slack) != {"max", "min"}:
        raise FlowError("the STA log lacks a worst setup or hold slack")
    return slack["max"], slack["min"]


def parse_route(report, log):
    """Violations that the detailed router left, from its DRC report; its log's last count
    must agree."""
    count = 0
    for line in report.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not line[0].isspace() or count == 0:
            raise FlowError(f"unreadable line in the router's report: {line!r}")
    counts = VIOLATIONS.findall(log)
    if not counts:
        raise FlowError("the router's log gives no count of violations")
    if int(counts[-1]) != count:
        raise FlowError(f"the router's report lists {count} violations and its log {counts[-1]}")
    return count


MAKE_VARIABLES = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")


def run(command, log, timeout, **env):
    """Runs command in its own process group, its output to log; the whole group is
    killed at the time-out."""
    # A parallel make above (make test runs with -j 2) passes its -j down through MAKEFLAGS, and
    # ORFS's own targets then race: 2_1_floorplan.sdc had no rule yet.
    inherited = {name: value for name, value in os.environ.items() if name not in MAKE_VARIABLES}
    with open(log, "w") as out:
        process = subprocess.Popen(command, stdout=out, stderr=subprocess.STDOUT,
                                   start_new_session=True, env={**inherited, "TMPDIR": "/tmp", **env})
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[-1]} timed out after {timeout} s (see {log})") from None
    if code != 0:
        raise FlowError(f"{' '.join(map(str, command[-2:]))} failed with exit {code} (see {log})")


def figures(folder):
    """Route violations and each corner's (setup, hold) slack in ns from a finished run."""
    logs = folder / "logs" / PLATFORM / NICKNAME / "base"
    reports = folder / "reports" / PLATFORM / NICKNAME / "base"
    try:
        route = parse_route((reports / "5_route_drc.rpt").read_text(), (logs / "5_2_route.log").read_text())
        slacks = {corner: parse_timing((logs / f"sta_{corner}.log").read_text()) for corner in CORNERS}
    except OSError as error:
        raise FlowError(f"missing report: {error}") from None
    return route, slacks


def flow(folder):
    missing = [tool for tool in ("make", "yosys", "openroad") if shutil.which(tool) is None]
    home = os.environ.get("FLOW_HOME", "")
    if missing or not home or not (Path(home) / "Makefile").exists():
        raise FlowError(f"missing tool: {', '.join(missing) or 'FLOW_HOME'}")
    for part in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder / part / PLATFORM / NICKNAME, ignore_errors=True)
    make = ["make", "-C", home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}", "FLOW_VARIANT=base"]

    start = time.monotonic()
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    run([*make, ROUTED], folder / "flow.log", FLOW_TIMEOUT_S)
    script = folder / "sta.tcl"
    script.write_text(STA_TCL)
    for corner in CORNERS:
        run([*make, f"RUN_LOG_NAME_STEM=sta_{corner}", f"RUN_SCRIPT={script}", "run"],
            folder / f"sta_{corner}.out", STA_TIMEOUT_S, STA_CORNER=corner)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - used.ru_utime - used.ru_stime
    print(f"flow and STA: {(time.monotonic() - start) / 60:.1f} min wall, {cpu / 60:.1f} CPU-min ({folder / 'flow.log'})")
    return figures(folder)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    print("flow bench: rtl/dewfall_ctrl through the stock ORFS flow on ASAP7 up to detailed routing, "
          "extracted with OpenRCX and timed one corner at a time with a 5 % derate")
    try:
        route, slacks = flow(folder)
    except (FlowError, OSError) as error:
        print(f"flow bench cannot run: {error}", file=sys.stderr)
        return 1
    for corner, (setup, hold) in slacks.items():
        print(f"corner {corner}: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
    print(f"setup_slack_ns = {min(setup for setup, _ in slacks.values()):.4f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slacks.values()):.4f}")
    print(f"route_violations = {route}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
