"""Known-answer tests of the measurement code (dewfall.measure) and of the ngspice runner's
judgement of a log (dewfall.spice). Each answer is tight enough to catch a factor of 2, a swapped
edge or a swapped sign."""

import math

import numpy as np
import pytest

from dewfall import measure, spice


def square(f, duty, t_stop, dt=1e-13, delay=0.0, high=0.7):
    """A trapezoid-free square wave sampled every dt: high for duty of each period."""
    t = np.arange(0, t_stop, dt)
    phase = ((t - delay) * f) % 1.0
    return t, np.where(phase < duty, high, 0.0)


def write(path, text):
    path.write_text(text)
    return path


# ---------------------------------------------------------------- binary raw (write)

def write_raw(path, names, rows, flags="real"):
    """A binary raw file as ngspice's `write` makes it after a transient."""
    header = ["Title: * deck", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(rows, "<f8").tobytes())
    return path


RAW_NAMES = ["time", "v(a)", "v(b)"]
RAW_ROWS = [[1e-9, 0.1, 0.2], [2e-9, 0.3, 0.4], [3e-9, 0.5, 0.6]]


def test_raw_point_is_the_last_at_or_before_the_time(tmp_path):
    path = write_raw(tmp_path / "s.raw", RAW_NAMES, RAW_ROWS)
    assert measure.read_raw_point(path, 2.5e-9) == (2e-9, {"v(a)": 0.3, "v(b)": 0.4})
    assert measure.read_raw_point(path, 3e-9)[0] == 3e-9


def test_raw_point_refuses_what_it_cannot_read(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such raw file"):
        measure.read_raw_point(tmp_path / "none.raw", 2e-9)
    path = write_raw(tmp_path / "s.raw", RAW_NAMES, RAW_ROWS)
    with pytest.raises(measure.MeasureError, match="no point at or before"):
        measure.read_raw_point(path, 0.5e-9)
    short = tmp_path / "short.raw"
    short.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(measure.MeasureError, match="bytes of data"):
        measure.read_raw_point(short, 2e-9)
    with pytest.raises(measure.MeasureError, match="not a binary raw"):
        measure.read_raw_point(write(tmp_path / "text.raw", "Title: x\nValues:\n0 0\n"), 2e-9)
    with pytest.raises(measure.MeasureError, match="not a real transient"):
        measure.read_raw_point(write_raw(tmp_path / "ac.raw", RAW_NAMES, RAW_ROWS, "complex"), 2e-9)
    bad = write_raw(tmp_path / "nan.raw", RAW_NAMES, [[1e-9, float("nan"), 0.2]])
    with pytest.raises(measure.MeasureError, match="nan"):
        measure.read_raw_point(bad, 2e-9)


# ---------------------------------------------------------------- wrdata

GOOD = """ time                v(out)              i(vdd)
 0.000000000000e+00  0.000000000000e+00 -1.000000000000e-04
 1.000000000000e-12  3.500000000000e-01 -2.000000000000e-04
 2.000000000000e-12  7.000000000000e-01 -3.000000000000e-04
"""


def test_wrdata_reads_names_and_columns(tmp_path):
    data = measure.read_wrdata(write(tmp_path / "a.dat", GOOD), ["v(out)", "i(vdd)"])
    assert list(data) == ["time", "v(out)", "i(vdd)"]
    assert data["time"][1] == pytest.approx(1e-12)
    assert data["v(out)"][2] == pytest.approx(0.7)
    assert data["i(vdd)"][0] == pytest.approx(-1e-4)


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such data file"):
        measure.read_wrdata(tmp_path / "none.dat")


def test_wrdata_empty_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(write(tmp_path / "a.dat", ""))


def test_wrdata_wrong_header_fails(tmp_path):
    path = write(tmp_path / "a.dat", GOOD)
    with pytest.raises(measure.MeasureError, match="expected"):
        measure.read_wrdata(path, ["i(vdd)", "v(out)"])          # swapped order
    headless = "\n".join(GOOD.splitlines()[1:]) + "\n"
    with pytest.raises(measure.MeasureError, match="header"):
        measure.read_wrdata(write(tmp_path / "b.dat", headless))


def test_wrdata_short_row_fails(tmp_path):
    cut = GOOD.rstrip()[: -len("-3.000000000000e-04")] + "\n"     # a run killed mid-line
    with pytest.raises(measure.MeasureError, match="fields"):
        measure.read_wrdata(write(tmp_path / "a.dat", cut))


def test_wrdata_non_numeric_row_fails(tmp_path):
    bad = GOOD.replace("3.500000000000e-01", "nan-garbage")
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_wrdata(write(tmp_path / "a.dat", bad))


def test_wrdata_two_runs_in_one_file_fail(tmp_path):
    twice = GOOD + "\n".join(GOOD.splitlines()[1:]) + "\n"
    with pytest.raises(measure.MeasureError, match="backwards"):
        measure.read_wrdata(write(tmp_path / "a.dat", twice))


# ---------------------------------------------------------------- crossings and frequency

def test_crossings_interpolate_and_tell_rise_from_fall():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([0.25])
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([2.75])
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.25, "up")


