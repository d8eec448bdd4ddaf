"""Tests of the loop and search benches' own parts: the derived tops, the search's count, the
loop's figures and the oscillator fit, on signals with known answers."""

import numpy as np
import pytest

from dewfall import loop, measure, osc, search, spice, stim, top

VDD = 0.7


def square(edges, t_end, rise=5e-12, dt=1e-12):
    """A sampled clock: high for half of each interval between the given rising edges."""
    t = np.arange(0.0, t_end, dt)
    v = np.zeros_like(t)
    period = np.median(np.diff(edges)) if len(edges) > 1 else 1e-9
    for e in edges:
        v += np.clip((t - e) / rise + 0.5, 0, 1) * (t < e + period / 2)
    return t, np.clip(v, 0, 1) * VDD


# ---------------------------------------------------------------- tops

def test_derive_top_drops_and_adds(tmp_path):
    source = tmp_path / "pll.sp"
    source.write_text(".subckt pll a b vdd vss\nxone a n1 vdd vss one\nxtwo n1 b vdd vss two\n"
                      "Cw_n1 n1 0 {cwire}\nCw_b b 0 {cwire}\n.ends pll\n")
    text = top.derive_top("part", drop=["xtwo"], add=["Rb b vss 1meg"], source=source)
    assert ".subckt part a b vdd vss" in text and ".ends part" in text
    assert "xtwo" not in text and "xone a n1" in text
    assert "Cw_n1" in text            # n1 is still driven by xone
    assert "Cw_b" in text             # b is touched by the added line
    assert text.index("Rb b vss") < text.index(".ends part")


def test_derive_top_orphan_wire_load_goes(tmp_path):
    source = tmp_path / "pll.sp"
    source.write_text(".subckt pll a vdd vss\nxone a vdd vss one\nxtwo q vdd vss two\n"
                      "Cw_q q 0 {cwire}\n.ends pll\n")
    assert "Cw_q" not in top.derive_top("part", drop=["xtwo"], add=[], source=source)


def test_derive_top_missing_instance_fails(tmp_path):
    source = tmp_path / "pll.sp"
    source.write_text(".subckt pll a vdd vss\nxone a vdd vss one\n.ends pll\n")
    with pytest.raises(ValueError):
        top.derive_top("part", drop=["xring"], add=[], source=source)


def test_the_ip_top_has_what_the_benches_replace():
    text = loop.settle_top()
    assert "vcodiv_behav" in text and "xring" not in text and "xpfd" in text
    text = search.search_top()
    assert "xring" in text and "xcp " not in text and "xpfd" not in text


# ---------------------------------------------------------------- stimuli

def test_clock_delay_is_the_first_rising_edge():
    lines = stim.clock("ref", 4e-9, 1.5e-9)
    assert "pulse(0 {vdd} 1.5e-09" in lines[0]


def test_logic_driver_inverts():
    lines = stim.logic("hold", [1, 0], [3e-9])
    # the driver inverts: a 1 at the pin is 0 V at the source, then vdd from 3 ns on
    assert lines[0].startswith("Vhold_in hold_in 0 pwl(0 0 3e-09 0")
    assert "{vdd})" in lines[0]


# ---------------------------------------------------------------- the search's count

def search_data(div_period, t_end=40e-9):
    refs = search.ref_edge(np.arange(0, 10))
    t, ref = square(refs, t_end)
    t_rel = search.release_time()
    divs = t_rel + div_period * np.arange(1, 12)      # the k-th edge k periods after release
    _, div = square(divs, t_end)
    return {"time": t, "v(ref)": ref, "v(div)": div}


def test_search_counts_a_fast_oscillator():
    edges, margin = search.count(search_data(3.9e-9), VDD)
    assert edges == 8 and margin > 0


def test_search_counts_a_slow_oscillator():
    edges, margin = search.count(search_data(4.1e-9), VDD)
    assert edges == 7 and margin < 0


def test_search_count_needs_eight_ref_edges():
    data = search_data(3.9e-9, t_end=20e-9)
    with pytest.raises(measure.MeasureError):
        search.count(data, VDD)


# ---------------------------------------------------------------- the loop's figures

