"""Known-answer tests of the flow bench's reading of its STA logs and the router's report."""

import shutil

import pytest

from dewfall import flow
from dewfall.flow import FlowError

STA_LOG = """\
[WARNING STA-1212] asap7sc7p5t_SIMPLE_RVT_FF_nldm_211120.lib.gz line 9184, timing group from output port.
[INFO RCX-0045] Extract 899 nets, 5859 rsegs, 5859 caps, 5502 ccs
[INFO RCX-0443] 899 nets finished
Found 25 unannotated drivers.
Found 0 partially unannotated drivers.
 time 1ps
 capacitance 1fF
 resistance 1kohm
 voltage 1v
Clock                   Period          Waveform
----------------------------------------------------
clk_ref                4000.00        0.00   2000.00
div_clk                1250.00        0.00    625.00
worst slack max 293.060
worst slack min -20.980
Startpoint: u_lock_det.wd$_DFF_PP0_
"""

ROUTE_REPORT = """\
violation type: Metal Spacing
\tsrcs: net:_0501_ net:VSS
\tbbox = (7.7970, 10.2430) - (7.8120, 10.2440) on Layer M3
violation type: Short
\tsrcs: net:_0501_ net:VDD
\tbbox = (7.8990, 10.5130) - (7.9020, 10.5470) on Layer M3
"""

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 153.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0198] Complete detail routing.
"""


def test_timing_known_answer():
    setup, hold = flow.parse_timing(STA_LOG)
    assert setup == pytest.approx(0.29306)
    assert hold == pytest.approx(-0.02098)


def test_timing_in_ns():
    text = (STA_LOG.replace("time 1ps", "time 1ns").replace("4000.00", "4.00")
            .replace("1250.00", "1.25").replace("293.060", "0.293").replace("-20.980", "-0.021"))
    assert flow.parse_timing(text) == pytest.approx((0.293, -0.021))


@pytest.mark.parametrize("damage", [
    ("worst slack min -20.980\n", ""),
    ("worst slack max 293.060", "worst slack max INF"),
    ("worst slack max 293.060", "worst slack max 293.0x"),
    (" time 1ps\n", ""),
    ("div_clk                1250.00", "div_clk                4000.00"),
    ("clk_ref                4000.00        0.00   2000.00\n", ""),
    ("worst slack max", "Warning: There are 49 unconstrained endpoints.\nworst slack max"),
    ("[INFO RCX-0045] Extract 899 nets, 5859 rsegs, 5859 caps, 5502 ccs\n", ""),
    ("Found 25 unannotated drivers.\nFound 0 partially unannotated drivers.\n", ""),
    ("Found 0 partially", "Found 3 partially"),
    ("Found 25 unannotated", "Found 924 unannotated"),
    ("Extract 899 nets", "Extract 0 nets"),
])
def test_timing_damaged_log_raises(damage):
    with pytest.raises(FlowError):
        flow.parse_timing(STA_LOG.replace(*damage))


def test_route_known_answer():
    assert flow.parse_route(ROUTE_REPORT, ROUTE_LOG) == 2
    assert flow.parse_route("", ROUTE_LOG.replace("= 2.", "= 0.")) == 0


@pytest.mark.parametrize("report, log", [
    (ROUTE_REPORT, ROUTE_LOG.replace("= 2.", "= 0.")),
    (ROUTE_REPORT, "[INFO DRT-0198] Complete detail routing.\n"),
    ("\tsrcs: net:_0501_ net:VSS\n", ROUTE_LOG),
    (ROUTE_REPORT + "Segmentation fault\n", ROUTE_LOG),
])
def test_route_damaged_report_raises(report, log):
    with pytest.raises(FlowError):
        flow.parse_route(report, log)


def write_run(folder, slow=(293.06, -20.98), fast=(150.0, 12.5)):
    """A finished run's reports, each corner's (setup, hold) slack in ps."""
    logs = folder / "logs" / "asap7" / "dewfall" / "base"
    reports = folder / "reports" / "asap7" / "dewfall" / "base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text(ROUTE_REPORT)
    (logs / "5_2_route.log").write_text(ROUTE_LOG)
    for corner, (setup, hold) in (("slow", slow), ("fast", fast)):
        (logs / f"sta_{corner}.log").write_text(
            STA_LOG.replace("293.060", f"{setup:.3f}").replace("-20.980", f"{hold:.3f}"))
    return logs, reports


def test_figures_of_a_run(tmp_path):
    write_run(tmp_path)
    route, slacks = flow.figures(tmp_path)
    assert route == 2
    assert slacks["slow"] == pytest.approx((0.29306, -0.02098))
    assert slacks["fast"] == pytest.approx((0.15, 0.0125))


def printed(text):
    return {name: float(value) for name, _, value in
            (line.partition(" = ") for line in text.splitlines()) if value}


# Design review U7: setup and hold each at their worst on a corner of their own, in either order,
# so that a pick of the best, or of one corner for both, prints the wrong figures.
@pytest.mark.parametrize("slow, fast, setup, hold", [
    ((106.189, 63.123), (287.664, 19.307), 0.1062, 0.0193),
    ((287.664, 19.307), (106.189, 63.123), 0.1062, 0.0193),
    ((-12.5, 40.0), (35.0, -7.25), -0.0125, -0.0073),
    ((35.0, -7.25), (-12.5, 40.0), -0.0125, -0.0073),
])
@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_corners(tmp_path, monkeypatch, capsys, slow, fast, setup, hold, order):
    write_run(tmp_path, slow, fast)

    def finished(folder):
        route, slacks = flow.figures(folder)
        return route, {corner: slacks[corner] for corner in order}

    monkeypatch.setattr(flow, "flow", finished)
    assert flow.main([str(tmp_path)]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures == {"setup_slack_ns": setup, "hold_slack_ns": hold, "route_violations": 2}


@pytest.mark.parametrize("name", ["reports/5_route_drc.rpt", "logs/5_2_route.log", "logs/sta_slow.log",
                                  "logs/sta_fast.log"])
def test_missing_report_raises(tmp_path, name):
    logs, reports = write_run(tmp_path)
    (reports if name.startswith("reports") else logs).joinpath(name.split("/")[1]).unlink()
    with pytest.raises(FlowError):
        flow.figures(tmp_path)


@pytest.mark.parametrize("name, damage", [
    ("logs/sta_slow.log", lambda text: text.replace("worst slack max", "worst slack")),
    ("logs/sta_fast.log", lambda text: text[:text.index("worst slack")]),
    ("reports/5_route_drc.rpt", lambda text: text.replace("violation type: Short", "Short")),
    ("logs/5_2_route.log", lambda text: text.replace("Number of violations = 2.", "")),
])
def test_garbled_report_fails_the_bench(tmp_path, monkeypatch, capsys, name, damage):
    write_run(tmp_path)
    path = tmp_path / name.split("/")[0] / "asap7" / "dewfall" / "base" / name.split("/")[1]
    path.write_text(damage(path.read_text()))
    monkeypatch.setattr(flow, "flow", flow.figures)
    assert flow.main([str(tmp_path)]) == 1
    assert "_ns =" not in capsys.readouterr().out


def test_missing_flow_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "none"))
    assert flow.main([str(tmp_path)]) == 1
    assert "setup_slack_ns" not in capsys.readouterr().out


def fake_tools(folder, names):
    """A PATH of its own: the real make, and each of names as a program that does nothing."""
    folder.mkdir()
    (folder / "make").symlink_to(shutil.which("make"))
    for name in names:
        (folder / name).write_text("#!/bin/sh\nexit 0\n")
        (folder / name).chmod(0o755)
    return str(folder)


@pytest.mark.parametrize("tool", ["yosys", "openroad"])
def test_missing_tool_fails(tmp_path, monkeypatch, capsys, tool):
    home = tmp_path / "home"
    home.mkdir()
    (home / "Makefile").write_text("")
    monkeypatch.setenv("FLOW_HOME", str(home))
    monkeypatch.setenv("PATH", fake_tools(tmp_path / "bin", {"yosys", "openroad"} - {tool}))
    assert flow.main([str(tmp_path / "run")]) == 1
    out, err = capsys.readouterr()
    assert "setup_slack_ns" not in out and f"missing tool: {tool}" in err


# A flow that stops, and one that ends with no reports, each fail the bench.
@pytest.mark.parametrize("recipe", ["exit 3", "true"])
def test_broken_flow_fails(tmp_path, monkeypatch, capsys, recipe):
    home = tmp_path / "home"
    home.mkdir()
    (home / "Makefile").write_text(f"5_2_route run:\n\t{recipe}\n")
    monkeypatch.setenv("FLOW_HOME", str(home))
    monkeypatch.setenv("PATH", fake_tools(tmp_path / "bin", {"yosys", "openroad"}))
    assert flow.main([str(tmp_path / "run")]) == 1
    out, err = capsys.readouterr()
    assert "setup_slack_ns" not in out and "flow bench cannot run" in err
