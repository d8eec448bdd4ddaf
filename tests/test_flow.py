"""Known-answer tests of the flow bench's reading of its STA logs and the router's report."""

import pytest

from dewfall import flow
from dewfall.flow import FlowError

STA_LOG = """\
[WARNING STA-1212] asap7sc7p5t_SIMPLE_RVT_FF_nldm_211120.lib.gz line 9184, timing group from output port.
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


def write_run(folder):
    logs = folder / "logs" / "asap7" / "dewfall" / "base"
    reports = folder / "reports" / "asap7" / "dewfall" / "base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text(ROUTE_REPORT)
    (logs / "5_2_route.log").write_text(ROUTE_LOG)
    (logs / "sta_slow.log").write_text(STA_LOG)
    (logs / "sta_fast.log").write_text(STA_LOG.replace("293.060", "150.000"))
    return logs, reports


def test_figures_of_a_run(tmp_path):
    write_run(tmp_path)
    route, slacks = flow.figures(tmp_path)
    assert route == 2
    assert slacks["slow"] == pytest.approx((0.29306, -0.02098))
    assert slacks["fast"] == pytest.approx((0.15, -0.02098))


@pytest.mark.parametrize("name", ["reports/5_route_drc.rpt", "logs/5_2_route.log", "logs/sta_fast.log"])
def test_missing_report_raises(tmp_path, name):
    logs, reports = write_run(tmp_path)
    (reports if name.startswith("reports") else logs).joinpath(name.split("/")[1]).unlink()
    with pytest.raises(FlowError):
        flow.figures(tmp_path)


def test_missing_flow_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "none"))
    assert flow.main([str(tmp_path)]) == 1
    assert "setup_slack_ns" not in capsys.readouterr().out