def test_settle_figures_sign_and_size():
    refs = 4e-9 + 4e-9 * np.arange(40)
    errors = np.concatenate([[120e-12], np.full(29, 30e-12), np.full(10, 3e-12)])
    errors[-1] = -5e-12
    t, ref = square(refs, 170e-9)
    _, div = square(refs + errors, 170e-9)
    figures, seq = loop.settle_figures({"time": t, "v(ref)": ref, "v(div)": div}, VDD, 3e-9)
    assert figures["start_error_ps"] == pytest.approx(120, abs=0.5)
    assert figures["lock_error_ps"] == pytest.approx(5, abs=0.5)
    assert figures["static_phase_error_ps"] == pytest.approx(abs(np.mean(errors[-10:])) * 1e12, abs=0.5)
    assert seq[0] > 0                  # div lagging is a positive error


def cycles_data(n_per_period, errors, c1_move):
    refs = 2.1e-9 + 4e-9 * np.arange(13)
    t_end = refs[-1] + 1e-9
    t, ref = square(refs, t_end)
    _, div = square(refs[1:] + errors, t_end)
    ring_edges = [refs[0] - 0.15e-9]
    for k in range(12):
        n = n_per_period[k] if k < len(n_per_period) else 20
        ring_edges += list(refs[k] + 0.05e-9 + (4e-9 / n) * np.arange(n))
    ring_t = np.arange(0.0, t_end, 1e-12)
    phase = np.interp(ring_t, ring_edges, np.arange(len(ring_edges)))
    ring = VDD * ((phase % 1) >= 0.5)          # one rising edge a cycle, half a cycle after each listed edge
    ring = np.interp(t, ring_t, ring)
    c1 = 0.35 + c1_move * (t - t[0]) / (t[-1] - t[0])
    current = np.full_like(t, 1e-3)
    return {"time": t, "v(ref)": ref, "v(div)": div, "v(xpll.rout)": ring,
            "v(xpll.xlpf.z)": c1, "i(vdd)": -current}


def test_cycle_figures_count_and_correction():
    errors = np.linspace(40e-12, 20e-12, 12)
    figures, counts, seq, moved = loop.cycle_figures(cycles_data([20] * 12, errors, +1e-3), VDD, 2e-9, 20)
    assert figures["count_error"] == 0
    assert figures["correction_ok"] == 1
    assert figures["power_mw"] == pytest.approx(0.7, rel=1e-3)


def test_cycle_figures_catch_a_wrong_count_and_a_wrong_sign():
    errors = np.linspace(40e-12, 20e-12, 12)
    counts = [20] * 12
    counts[3] = 21
    figures, *_ = loop.cycle_figures(cycles_data(counts, errors, -1e-3), VDD, 2e-9, 20)
    assert figures["count_error"] >= 1
    assert figures["correction_ok"] == 0      # div lags but C1 fell: wrong sign


# ---------------------------------------------------------------- the oscillator's fit

def test_cubic_fit_recovers_a_cubic():
    v = np.linspace(0.1, 0.6, 11)
    f = 3e9 + 4e9 * v - 1e9 * v ** 2 + 0.5e9 * v ** 3
    coefficients, error = loop.cubic_fit(v, f)
    assert coefficients == pytest.approx([3e9, 4e9, -1e9, 0.5e9], rel=1e-6)
    assert error < 1e-9


def test_cubic_fit_refuses_a_table_it_cannot_follow():
    v = np.linspace(0.1, 0.6, 11)
    f = np.where(v < 0.35, 3e9, 5e9)
    with pytest.raises(measure.MeasureError):
        loop.cubic_fit(v, f)


def test_lock_voltage_outside_the_band_fails():
    with pytest.raises(measure.MeasureError):
        loop.lock_voltage(np.array([0.2, 0.4]), np.array([4e9, 4.5e9]), 5e9)


# ---------------------------------------------------------------- the transistor run's start

