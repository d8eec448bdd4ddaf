"""Logic bench: python3 -m dewfall.logic [FOLDER], else $SIGNOFF_DIR, else build/logic."""

import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / name for name in
       ("regs.sv", "band_search.sv", "band_track.sv", "lock_det.sv", "seq.sv", "dewfall_ctrl.sv")]
TB = ROOT / "tb"
TOP = "dewfall_ctrl"
TEST_MODULE = "test_dewfall_ctrl"
RESET_LINE = re.compile(r"^reset_unknown_outputs = (\d+)$", re.MULTILINE)


class BenchError(RuntimeError):
    pass


def need_tools():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"missing tool: {', '.join(missing)}")


def run_cases(folder, testcase=None):
    """Runs the cocotb cases; returns (case records, number of tests that did not finish)."""
    from cocotb_tools.runner import get_runner

    for path in (str(ROOT), str(TB)):
        if path not in sys.path:
            sys.path.insert(0, path)
    results = folder / "cases.jsonl"
    xml = folder / "results.xml"
    for path in (results, xml):
        if path.exists():
            path.unlink()
    runner = get_runner("icarus")
    runner.build(sources=RTL, hdl_toplevel=TOP, build_dir=folder / "sim_build", always=True,
                 timescale=("1ps", "1fs"), log_file=folder / "build.log")
    runner.test(test_module=TEST_MODULE, hdl_toplevel=TOP, build_dir=folder / "sim_build",
                test_dir=folder, results_xml=str(xml), testcase=testcase,
                extra_env={"LOGIC_RESULTS": str(results), "TMPDIR": "/tmp"},
                log_file=folder / "cases.log")
    return collect(results, xml)


def collect(results, xml):
    """(case records, number of tests that left no record) from the cases' result lines and
    cocotb's results file. Every case that runs to its end writes one record, so a test with
    none crashed."""
    if not xml.exists():
        raise BenchError(f"cocotb wrote no results ({xml})")
    if not results.exists():
        raise BenchError(f"no case wrote a result ({results})")
    try:
        records = [json.loads(line) for line in results.read_text().splitlines() if line.strip()]
        tests = list(ElementTree.parse(xml).iter("testcase"))
    except (ValueError, ElementTree.ParseError) as error:
        raise BenchError(f"unreadable case results: {error}") from None
    if not tests:
        raise BenchError(f"cocotb ran no test ({xml})")
    if len(records) > len(tests):
        raise BenchError(f"{len(records)} case records for {len(tests)} tests")
    return records, len(tests) - len(records)


def run_reset(folder):
    image = folder / "reset_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb",
                            str(TB / "reset_tb.sv"), *map(str, RTL)],
                           capture_output=True, text=True, timeout=120)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed on the reset test:\n{build.stderr}")
    sim = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120,
                         cwd=folder)
    (folder / "reset.log").write_text(sim.stdout + sim.stderr)
    match = RESET_LINE.search(sim.stdout)
    if sim.returncode != 0 or match is None:
        raise BenchError(f"the reset test printed no count (exit {sim.returncode}):\n{sim.stdout}{sim.stderr}")
    return int(match.group(1)), sim.stdout


def main(argv=None):
    # A failed check is a figure for the row; a case that crashed or left no record, a missing
    # tool or a reset test without its count is a bench that could not run.
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    os.environ["TMPDIR"] = "/tmp"
    print("logic bench: rtl/dewfall_ctrl in Icarus (cocotb) around the time model "
          "dewfall.model.timemodel.Plant, beside the Python reference dewfall.model.ctrl.Controller")
    try:
        need_tools()
        records, broken = run_cases(folder)
        unknown, _ = run_reset(folder)
    except (BenchError, subprocess.SubprocessError, OSError) as error:
        print(f"logic bench cannot run: {error}", file=sys.stderr)
        return 1

    failures = 0
    for record in records:
        failures += record["failures"]
        verdict = "pass" if record["failures"] == 0 else "FAIL (" + "; ".join(record["failed"]) + ")"
        figures = "".join(f", {name} {value}" for name, value in record.get("figures", {}).items())
        print(f"case {record['case']}: {verdict}, {record['checks']} checks, {record['periods']} "
              f"reference periods, {record['mismatches']} periods where RTL and reference differ"
              f"{figures}")
    if broken:
        print(f"{broken} cases did not finish (see {folder / 'cases.log'})")
    print(f"failures = {failures + broken}")
    print(f"cases = {len(records)}")
    print(f"reset_unknown_outputs = {unknown}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
