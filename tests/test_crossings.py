import tomllib
from pathlib import Path

import pytest

from dewfall import crossings

ROOT = Path(__file__).resolve().parents[1]

DECK = """deck title
.control
meas tran tr6 trig v(out6) val=0.07 rise=10 targ v(out6) val=0.63 rise=10
echo rise_6g_ps = $&rise_6g_ps
echo "fall_6g_ps = $&fall_6g_ps"
print f_test_ghz count_ok_fmax
.endc
"""

LOG = """Doing analysis at TEMP = -20.000000 and TNOM = 27.000000
tr6                 =  1.614873e-11 targ=  1.636483e-09 trig=  1.620334e-09
rise_6g_ps = 12.0
rise_6g_ps = 16.1487
fall_6g_ps = 16.2246
f_test_ghz = 1.610000e+01
count_ok_fmax = 0.000000e+00
"""


def write_run(folder, bench, text, name=None):
    log = Path(folder) / "spec" / bench / "point" / (name or ("command.log" if bench == "osc" else "run.log"))
    log.parent.mkdir(parents=True)
    log.write_text(text)
    return log


def test_declared_figures_from_echo_and_print():
    assert crossings.declared_figures(DECK) == ["rise_6g_ps", "fall_6g_ps", "f_test_ghz", "count_ok_fmax"]


def test_log_figures_reads_the_last_line_of_each():
    values = crossings.log_figures(LOG, crossings.declared_figures(DECK))
    assert values == {"rise_6g_ps": 16.1487, "fall_6g_ps": 16.2246, "f_test_ghz": 16.1, "count_ok_fmax": 0.0}


def test_a_missing_figure_fails():
    text = LOG.replace("fall_6g_ps = 16.2246\n", "")
    with pytest.raises(crossings.CrossingError, match="fall_6g_ps"):
        crossings.log_figures(text, crossings.declared_figures(DECK))


@pytest.mark.parametrize("garbled", ["16.2.4", "nan", "", "abc", "1e400"])
def test_a_garbled_figure_fails(garbled):
    text = LOG.replace("fall_6g_ps = 16.2246", f"fall_6g_ps = {garbled}")
    with pytest.raises(crossings.CrossingError, match="fall_6g_ps"):
        crossings.log_figures(text, crossings.declared_figures(DECK))


def test_read_run_takes_the_deck_log(tmp_path):
    write_run(tmp_path, "div", LOG)
    assert crossings.read_run(tmp_path, "div", DECK)["rise_6g_ps"] == 16.1487


def test_read_run_fails_on_an_ngspice_error(tmp_path):
    write_run(tmp_path, "div", LOG + "Error: timestep too small\n")
    with pytest.raises(crossings.CrossingError, match="timestep"):
        crossings.read_run(tmp_path, "div", DECK)


def test_read_run_fails_without_a_log(tmp_path):
    with pytest.raises(crossings.CrossingError, match="0 run logs"):
        crossings.read_run(tmp_path, "div", DECK)


def test_read_run_fails_on_a_command_log_that_stops_short(tmp_path):
    write_run(tmp_path, "osc", "osc: failed: ring does not run\nf_lowest_ghz = 1.5\n")
    with pytest.raises(crossings.CrossingError, match="f_highest_ghz"):
        crossings.read_run(tmp_path, "osc")


def test_read_run_reads_the_osc_command_log(tmp_path):
    figures = {"f_lowest_ghz": 1.5, "f_highest_ghz": 7.2, "overlap_min_pct": 83, "f_max_ghz": 8.2,
               "kv_over_f_min": 1.0, "kv_over_f_max": 1.3, "power_mw": 1.35}
    write_run(tmp_path, "osc", "osc: tuning\n" + "".join(f"{k} = {v}\n" for k, v in figures.items()))
    assert crossings.read_run(tmp_path, "osc") == figures


def corners():
    return crossings.corners_of((ROOT / "signoff" / "dewfall.limits.toml").read_text())


def test_config_holds_each_crossing_with_its_changes_only():
    table = tomllib.loads(crossings.config_text(corners()))
    made = {entry["name"]: entry for entry in table["corner"]}
    assert made["x_ff_hot_low"]["process"] == "ff"
    assert (made["x_ff_hot_low"]["vdd"], made["x_ff_hot_low"]["temp"]) == (0.665, 110)
    assert made["x_ff_hot_low"]["params"]["rscale"] == 0.85
    assert (made["x_ss_cold"]["temp"], made["x_ss_cold"]["vdd"]) == (-20, 0.665)
    assert made["x_ss_rc085"]["params"]["cscale"] == 0.85 and made["x_ss_rc085"]["temp"] == 110
    assert made["x_ff_rc115"]["params"]["rscale"] == 1.15 and made["x_ff_rc115"]["temp"] == -20
    assert made["x_ss"]["params"] == corners()["ss"]["params"]
    assert [entry["name"] for entry in table["bench"]] == list(crossings.OWN_DECK_BENCHES)