def test_frequency_period_and_duty_of_a_known_square_wave():
    f0, duty = 5e9, 0.3
    t, v = square(f0, duty, 4e-9, delay=17e-12)
    assert measure.frequency(t, v, 0.35) == pytest.approx(f0, rel=1e-4)
    assert measure.period(t, v, 0.35) == pytest.approx(200e-12, rel=1e-4)
    assert measure.duty_cycle(t, v, 0.35) == pytest.approx(duty, abs=2e-3)    # 0.7 if the edges swapped
    rises, falls = measure.crossings(t, v, 0.35, "rise"), measure.crossings(t, v, 0.35, "fall")
    assert (falls[falls > rises[0]][0] - rises[0]) == pytest.approx(60e-12, abs=0.2e-12)


def test_frequency_window_and_too_few_cycles():
    t, v = square(2e9, 0.5, 10e-9)
    assert measure.frequency(t, v, 0.35, 2e-9, 10e-9) == pytest.approx(2e9, rel=1e-4)
    with pytest.raises(measure.MeasureError, match="whole cycles"):
        measure.frequency(t, v, 0.35, 2e-9, 4e-9)                     # 4 cycles < 8


# ---------------------------------------------------------------- phase error at the PFD

def test_phase_error_sign_div_lagging_is_positive():
    ref = np.arange(10) * 4e-9 + 1e-9
    div = ref + 40e-12
    assert measure.phase_errors(ref, div) == pytest.approx(np.full(10, 40e-12), abs=1e-16)
    assert measure.phase_errors(ref, ref - 40e-12) == pytest.approx(np.full(10, -40e-12), abs=1e-16)


def test_phase_error_pairs_nearest_div_edge():
    ref = np.array([4e-9, 8e-9, 12e-9])
    div = np.array([0.1e-9, 3.9e-9, 8.05e-9, 11.0e-9, 15.9e-9])       # extra and missing edges
    assert measure.phase_errors(ref, div) == pytest.approx([-0.1e-9, 0.05e-9, -1.0e-9], abs=1e-15)


# ---------------------------------------------------------------- power

def test_average_power_of_a_known_current():
    t = np.linspace(0, 10e-9, 1001)
    current = np.where((t % 2e-9) < 1e-9, 3e-3, 1e-3)            # mean 2 mA over whole periods
    assert measure.average_power(t, current, 0.7, 2e-9, 8e-9) == pytest.approx(1.4e-3, rel=1e-2)
    assert measure.average_power(t, current, np.full_like(t, 0.7), 2e-9, 8e-9) == pytest.approx(1.4e-3, rel=1e-2)
    with pytest.raises(measure.MeasureError):
        measure.average_power(t, current, 0.7, 2e-9, 12e-9)


# ---------------------------------------------------------------- tuning and bands

def test_kv_and_kv_over_f_of_known_curves():
    v = [0.25, 0.35, 0.45]
    line = [4e9, 5e9, 6e9]                                         # 10 GHz/V
    assert measure.kv(v, line, 0.35) == pytest.approx(10e9)
    assert measure.kv_over_f(v, line, 0.35) == pytest.approx(2.0)
    curve = [5e9 + 10e9 * (x - 0.35) + 40e9 * (x - 0.35) ** 2 for x in v]
    assert measure.kv(v, curve, 0.35) == pytest.approx(10e9)         # the parabola's slope at vmid
    assert measure.kv(v, curve, 0.45) == pytest.approx(18e9)
    falling = line[::-1]
    assert measure.kv(v, falling, 0.35) == pytest.approx(-10e9)       # sign kept
    with pytest.raises(measure.MeasureError):
        measure.kv([0.3, 0.3], [1e9, 2e9], 0.3)