def pump_off_data(f_ring, t_release, t_first_div, ref_delay, driver=18e-12, t_end=6.5e-9, dt=0.5e-12):
    """A pump-off run: ref edges at ref_delay + driver + k T_REF, a ring at f_ring, one divided
    edge at t_first_div."""
    refs = ref_delay + driver + loop.T_REF * np.arange(0, 3)
    t, ref = square(refs, t_end, dt=dt)
    _, ring = square(np.arange(0.2e-9, t_end, 1 / f_ring), t_end, dt=dt)
    _, div = square(np.array([t_first_div]), t_end, dt=dt)
    return {"time": t, "v(ref)": ref, "v(div)": div, "v(xpll.rout)": ring}


def test_trim_start_corrects_a_slow_ring_and_places_ref():
    t_release, ref_delay, kv = 2e-9, 1.94e-9, 6e9
    data = pump_off_data(4.995e9, t_release, 5.975e-9, ref_delay)
    v_start, new_delay, f_measured, t_div = loop.trim_start(data, VDD, t_release, ref_delay, 0.38, kv)
    assert f_measured == pytest.approx(4.995e9, rel=2e-4)
    # 5 MHz slow at 6 GHz/V: start 0.83 mV higher (not lower: a slow ring needs more vctrl)
    assert v_start - 0.38 == pytest.approx(5e6 / 6e9, rel=0.05)
    assert t_div == pytest.approx(5.975e-9, abs=1e-12)
    # the trimmed first divided edge comes 0.1 % sooner; ref's edge is START_OFFSET before it
    t_div_trimmed = t_release + (5.975e-9 - t_release) * 4.995e9 / 5e9
    assert new_delay + 18e-12 + loop.T_REF == pytest.approx(t_div_trimmed - loop.START_OFFSET, abs=1e-12)


def test_trim_start_a_fast_ring_starts_lower():
    data = pump_off_data(5.01e9, 2e-9, 5.97e-9, 1.94e-9)
    v_start, *_ = loop.trim_start(data, VDD, 2e-9, 1.94e-9, 0.38, 6e9)
    assert v_start < 0.38


def test_trim_start_refuses_a_run_with_no_divided_edge():
    data = pump_off_data(5e9, 2e-9, 1.5e-9, 1.94e-9)          # the only div edge is before release
    with pytest.raises(measure.MeasureError):
        loop.trim_start(data, VDD, 2e-9, 1.94e-9, 0.38, 6e9)


def test_trim_start_refuses_a_ref_edge_at_the_release():
    # a first divided edge so early that ref's edge before it would cross at the release
    data = pump_off_data(5e9, 2e-9, 2e-9 + loop.T_REF + 40e-12, 1.94e-9)
    with pytest.raises(measure.MeasureError):
        loop.trim_start(data, VDD, 2e-9, 1.94e-9, 0.38, 6e9)


# ---------------------------------------------------------------- the operating point's retries

def fake_runs(monkeypatch, outcomes):
    """spice.run stand-in: each call takes the next outcome ("op", "other" or "ok")."""
    calls = []

    def run(deck):
        calls.append(deck)
        outcome = outcomes[len(calls) - 1]
        if outcome != "ok":
            raise spice.SpiceError(outcome, op_failed=outcome == "op")
        return "log"
    monkeypatch.setattr(spice, "run", run)
    return calls


def test_first_start_tries_every_guess_then_nudges(monkeypatch):
    guesses = len(osc.START_GUESSES)
    calls = fake_runs(monkeypatch, ["op"] * (guesses + 1) + ["ok"])
    guess, nudge = loop.first_start(lambda guess, nudge: (guess, nudge))
    assert (guess, nudge) == (osc.START_GUESSES[1], loop.START_NUDGES[1])
    assert calls[:guesses] == [(g, 0.0) for g in osc.START_GUESSES]


def test_first_start_raises_on_another_failure_at_once(monkeypatch):
    calls = fake_runs(monkeypatch, ["other", "ok"])
    with pytest.raises(spice.SpiceError):
        loop.first_start(lambda guess, nudge: (guess, nudge))
    assert len(calls) == 1


def test_first_start_raises_when_nothing_converges(monkeypatch):
    total = len(osc.START_GUESSES) * len(loop.START_NUDGES)
    calls = fake_runs(monkeypatch, ["op"] * total)
    with pytest.raises(spice.SpiceError):
        loop.first_start(lambda guess, nudge: (guess, nudge))
    assert len(calls) == total