def test_sim_command_sets_the_column_temperature_and_wire_load():
    point = next(point for point in crossings.POINTS if point.name == "x_ss_cold")
    command = crossings.sim_command("c.toml", "osc", point, corners(), "out")
    assert command[:5] == ["signoff", "sim", "c.toml", "osc", "--corner"]
    assert "temp=-20" in command and "cwire=1.5e-16" in command


def results_with(osc_low, ring_fmax=9.0, osc_fmax=8.0):
    good = {"f_lowest_ghz": osc_low, "f_highest_ghz": 7.0, "overlap_min_pct": 80.0, "f_max_ghz": osc_fmax}
    results = {point.name: {"osc": dict(good), "ring": {"f_max_ghz": ring_fmax},
                            "div": {"f_test_ghz": 16.1, "count_ok_fmax": 1.0}} for point in crossings.POINTS}
    return results


def test_table_marks_a_miss_of_a_max_and_of_a_min():
    results = results_with(3.0)
    results["x_ss_cold"]["osc"]["f_lowest_ghz"] = 4.2
    results["x_ff_rc115"]["osc"]["overlap_min_pct"] = 25.0
    text = crossings.table_text(results, "2026-12-21")
    row = next(line for line in text.splitlines() if "| f_lowest_ghz |" in line)
    assert "**4.2** missed" in row and row.count("missed") == 1
    row = next(line for line in text.splitlines() if "| overlap_min_pct |" in line)
    assert "**25** missed" in row and row.count("missed") == 1
    assert "made by `python3 -m dewfall.crossings` on 2026-12-21" in text
    assert "f_lowest_ghz` at ss, −20 °C: 4.2 against ≤ 4" in text


def test_table_marks_an_inexact_division_ratio():
    results = results_with(3.0)
    results["x_ff"]["div"]["div_ratio_n20"] = 21.0
    results["x_ss"]["div"]["div_ratio_n20"] = 20.0
    assert [(point.name, figure) for point, _, figure, _ in crossings.misses(results)] == [("x_ff", "div_ratio_n20")]


def test_a_failed_run_fills_its_cells_and_is_listed():
    results = results_with(3.0)
    results["x_ff_hot_low"]["osc"] = crossings.CrossingError("osc at x_ff_hot_low: no line for f_lowest_ghz")
    text = crossings.table_text(results, "2026-12-21")
    row = next(line for line in text.splitlines() if "| f_lowest_ghz |" in line)
    assert row.split(" | ")[7] == "failed"
    assert "osc at ff, 110 °C, 0.665 V: the run failed" in text
    assert crossings.failures(results)


@pytest.mark.parametrize("ring, osc", [(9.0, 16.5), (16.5, 9.0)])
def test_divider_headroom_takes_the_higher_of_ring_and_osc(ring, osc):
    results = results_with(3.0, ring, osc)
    crossings.derived(results)
    assert results["x_ss"]["div"]["fmax_headroom_ghz"] == pytest.approx(-0.4)
    assert ("x_ss", "fmax_headroom_ghz") in [(point.name, figure) for point, _, figure, _ in crossings.misses(results)]


def test_divider_headroom_needs_both_runs():
    results = results_with(3.0)
    results["x_ss"]["ring"] = crossings.CrossingError("ring failed")
    crossings.derived(results)
    assert "fmax_headroom_ghz" not in results["x_ss"]["div"]
    assert "fmax_headroom_ghz" in results["x_ff"]["div"]


def test_a_limit_given_at_tt_alone_marks_nothing():
    results = results_with(3.0)
    results["x_ss"]["pfd"] = {"reset_pulse_ps": 35.3, "updn_skew_rise_ps": -2.5}
    assert [(bench, figure) for _, bench, figure, _ in crossings.misses(results)] == [("pfd", "updn_skew_rise_ps")]
    assert "| pfd | reset_pulse_ps | 20 to 30 at tt | 35.3 |" in crossings.table_text(results, "2026-12-21")


@pytest.mark.parametrize("q, missed", [(0.0, False), (1.0, True)])
def test_sampler_q_must_be_exactly_its_level(q, missed):
    results = results_with(3.0)
    results["x_ff"]["pfd"] = {"q_err_p15": q, "q_err_p60": 1 - q}
    assert len(crossings.misses(results)) == (2 if missed else 0)