def band_table(overlaps):
    """A band table whose overlap to the next band is overlaps[b] % of the step (steps 1 GHz)."""
    table = []
    for b in range(len(overlaps) + 1):
        mid = 3e9 + 1e9 * b
        table.append([mid - 0.8e9, mid, mid + 0.8e9])
    table = np.array(table)
    for b, pct in enumerate(overlaps):          # move f(b, vhi) so that the overlap is pct
        table[b, 2] = table[b + 1, 0] + pct / 100 * 1e9
    return table


def test_band_figures_definitions():
    table = band_table([60.0, 45.0, 70.0])
    bands = measure.band_figures(table)
    assert bands["f_lowest"] == table[0, 0] == pytest.approx(2.2e9)
    assert bands["f_highest"] == table[-1, 2] == pytest.approx(6.8e9)
    assert bands["overlap_pct"] == pytest.approx([60.0, 45.0, 70.0])
    assert bands["overlap_min_pct"] == pytest.approx(45.0)
    assert bands["overlap_min_band"] == 1


@pytest.mark.parametrize("overlaps, band", [([25.0, 50.0, 80.0], 0), ([80.0, 50.0, 25.0], 2)])
def test_band_overlap_minimum_in_both_orders(overlaps, band):
    bands = measure.band_figures(band_table(overlaps))
    assert bands["overlap_min_pct"] == pytest.approx(25.0)
    assert bands["overlap_min_band"] == band


def test_band_gap_is_negative_overlap_and_a_falling_step_fails():
    bands = measure.band_figures(band_table([-20.0, 40.0]))
    assert bands["overlap_min_pct"] == pytest.approx(-20.0)
    table = band_table([40.0, 40.0])
    table[2, 1] = table[1, 1] - 1e6
    with pytest.raises(measure.MeasureError, match="not faster"):
        measure.band_figures(table)


# ---------------------------------------------------------------- band steps

def edges_with_step(f1, f2, t_step, t_end, extra_phase=0.0, glitch=None):
    """Rising edges of an oscillator at f1, then f2 from t_step with `extra_phase` rad added at
    once; glitch = (f, duration) runs at f for a while after the step before settling at f2."""
    dt = 1e-14                          # phase in cycles; an edge at each whole cycle
    times = np.arange(0, t_end, dt)
    freq = np.where(times < t_step, f1, f2)
    if glitch:
        freq = np.where((times >= t_step) & (times < t_step + glitch[1]), glitch[0], freq)
    phase = np.cumsum(freq) * dt + np.where(times >= t_step, extra_phase / (2 * math.pi), 0.0)
    return times[1:][np.diff(np.floor(phase)) > 0]


def test_ideal_step_has_no_excursion_and_frequencies_are_found():
    edges = edges_with_step(5e9, 5.5e9, 3.03e-9, 8e-9)
    excursion, f1, f2 = measure.step_excursion(edges, 3.03e-9, 1e-9, 5e-9)
    assert excursion < 0.02
    assert f1 == pytest.approx(5e9, rel=1e-4) and f2 == pytest.approx(5.5e9, rel=1e-4)


@pytest.mark.parametrize("jump", [0.5, -0.5])
def test_step_with_a_phase_jump_reports_its_size(jump):
    edges = edges_with_step(5e9, 4.6e9, 3.03e-9, 8e-9, extra_phase=jump)
    excursion, _, _ = measure.step_excursion(edges, 3.03e-9, 1e-9, 5e-9)
    assert excursion == pytest.approx(0.5, abs=0.02)


def test_step_through_a_far_code_reports_the_lost_phase():
    # 200 ps at 34 % below the new frequency loses 0.34 * 5.5 GHz * 200 ps = 0.374 cycles
    edges = edges_with_step(5e9, 5.5e9, 3.03e-9, 8e-9, glitch=(0.66 * 5.5e9, 200e-12))
    excursion, _, _ = measure.step_excursion(edges, 3.03e-9, 1e-9, 5e-9)
    assert excursion == pytest.approx(2 * math.pi * 0.374, abs=0.03)


def test_step_with_too_few_cycles_fails():
    edges = edges_with_step(5e9, 5.5e9, 3.03e-9, 4e-9)
    with pytest.raises(measure.MeasureError):
        measure.step_excursion(edges, 3.03e-9, 2.5e-9, 3.5e-9)


# ---------------------------------------------------------------- ngspice logs

