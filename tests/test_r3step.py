"""The top-band step run's deck edits and its figures, on synthetic waveforms."""

import numpy as np
import pytest

from dewfall import loop, osc, r3step, spice

VDD = 0.665
PERIOD = 3.7e-9


@pytest.fixture
def corner(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return spice.Corner("ss", "ss", VDD, 110.0, {"cwire": 1.5e-16}, header, netlist, tmp_path)


def plan():
    return loop.CycleStart(0.43, 0.43, 12e-9, 15e-9, 15.5e-9, 19.6e-9, 60e-9)


def sources(text, prefix):
    return [line for line in text.splitlines() if line.startswith(prefix)]


def test_the_stepped_deck_steps_every_bit_at_once_at_n_24(corner):
    deck = r3step.step_deck(corner, plan(), PERIOD, 40e-9, False, "{vdd*0.8}", 0.0, 4e-12)
    # band 14 = 1110 to 15 = 1111: only bit 0 moves (the drivers invert)
    assert sources(deck.text, "Vband0_in") == ["Vband0_in band0_in 0 pwl(0 {vdd} 4e-08 {vdd} 4.001e-08 0)"]
    for bit in (1, 2, 3):
        assert sources(deck.text, f"Vband{bit}_in") == [f"Vband{bit}_in band{bit}_in 0 dc 0"]
    assert sources(deck.text, "Vnsel0_in") == ["Vnsel0_in nsel0_in 0 dc {vdd}"]
    assert sources(deck.text, "Vnsel1_in") == ["Vnsel1_in nsel1_in 0 dc 0"]
    assert sources(deck.text, "Vboost_in") == ["Vboost_in boost_in 0 dc {vdd}"]
    assert sources(deck.text, "Vref_in")[0].endswith(f" {PERIOD:.6g})")
    assert "N = 24" in deck.text.splitlines()[0]
    assert sources(deck.text, "wrdata") == ["wrdata step.dat " + " ".join(r3step.VECTORS)]
    assert deck.timeout == r3step.RUN_TIMEOUT


def test_boost_is_high_for_the_hold_after_the_step(corner):
    deck = r3step.step_deck(corner, plan(), PERIOD, 40e-9, True, None, 0.0, 4e-12)
    end = 40e-9 + r3step.HOLD_CYCLES * PERIOD
    assert sources(deck.text, "Vboost_in") == [
        f"Vboost_in boost_in 0 pwl(0 {{vdd}} 4e-08 {{vdd}} 4.001e-08 0 {end:.6g} 0 {end + 10e-12:.6g} {{vdd}})"]


def test_a_deck_without_the_source_fails():
    with pytest.raises(spice.SpiceError, match="0 sources of"):
        r3step.retimed("* deck\nVband1_in band1_in 0 dc 0\n", r3step.band_sources(14, 15, 1e-9))


def test_the_shifted_plan_keeps_the_counted_ref_edge():
    moved = r3step.shifted_plan(plan(), PERIOD)
    driver = 30e-12
    # the first counted edge, one period after the source's first edge, stays where it was
    assert moved.ref_delay + PERIOD + driver == pytest.approx(plan().ref_delay + loop.T_REF + driver)
    assert moved.t_pfd == pytest.approx(plan().t_pfd + loop.T_REF - PERIOD)


def waveforms(errors, sampler, t_first=20e-9, dt=1e-12):
    """ref and div as pulses at each period, div late by errors[k], and the sampler's output."""
    count = len(errors)
    t = np.arange(0, t_first + (count + 1) * PERIOD, dt)
    refs = t_first + PERIOD * np.arange(count)
    divs = refs + np.asarray(errors)

    def pulses(edges):
        level = np.zeros_like(t)
        for edge in edges:
            level[(t >= edge) & (t < edge + PERIOD / 2)] = VDD
        return level

    level = np.zeros_like(t)
    for k, high in enumerate(sampler):
        level[(t >= refs[k] - PERIOD / 2) & (t < refs[k] + PERIOD / 2)] = VDD * high
    zero = np.zeros_like(t)
    return {"time": t, "v(ref)": pulses(refs), "v(div)": pulses(divs), "v(lock_sample)": level, "v(above)": zero,
            "v(xpll.vctrl)": zero + 0.4}, refs


def test_step_figures_read_errors_past_half_a_period_and_the_sampler():
    before, after = 6, 150
    errors = [1e-12] * before + [1e-12 + 4e-9 * np.exp(-k / 20) * np.sin(k / 8) for k in range(after)]
    sampler = [0] * before + [1] * 100 + [0] * (after - 100)
    data, refs = waveforms(errors, sampler)
    t_step = refs[before] - PERIOD + 60e-12
    figures = r3step.step_figures(data, VDD, refs[0] - PERIOD / 2, t_step, PERIOD)
    assert figures["peak_error_ps"] == pytest.approx(max(errors, key=abs) * 1e12 - 1, abs=5)
    assert figures["peak_error_periods"] > 0.5                          # read whole, not as its nearest edge
    assert figures["slip"] == 0
    hold_edges = r3step.HOLD_CYCLES
    assert figures["sampler_high_after_hold"] == 100 - hold_edges
    assert figures["sampler_longest_outside_hold"] == 100 - hold_edges
    assert figures["lock_holds"] == 1
    settled = np.nonzero(np.abs(np.array(errors) - 1e-12) > r3step.SETTLED_PS * 1e-12)[0][-1] + 1
    assert figures["settle_ns"] == pytest.approx((refs[settled] - t_step) * 1e9, abs=0.1)


def test_a_long_sampler_high_outside_the_hold_loses_lock():
    before, after = 6, 150
    errors = [0.0] * (before + after)
    sampler = [0] * before + [1] * (r3step.HOLD_CYCLES + r3step.LOSS_CYCLES + 2) + [0] * (after - 141)
    data, refs = waveforms(errors, sampler)
    figures = r3step.step_figures(data, VDD, refs[0] - PERIOD / 2, refs[before] - PERIOD + 60e-12, PERIOD)
    assert figures["sampler_longest_outside_hold"] >= r3step.LOSS_CYCLES
    assert figures["lock_holds"] == 0


def test_corner_refused_without_pdk_root(tmp_path, monkeypatch):
    """A kit in the working folder is not taken for the one PDK_ROOT names."""
    kit = tmp_path / "asap7" / "models" / "osdi"
    kit.mkdir(parents=True)
    (kit / "bsimcmg.osdi").write_text("")
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT is not set"):
        r3step.corner_at("ss", 110.0, tmp_path / "run")


# ---------------------------------------------------------------- the runs' start (r3step's own ladder)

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
    guess, nudge, step = r3step.first_start(lambda guess, nudge, step: (guess, nudge, step))
    assert (guess, nudge, step) == (osc.START_GUESSES[1], r3step.START_NUDGES[1], r3step.RING_STEPS[0])
    assert calls[:guesses] == [(g, 0.0, r3step.RING_STEPS[0]) for g in osc.START_GUESSES]


def test_first_start_raises_on_another_failure_at_once(monkeypatch):
    calls = fake_runs(monkeypatch, ["other", "ok"])
    with pytest.raises(spice.SpiceError):
        r3step.first_start(lambda guess, nudge, step: (guess, nudge, step))
    assert len(calls) == 1


def test_first_start_raises_when_nothing_converges(monkeypatch):
    total = len(osc.START_GUESSES) * len(r3step.START_NUDGES)
    calls = fake_runs(monkeypatch, ["op"] * total)
    with pytest.raises(spice.SpiceError):
        r3step.first_start(lambda guess, nudge, step: (guess, nudge, step))
    assert len(calls) == total


def test_first_start_runs_a_stopped_run_again_at_a_finer_step(monkeypatch):
    calls = fake_runs(monkeypatch, ["doAnalyses: TRAN:  Timestep too small; time = 1.16e-08", "ok"])
    assert r3step.first_start(lambda guess, nudge, step: (guess, nudge, step)) == \
        (osc.START_GUESSES[0], 0.0, r3step.RING_STEPS[1])
    assert [step for _, _, step in calls] == list(r3step.RING_STEPS[:2])
    calls = fake_runs(monkeypatch, ["doAnalyses: TRAN:  Timestep too small"] * len(r3step.RING_STEPS) + ["ok"])
    with pytest.raises(spice.SpiceError, match="too small"):
        r3step.first_start(lambda guess, nudge, step: (guess, nudge, step))
    assert len(calls) == len(r3step.RING_STEPS)