def test_log_errors_catch_aborts_that_exit_zero():
    log = "Circuit: x\nDoing analysis at TEMP = 25\ndoAnalyses: TRAN:  Timestep too small; time = 1e-09\nrun simulation(s) aborted\n"
    assert len(spice.log_errors(log)) == 2
    assert spice.log_errors("Error on line 4 :\n  unknown subckt: x1 a b ring\n")
    assert spice.log_errors("Circuit: x\nDoing analysis at TEMP = 25\nNo. of Data Rows : 6011\n") == []


def test_run_fails_on_an_error_in_the_log(tmp_path, monkeypatch):
    # a stand-in ngspice that prints an abort and exits 0, as ngspice does
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'Doing analysis at TEMP = 25'\necho 'doAnalyses: TRAN:  Timestep too small'\nexit 0\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{__import__('os').environ['PATH']}")
    with pytest.raises(spice.SpiceError, match="Timestep too small"):
        spice.run(spice.Deck("* x\n.end\n", tmp_path, "x"))


def test_run_fails_when_the_data_file_is_missing(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'Doing analysis at TEMP = 25'\nexit 0\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{__import__('os').environ['PATH']}")
    with pytest.raises(spice.SpiceError, match="wrote no x.dat"):
        spice.run(spice.Deck("* x\n.end\n", tmp_path, "x", ("x.dat",)))
    decks = [spice.Deck("* x\n.end\n", tmp_path, name, (f"{name}.dat",)) for name in ("x", "y")]
    with pytest.raises(spice.SpiceError, match="wrote no x.dat.*1 more of 2 runs failed"):
        spice.run_many(decks, workers=2)


def test_jobs_from_the_environment(monkeypatch):
    monkeypatch.setenv("DEWFALL_JOBS", "3")
    assert spice.jobs() == 3
    monkeypatch.setenv("DEWFALL_JOBS", "zero")
    with pytest.raises(spice.SpiceError):
        spice.jobs()
    monkeypatch.delenv("DEWFALL_JOBS")
    assert 1 <= spice.jobs() <= 4


def test_ngspice_wrdata_round_trip(tmp_path):
    """A real ngspice run: a 5 GHz, 30 % duty pulse through 100 Ohm into 10 fF (tau 1 ps)."""
    deck = """* wrdata format check
Vp p 0 pulse(0 0.7 50p 5p 5p 55p 200p)
R1 p n 100
C1 n 0 10f
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 0.5p 3n 0 0.5p
wrdata pulse.dat v(n) i(vp)
.endc
.end
"""
    spice.run(spice.Deck(deck, tmp_path, "pulse", ("pulse.dat",), timeout=60))
    data = measure.read_wrdata(tmp_path / "pulse.dat", ["v(n)", "i(vp)"])
    assert measure.frequency(data["time"], data["v(n)"], 0.35, 0.1e-9, 3e-9) == pytest.approx(5e9, rel=1e-4)
    assert measure.duty_cycle(data["time"], data["v(n)"], 0.35, 0.1e-9, 3e-9) == pytest.approx(0.3, abs=0.01)


def test_time_average_of_a_ramp_and_a_window_outside_the_run():
    t = np.linspace(0, 1e-9, 11)
    assert measure.time_average(t, t * 1e9, 0.25e-9, 0.75e-9) == pytest.approx(0.5)
    with pytest.raises(measure.MeasureError):
        measure.time_average(t, t, -1e-9, 0.5e-9)


def test_an_operating_point_failure_survives_the_process_pool(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'Error: Transient op failed, timestep too small'\nexit 0\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{__import__('os').environ['PATH']}")
    decks = [spice.Deck("* x\n.end\n", tmp_path, name) for name in ("x", "y")]
    results = spice.run_many(decks, workers=2, keep_going=True)
    assert all(isinstance(result, spice.SpiceError) and result.op_failed for result in results)


@pytest.mark.parametrize("line, op_failed", [
    ("doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node \"x.b10\"", True),
    ("Error: Transient op failed, timestep too small", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 1.5e-08, timestep = 1.25e-24", False),
])
def test_a_failed_start_is_told_from_a_failed_run(tmp_path, monkeypatch, line, op_failed):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\necho 'Doing analysis at TEMP = 25'\necho '{line}'\nexit 0\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{__import__('os').environ['PATH']}")
    with pytest.raises(spice.SpiceError) as caught:
        spice.run(spice.Deck("* x\n.end\n", tmp_path, "x"))
    assert caught.value.op_failed is op_failed
