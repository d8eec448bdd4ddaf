"""Tests of the loop and search benches' own parts: the derived tops, the search's count, the
loop's figures and the oscillator fit, on signals with known answers."""

import dataclasses

import numpy as np
import pytest

from dewfall import handover, loop, loopparts, measure, osc, search, spice, stim, top
from dewfall.model import timemodel

VDD = 0.7
T_REF = loop.T_REF


@pytest.fixture
def corner(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return spice.Corner("tt", "tt", VDD, 25.0, {"cwire": 1.5e-16, "rscale": 1.0, "cscale": 1.0},
                        header, netlist, tmp_path)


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
    assert "xv2i vctrl iv2i pre vring" in text and "Rring vring vss {rring}" in text   # vctrl sees its gate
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


# ---------------------------------------------------------------- loads and lengths

def test_logic_load_is_an_inverter_on_the_logic_supply():
    lines = top.logic_load("div")
    assert "Nload_divp load_div div vdrv vdrv pmos_lvt l=20n nfin=2" in lines
    assert "Nload_divn load_div div 0 0 nmos_lvt l=20n nfin=2" in lines
    assert "Cw_div div 0 {cwire}" in lines
    assert any("nfin=3" in line for line in top.logic_load("lock_sample"))


STATE = {"xpll.vctrl": 0.38, "xpll.xlpf.z": 0.38, "xpll.xring.n1": 0.12, "xpll.xring.b10": 0.03,
         "xpll.xabove.xp": 0.7, "ref": 0.0}


def every_loop_deck(corner):
    settle = loop.settle_deck(corner, 10, (5e9, 6e9, 0, 0), 50e-12, 200.0,
                              loop.SettleStart(0.37, 0.37, 1.0, 0.0, 4e-9), 3e-9, 20e-9)
    held = loop.transistor_deck(corner, 10, 0.38, 0.38, 2e-9, t_stop=6e-9)
    cycles = loop.transistor_deck(corner, 10, 0.381, 0.3812, None, t_stop=46e-9, t_pfd=60e-12, ref_delay=0.3e-9,
                                  state=STATE)
    return {"settle": settle.text, "held": held.text, "cycles": cycles.text}


def deck_lines(text, prefix):
    return [line for line in text.splitlines() if line.startswith(prefix)]


def test_every_loop_deck_loads_the_logic_inputs(corner):
    for name, text in every_loop_deck(corner).items():
        for node in ("div", "lock_sample", "above", "below"):
            assert f"Nload_{node}n load_{node} {node} 0 0" in text, (name, node)
    search_text = search.trial_deck(corner, 8, "vmid", 20, "search").text
    assert "Nload_divn load_div div 0 0" in search_text


def test_held_run_keeps_the_pfd_in_reset_and_cycles_release_it(corner):
    decks = every_loop_deck(corner)
    assert "Vpfd_rst_in pfd_rst_in 0 dc 0" in decks["held"]           # pin held at 1 (the driver inverts)
    assert "Vpfd_rst_in pfd_rst_in 0 pwl(0 0 6e-11 0" in decks["cycles"]
    # the held run releases the dividers; the ten-cycle runs find them counting
    assert "Vdiv_rst_in div_rst_in 0 pwl(0 0 2e-09 0" in decks["held"]
    assert "Vdiv_rst_in div_rst_in 0 dc {vdd}" in decks["cycles"]


def test_the_comparators_start_from_their_decision_in_every_deck(corner):
    decks = dict(every_loop_deck(corner), handover=handover.deck(corner, 400.0)[0].text)
    for name, text in decks.items():
        assert "v(above)=0" not in text and "v(below)=0" not in text, name
        assert top.LATCH_NODESET in text, name
        if name != "cycles":
            start = " ".join(deck_lines(text, ".ic"))
            assert top.COMPARATOR_START in start, name


def test_a_run_from_the_held_state_sets_every_node_and_holds_nothing_else(corner):
    text = every_loop_deck(corner)["cycles"]
    start = " ".join(line[4:] if line.startswith(".ic ") else line[2:]
                     for line in text.splitlines() if line.startswith((".ic ", "+ v(")))
    levels = dict(entry.split("=") for entry in start.split())
    # vctrl and C1 at the trimmed start, every other node where the held run left it
    assert levels == {"v(xpll.vctrl)": "0.381", "v(xpll.xlpf.z)": "0.3812", "v(xpll.xring.n1)": "0.12",
                      "v(xpll.xring.b10)": "0.03", "v(xpll.xabove.xp)": "0.7", "v(ref)": "0"}
    assert not deck_lines(text, ".nodeset v(xpll.vring)") and "xring.n2" not in text


def test_the_held_run_keeps_its_state_and_points_from_before_its_first_ref_edge(corner):
    deck = loop.transistor_deck(corner, 10, 0.38, 0.38, 12e-9, name="held", t_stop=16.3e-9, save_from=11.84e-9,
                                state_file=loop.HELD_STATE)
    assert deck_lines(deck.text, "tran ") == ["tran 1e-12 1.63e-08 1.184e-08 4e-12"]
    assert deck_lines(deck.text, "write ") == [f"write {loop.HELD_STATE}"]
    assert "v(xpll.vring)={vdd*0.55}" in " ".join(deck_lines(deck.text, ".ic"))


def test_largest_steps_by_corner(corner):
    for name, settle, ring, hand in (("tt", 5e-12, 4e-12, 5e-12), ("ss", 5e-12, 4e-12, 5e-12), ("ff", 4e-12, 2e-12, 4e-12)):
        at = dataclasses.replace(corner, name=name)
        decks = every_loop_deck(at)
        assert deck_lines(decks["settle"], "tran ")[0].endswith(f" {settle:.3g}"), name
        assert deck_lines(decks["held"], "tran ")[0].endswith(f" {ring:.3g}"), name
        assert deck_lines(handover.deck(at, 400.0)[0].text, "tran ")[0].endswith(f" {hand:.3g}"), name


def test_a_corner_without_a_step_fails(corner):
    other = dataclasses.replace(corner, name="sf")
    with pytest.raises(measure.MeasureError, match="no settling run's step"):
        every_loop_deck(other)
    with pytest.raises(measure.MeasureError, match="no hand-over step"):
        handover.deck(other, 400.0)


def test_filter_values_and_corner_scales():
    assert top.filter_values() == pytest.approx((1.9e3, 45e-12, 1.875e-12))
    for scale, tau in ((1.0, 85.5e-9), (1.15, 113e-9), (0.85, 62e-9)):
        corner = spice.Corner("x", "tt", VDD, 25.0, {"rscale": scale, "cscale": scale}, None, None, None)
        r1, c1, _ = loop.filter_at(corner)
        assert r1 * c1 == pytest.approx(tau, rel=0.01)


def test_filter_values_refuse_a_filter_without_defaults(tmp_path):
    source = tmp_path / "lpf.sp"
    source.write_text(".subckt lpf vctrl vss r1=1.9k c1=45p\n.ends lpf\n")
    with pytest.raises(ValueError):
        top.filter_values(source)


def test_every_preset_corner_has_a_settling_start_below_lock():
    assert set(loop.START_OFFSET_V) == set(loop.PRESET_BAND)
    assert all(-0.005 < offset < 0 for offset in loop.START_OFFSET_V.values())


def test_settling_run_ends_with_ref_low():
    t_stop = loop.settle_stop(4e-9, loop.SETTLE_PERIODS * T_REF)
    assert (t_stop - 4e-9) / T_REF == pytest.approx(loop.SETTLE_PERIODS + 0.75)
    assert loop.SETTLE_PERIODS >= 2 * loop.LAST + 1


# ---------------------------------------------------------------- the settling run's figures

def settle_errors(tail_step=0.0):
    """150 ps at the first edge, falling; the last twenty at 3 ps, the last ten moved by tail_step."""
    errors = np.concatenate([[150e-12], np.linspace(100e-12, 5e-12, 40), np.full(20, 3e-12)])
    errors[-10:] += tail_step
    errors[-1] -= 8e-12                # one edge off in the last ten: lock_error_ps is its size
    errors[-2] += 8e-12                # (the mean is kept)
    return errors


def test_lock_figures_of_a_settled_run():
    figures, drift = loop.lock_figures(settle_errors())
    assert figures["settled"] == 1 and drift == pytest.approx(0, abs=1e-15)
    assert figures["start_error_ps"] == pytest.approx(150)
    assert figures["lock_error_ps"] == pytest.approx(11)
    assert figures["static_phase_error_ps"] == pytest.approx(3)


def test_lock_figures_of_a_run_still_moving_print_no_lock_figures():
    figures, drift = loop.lock_figures(settle_errors(tail_step=0.6e-12))
    assert figures["settled"] == 0 and drift == pytest.approx(0.6e-12)
    assert "lock_error_ps" not in figures and "static_phase_error_ps" not in figures
    figures, _ = loop.lock_figures(settle_errors(tail_step=-0.6e-12))
    assert figures["settled"] == 0
    figures, _ = loop.lock_figures(settle_errors(tail_step=0.4e-12))
    assert figures["settled"] == 1


def test_lock_figures_need_twenty_one_errors():
    with pytest.raises(measure.MeasureError):
        loop.lock_figures(np.full(20, 3e-12))


def test_segment_errors_sign():
    refs = 4e-9 + T_REF * np.arange(5)
    t, ref = square(refs, 25e-9)
    _, div = square(refs + 30e-12, 25e-9)
    found, errors = loop.segment_errors({"time": t, "v(ref)": ref, "v(div)": div}, VDD, 3e-9)
    assert len(found) == 5 and errors == pytest.approx(np.full(5, 30e-12), abs=0.5e-12)


def test_behavioural_latency():
    t = np.arange(0, 20e-9, 1e-12)
    y = np.sin(2 * np.pi * (t - 1e-9) / T_REF)
    refs = 1e-9 + T_REF * np.arange(1, 5)
    _, div = square(refs + 57e-12, 20e-9)
    assert loop.behavioural_latency({"time": t, "v(xpll.xvco.y)": y, "v(div)": div}, VDD, 2e-9) == \
        pytest.approx(57e-12, abs=1e-12)


# ---------------------------------------------------------------- the dividers' latency

def divider_edges(stage1, stage2, t_ring=200e-12, n_ring=45):
    ring = 2.05e-9 + t_ring * np.arange(n_ring)
    halves = ring[1::2] + stage1                  # every second ring edge
    divs = halves[9::10] + stage2                 # every tenth half-rate edge: ring edge 20, 40
    return ring, halves, divs


def test_divider_latency_known_answer():
    ring, halves, divs = divider_edges(25e-12, 48e-12)
    assert len(divs) == 2
    assert loop.divider_latency(ring, halves, divs) == pytest.approx(73e-12)


def test_divider_latency_longer_than_a_ring_period():
    ring, halves, divs = divider_edges(40e-12, 230e-12)
    assert loop.divider_latency(ring, halves, divs) == pytest.approx(270e-12)


def test_divider_latency_refuses_an_unknown_edge():
    ring, halves, divs = divider_edges(25e-12, 350e-12)      # past 3/4 of the half-rate period
    with pytest.raises(measure.MeasureError):
        loop.divider_latency(ring, halves, divs)
    with pytest.raises(measure.MeasureError):
        loop.divider_latency(ring, halves, np.array([]))


def test_held_figures(corner):
    ring, halves, divs = divider_edges(25e-12, 48e-12, t_ring=1 / 4.99e9)
    t_end = 6.5e-9
    t, rout = square(ring, t_end)
    _, d2 = square(halves, t_end)
    _, div = square(divs[:1], t_end)
    _, ref = square(np.array([1.94e-9 + 18e-12, 1.94e-9 + 18e-12 + T_REF]), t_end)
    data = {"time": t, "v(ref)": ref, "v(div)": div, "v(xpll.rout)": rout, "v(xpll.d2)": d2,
            "v(xpll.vring)": np.full_like(t, 0.46)}
    held = loop.held_figures(data, VDD, 2e-9, 1.94e-9)
    assert held.f_ring == pytest.approx(4.99e9, rel=2e-4)
    assert held.latency == pytest.approx(73e-12, abs=1e-12)
    assert held.t_div == pytest.approx(divs[0], abs=1e-12)
    assert held.driver == pytest.approx(18e-12, abs=1e-12)
    assert held.vring == pytest.approx(0.46)


# ---------------------------------------------------------------- the pump's currents

def test_pump_currents_signs():
    data = {"time": np.array([0, 1e-12]), "i(vhold_up)": np.array([98e-6, 98e-6]),
            "i(vhold_dn)": np.array([-101e-6, -101e-6])}
    assert loop.pump_currents(data) == pytest.approx((98e-6, 101e-6))
    data["i(vhold_dn)"] = -data["i(vhold_dn)"]                 # DN pushing into vctrl: garbled
    with pytest.raises(measure.MeasureError):
        loop.pump_currents(data)


# ---------------------------------------------------------------- the ten-cycle runs' figures

ICP, C1 = 100e-6, 45e-12
E_LOCK = 2e-12


def cycle_data(errors, c1_move, ring_per_div=20, latency=60e-12, t_pfd=1.96e-9):
    """A ten-cycle run: ref edges from t_pfd + 40 ps, div edges errors + E_LOCK after them, ring
    edges ring_per_div a divided period ending latency before each divided edge, C1 moving
    c1_move between the first and the tenth ref edge, 1 mA from the supply."""
    refs = t_pfd + 40e-12 + T_REF * np.arange(loop.CYCLES + 1)
    divs = refs + np.asarray(errors) + E_LOCK
    t_end = refs[-1] + 1e-9
    ring = np.concatenate([a - latency + (b - a) * np.arange(ring_per_div) / ring_per_div
                           for a, b in zip(divs[:-1], divs[1:])] + [[divs[-1] - latency]])
    t, ref = square(refs, t_end)
    _, div = square(divs, t_end)
    _, rout = square(ring, t_end)
    c1 = 0.38 + c1_move * np.clip((t - refs[0]) / (refs[loop.CYCLES - 1] - refs[0]), 0, 1)
    return {"time": t, "v(ref)": ref, "v(div)": div, "v(xpll.rout)": rout, "v(xpll.xlpf.z)": c1,
            "i(vdd)": np.full_like(t, -1e-3)}


def decaying(start, rate=0.8):
    return start * rate ** np.arange(loop.CYCLES + 1)


def full_move(errors):
    return ICP * np.sum(np.abs(errors[:loop.CYCLES - 1])) / C1


def figures_of(errors, move, **kwargs):
    return loop.cycle_figures(cycle_data(errors, move, **kwargs), VDD, 1.96e-9, 20, E_LOCK, ICP, C1)


def test_correction_of_both_signs():
    for sign in (+1, -1):
        errors = decaying(sign * 50e-12)
        found = figures_of(errors, full_move(errors) * sign)
        assert found["corrected"] and found["count_error"] == 0
        assert found["errors"] == pytest.approx(errors, abs=0.3e-12)
        assert found["expected"] == pytest.approx(full_move(errors), rel=0.02)
        assert found["power"] == pytest.approx(0.7e-3, rel=1e-3)


def test_correction_fails_a_weak_pump():
    errors = decaying(50e-12)
    assert not figures_of(errors, full_move(errors) / 10)["corrected"]
    assert not figures_of(-errors, -full_move(errors) / 10)["corrected"]


def test_correction_fails_a_wrong_sign():
    errors = decaying(50e-12)
    assert not figures_of(errors, -full_move(errors))["corrected"]
    assert not figures_of(-errors, full_move(errors))["corrected"]


def test_correction_fails_c1_standing_still():
    errors = decaying(50e-12)
    assert not figures_of(errors, 0.0)["corrected"]
    assert not figures_of(-errors, 0.0)["corrected"]


def test_correction_fails_an_error_that_does_not_fall():
    errors = decaying(50e-12, rate=0.97)                   # 0.74 of its start after ten cycles
    assert not figures_of(errors, full_move(errors))["corrected"]


def test_count_error_counts_between_divided_edges():
    # a counter dividing by 21: every ref period still holds 20 ring edges once the divided
    # edges drift, but each divided period holds 21
    errors = decaying(50e-12)
    assert figures_of(errors, full_move(errors))["count_error"] == 0
    assert figures_of(errors, full_move(errors), ring_per_div=21)["count_error"] == loop.CYCLES
    assert figures_of(errors, full_move(errors), ring_per_div=19)["count_error"] == loop.CYCLES


def test_cycle_figures_need_eleven_edges():
    errors = decaying(50e-12)
    data = cycle_data(errors, full_move(errors))
    short = {name: values[data["time"] < 38e-9] for name, values in data.items()}
    with pytest.raises(measure.MeasureError):
        loop.cycle_figures(short, VDD, 1.96e-9, 20, E_LOCK, ICP, C1)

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


def test_cubic_lock_known_answer():
    coefficients = (3e9, 4e9, -1e9, 0.5e9)
    v = loop.cubic_lock(coefficients, 5e9, 0.4)
    assert loop.cubic(coefficients, v) == pytest.approx(5e9, rel=1e-12)
    assert v == pytest.approx(0.55576, abs=1e-5)


def test_cubic_lock_refuses_a_falling_fit():
    with pytest.raises(measure.MeasureError, match="Kv"):
        loop.cubic_lock((7e9, -6e9, 0.0, 0.0), 5e9, 0.3)


def test_lock_voltage_outside_the_band_fails():
    with pytest.raises(measure.MeasureError):
        loop.lock_voltage(np.array([0.2, 0.4]), np.array([4e9, 4.5e9]), 5e9)



# ---------------------------------------------------------------- the preset band

def test_preset_band_per_corner(corner):
    bands = [loop.preset_band(dataclasses.replace(corner, name=name)) for name in ("tt", "ss", "ff")]
    assert bands == [10, 12, 7]


def test_preset_band_of_an_unknown_corner_fails(corner):
    other = spice.Corner("sf", "sf", VDD, 25.0, {}, corner.header, corner.netlist, corner.folder)
    with pytest.raises(measure.MeasureError):
        loop.preset_band(other)


def test_window_check_passes_a_lock_voltage_inside():
    loop.check_window(10, 0.384, 0.25, 0.45)


@pytest.mark.parametrize("v_lock", [0.24, 0.25, 0.45, 0.46, -0.384])
def test_window_check_fails_a_lock_voltage_outside(v_lock):
    with pytest.raises(measure.MeasureError, match="outside the window"):
        loop.check_window(10, v_lock, 0.25, 0.45)


def test_window_check_fails_a_swapped_window():
    with pytest.raises(measure.MeasureError):
        loop.check_window(10, 0.384, 0.45, 0.25)


def test_search_must_choose_the_preset_band():
    loop.check_search(10, 10)
    for found in (9, 11):
        with pytest.raises(measure.MeasureError, match="preset band is 10"):
            loop.check_search(10, found)


def test_fit_taps_span_the_window():
    taps = np.array(loop.FIT_TAPS)
    assert len(taps) >= 5 and np.all(np.diff(taps) == 1)
    assert taps[0] <= 5 and taps[-1] >= 9         # vlo = 5/14, vhi = 9/14 of vdd


def test_fit_runs_each_tap_once_from_no_guess(monkeypatch, corner):
    ran = []

    def run_many(decks):
        for deck in decks:
            ran.append(deck)
            tap = int(deck.name.split("_")[-1].split("of")[0])
            period = 1 / (4e9 + 0.25e9 * tap)
            t, out = square(np.arange(0.1e-9, 6e-9, period), 6e-9, dt=2e-12)
            data = {"time": t, "v(out)": out, "i(vdd)": np.full_like(t, -2e-3), "v(vring)": np.full_like(t, 0.46),
                    "i(vring_i)": np.full_like(t, 2e-3), "v(vctrl)": np.full_like(t, VDD * tap / 14),
                    "v(vlo)": np.full_like(t, VDD * 5 / 14), "v(vmid)": np.full_like(t, VDD / 2),
                    "v(vhi)": np.full_like(t, VDD * 9 / 14)}
            with open(corner.folder / deck.outputs[0], "w") as out:
                out.write("time " + " ".join(osc.TUNE_VECTORS) + "\n")
                for row in zip(*(data[name] for name in ("time", *osc.TUNE_VECTORS))):
                    out.write(" ".join(f"{value:.12g}" for value in row) + "\n")
    monkeypatch.setattr(spice, "run_many", run_many)
    volts, freqs, _, _, taps = loop.fit_oscillator(corner, 10, lambda line: None)
    assert [deck.name for deck in ran] == [f"tune_b10_{k}of14" for k in loop.FIT_TAPS]
    assert all(".nodeset" not in deck.text for deck in ran)
    assert volts == pytest.approx(VDD * np.array(loop.FIT_TAPS) / 14)
    assert freqs == pytest.approx(4e9 + 0.25e9 * np.array(loop.FIT_TAPS), rel=1e-3)
    assert taps["vhi"] == pytest.approx(0.45)


def fit_stand_in(v_at_5ghz):
    volts = np.linspace(4, 10, 7) * VDD / 14
    return lambda corner, band, log: (volts, 5e9 + 6e9 * (volts - v_at_5ghz), volts + 0.1,
                                      np.full(7, 2e-3), {"vlo": 0.25, "vmid": 0.35, "vhi": 0.45})


def no_run(deck):
    raise AssertionError(f"{deck.name} ran after the preset band failed its check")


@pytest.mark.parametrize("v_at_5ghz", [0.23, 0.47])
def test_bench_fails_where_the_preset_band_locks_outside_the_window(monkeypatch, corner, v_at_5ghz):
    monkeypatch.delenv("DEWFALL_SEARCH", raising=False)
    monkeypatch.setattr(loop, "fit_oscillator", fit_stand_in(v_at_5ghz))
    monkeypatch.setattr(spice, "run", no_run)
    with pytest.raises(measure.MeasureError, match="band 10 locks at"):
        loop.run_bench(corner, log=lambda line: None)


def test_bench_with_the_search_fails_where_it_disagrees(monkeypatch, corner):
    monkeypatch.setenv("DEWFALL_SEARCH", "1")
    monkeypatch.setattr(search, "search", lambda corner, n, log: 11)
    monkeypatch.setattr(loop, "fit_oscillator", fit_stand_in(0.38))
    monkeypatch.setattr(spice, "run", no_run)
    with pytest.raises(measure.MeasureError, match="chose band 11"):
        loop.run_bench(corner, log=lambda line: None)


def test_bench_runs_three_jobs_unless_told(monkeypatch):
    def no_corner():
        raise spice.SpiceError("no corner")
    monkeypatch.setattr(spice, "corner_from_environment", no_corner)
    monkeypatch.setenv("DEWFALL_JOBS", "2")
    assert loop.main() == 1 and spice.jobs() == 2
    monkeypatch.delenv("DEWFALL_JOBS")
    assert loop.main() == 1 and spice.jobs() == 3


# ---------------------------------------------------------------- a run that fails fails the bench

def stubbed_bench(monkeypatch, corner, failing):
    """The bench with every measurement stubbed and the runner failing the runs named in failing
    ("timestep too small"); the pump's run for the model beside the settling run (dewfall.loopparts)
    goes through the runner too. Returns the names of the runs in the order they were asked for."""
    ran = []

    def run(deck):
        ran.append(deck.name)
        if deck.name in failing:
            raise spice.SpiceError(f"{deck.name}.sp: ngspice reported: doAnalyses: TRAN:  Timestep too small")
        return "log"

    def pump(corner, folder, log):
        run(spice.Deck("*", folder, "pump_r1.00"))
        return (0.3, 0.4), (99e-6, 98e-6), (100e-6, 101e-6), 1.2, 1e-10
    monkeypatch.setattr(loopparts, "pump_currents", pump)
    monkeypatch.setattr(loopparts, "vctrl_branches", lambda corner, folder, log: (30e-15, 200e3, 0.1e-12))
    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "corner_from_environment", lambda: corner)
    monkeypatch.setenv("DEWFALL_KEEP_DATA", "1")
    monkeypatch.delenv("DEWFALL_SEARCH", raising=False)
    monkeypatch.setattr(loop, "fit_oscillator", fit_stand_in(0.38))
    trace = {name: np.full(3, 0.38) for name in ("v(xpll.vctrl)", "v(xpll.xlpf.z)", "v(xpll.vring)")}
    monkeypatch.setattr(measure, "read_wrdata", lambda path, names=None: dict(trace, time=np.arange(3.0)))
    monkeypatch.setattr(loop, "held_figures", lambda *args: loop.Held(4.995e9, 16.04e-9, 60e-12, 18e-12, 0.46))
    monkeypatch.setattr(loop, "held_state", lambda deck, t: (15.74e-9, STATE), raising=False)
    monkeypatch.setattr(loop, "pump_currents", lambda data: (100e-6, 100e-6))
    monkeypatch.setattr(loop, "behavioural_latency", lambda data, vdd, t: 60e-12)
    monkeypatch.setattr(loop, "segment_errors", lambda data, vdd, t: (None, settle_errors()))
    monkeypatch.setattr(loop, "cycle_figures", lambda *args: {
        "counts": np.full(10, 20), "errors": np.zeros(11), "moved": 1e-4, "expected": 1e-4, "count_error": 0,
        "corrected": True, "power": 2.5e-3})
    monkeypatch.setattr(handover, "step_figures", lambda data, t_open, t_hand: {
        "vctrl_before": 0.45, "c1_before": 0.45, "vctrl_at_hold": 0.45, "vctrl_after": 0.45, "c1_after": 0.45,
        "step_mv": 0.05, "c1_step_mv": 0.0, "c1_lag_mv": 0.0})
    monkeypatch.setattr(timemodel, "phase_response", lambda parts, band, n, v, c, e, count: settle_errors())
    return ran


def test_the_stubbed_bench_passes(monkeypatch, corner, capsys):
    ran = stubbed_bench(monkeypatch, corner, failing=())
    assert loop.main() == 0
    printed = capsys.readouterr().out
    for name in ("settled", "lock_error_ps", "model_error_pct", "count_error", "correction_ok", "handover_step_mv"):
        assert f"{name} = " in printed
    assert sorted(ran) == sorted(["held", "pump", "settle", "cycles_plus", "cycles_minus", "handover", "pump_r1.00"])


@pytest.mark.parametrize("failing", ["pump_r1.00", "handover", "cycles_minus", "pump", "settle", "held"])
def test_the_bench_fails_when_any_of_its_runs_fails(monkeypatch, corner, capsys, failing):
    # design review S8: the pump's run for the model beside the settling run failed, and the bench
    # printed its other figures and exited 0
    ran = stubbed_bench(monkeypatch, corner, failing=(failing,))
    assert loop.main() == 1
    assert f"{failing}.sp" in capsys.readouterr().err
    assert ran.count(failing) == 1              # a run that stops is not run again


# ---------------------------------------------------------------- the ten-cycle runs' start

COEFFICIENTS = (5e9 - 6e9 * 0.38, 6e9, 0.0, 0.0)             # 6 GHz/V, 5 GHz at 0.38 V


def test_cycle_start_trims_a_slow_ring_and_places_ref():
    held = loop.Held(f_ring=4.995e9, t_div=5.975e-9, latency=60e-12, driver=18e-12, vring=0.46)
    plan = loop.cycle_start(held, 2e-9, 0.38, 0.38, 0.3802, 52e-12, COEFFICIENTS)
    # 5 MHz slow at 6 GHz/V: start 0.83 mV higher (not lower: a slow ring needs more vctrl)
    assert plan.v_ctrl - 0.38 == pytest.approx(5e6 / 6e9, rel=1e-6)
    assert plan.v_c1 - 0.3802 == pytest.approx(5e6 / 6e9, rel=1e-6)
    # the trimmed ring runs at 5 GHz to first order: every ring edge comes 0.1 % sooner from t = 0,
    # the dividers' release with them, and the first divided edge that much sooner less the latency
    scale = 4.995e9 / (4.995e9 / 5e9 * (5e9 + 5e6))
    assert plan.t_release == pytest.approx(2e-9 * scale, abs=1e-16)
    assert plan.t_div == pytest.approx((5.975e-9 - 60e-12) * scale + 60e-12, abs=0.1e-12)
    assert 5.975e-9 - plan.t_div == pytest.approx(5.915e-9 * (1 - scale), rel=1e-6)
    # ref's paired edge 52 ps before it; the source's first edge one period earlier
    assert plan.ref_delay + 18e-12 + T_REF == pytest.approx(plan.t_div - 52e-12, abs=1e-15)
    # the PFD released just after that first ref edge, and the run long enough for ten cycles
    assert plan.t_pfd == pytest.approx(plan.ref_delay + 18e-12 + search.T_LOGIC)
    assert plan.t_stop >= plan.t_div + loop.CYCLES * T_REF


def test_cycle_start_negative_offset_puts_ref_after_div():
    held = loop.Held(f_ring=5e9, t_div=5.98e-9, latency=60e-12, driver=18e-12, vring=0.46)
    plan = loop.cycle_start(held, 2e-9, 0.38, 0.38, 0.38, -48e-12, COEFFICIENTS)
    assert plan.ref_delay + 18e-12 + T_REF - plan.t_div == pytest.approx(48e-12, abs=1e-15)
    assert plan.t_stop >= plan.t_div + 48e-12 + loop.CYCLES * T_REF


def test_cycle_start_a_fast_ring_starts_lower():
    held = loop.Held(f_ring=5.01e9, t_div=5.97e-9, latency=60e-12, driver=18e-12, vring=0.46)
    plan = loop.cycle_start(held, 2e-9, 0.38, 0.38, 0.38, 50e-12, COEFFICIENTS)
    assert plan.v_ctrl < 0.38


def test_cycle_start_from_the_held_state_scales_from_the_state_on():
    held = loop.Held(f_ring=4.995e9, t_div=16.04e-9, latency=60e-12, driver=18e-12, vring=0.46)
    t_snap = 15.74e-9
    plan = loop.cycle_start(held, None, 0.38, 0.38, 0.38, 50e-12, COEFFICIENTS, t_origin=t_snap)
    assert plan.v_ctrl - 0.38 == pytest.approx(5e6 / 6e9, rel=1e-6)
    scale = 4.995e9 / (4.995e9 / 5e9 * (5e9 + 5e6))
    assert plan.t_div == pytest.approx((16.04e-9 - 60e-12 - t_snap) * scale + 60e-12, abs=1e-16)
    # ref's first source edge is the first counted one, the PFD released at the start, the
    # dividers already counting
    assert plan.ref_delay + 18e-12 == pytest.approx(plan.t_div - 50e-12, abs=1e-16)
    assert plan.t_pfd == pytest.approx(search.T_LOGIC) and plan.t_release is None
    assert plan.t_stop >= plan.t_div + loop.CYCLES * T_REF


def test_cycle_start_from_a_state_too_close_to_the_divided_edge_fails():
    held = loop.Held(f_ring=5e9, t_div=16.04e-9, latency=60e-12, driver=18e-12, vring=0.46)
    with pytest.raises(measure.MeasureError, match="ref's first source edge"):
        loop.cycle_start(held, None, 0.38, 0.38, 0.38, 50e-12, COEFFICIENTS, t_origin=15.95e-9)


def test_cycle_start_refuses_a_falling_fit():
    held = loop.Held(f_ring=5e9, t_div=5.98e-9, latency=60e-12, driver=18e-12, vring=0.46)
    with pytest.raises(measure.MeasureError):
        loop.cycle_start(held, 2e-9, 0.38, 0.38, 0.38, 50e-12, (7e9, -6e9, 0.0, 0.0))


# ---------------------------------------------------------------- the PFD-held run's state

def write_state(path, rows):
    """The held run's state file: a binary raw of the run's vectors (sources, device-internal nodes
    and a branch current among them)."""
    names = ["time", "v(xpll.vctrl)", "v(xpll.xlpf.z)", "v(xpll.xring.n1)", "v(ref_in)", "v(vdd)",
             "v(n.xpll.xring.nt1p#di)", "i(vdd)"]
    header = ["Title: * held", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(rows, "<f8").tobytes())


def test_held_state_is_every_node_that_no_source_drives(corner):
    deck = loop.transistor_deck(corner, 10, 0.38, 0.38, 12e-9, name="held", t_stop=16.3e-9)
    write_state(corner.folder / loop.HELD_STATE, [[11.9e-9, 0.38, 0.38, 0.0, 0.0, 0.7, 0.1, -2e-3],
                                                  [15.70e-9, 0.38, 0.3801, 0.21, 0.0, 0.7, 0.2, -3e-3],
                                                  [15.75e-9, 0.38, 0.3802, 0.35, 0.0, 0.7, 0.3, -4e-3]])
    when, state = loop.held_state(deck, 15.74e-9)
    assert when == 15.70e-9
    assert state == {"xpll.vctrl": 0.38, "xpll.xlpf.z": 0.3801, "xpll.xring.n1": 0.21}
    assert {"ref_in", "vdd"} <= loop.source_nodes(deck.text)


def test_held_state_without_the_loop_nodes_fails(corner):
    deck = loop.transistor_deck(corner, 10, 0.38, 0.38, 12e-9, name="held", t_stop=16.3e-9)
    names = ["time", "v(ref_in)", "v(vdd)"]
    header = ["Plotname: Transient Analysis", "Flags: real", "No. Variables: 3", "No. Points: 1", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    (corner.folder / loop.HELD_STATE).write_bytes(("\n".join(header) + "\nBinary:\n").encode()
                                                  + np.array([[1e-9, 0.0, 0.7]], "<f8").tobytes())
    with pytest.raises(measure.MeasureError, match="no vctrl"):
        loop.held_state(deck, 2e-9)


# ---------------------------------------------------------------- the model's agreement

def test_model_agreement_known_answer(monkeypatch):
    errors = np.array([150e-12, 100e-12, 60e-12, 30e-12, 10e-12])
    calls = []

    def phase_response(parts, band, n, v_start, v_c1, phase_start, cycles):
        calls.append((band, n, v_start, v_c1, phase_start, cycles))
        return errors + np.array([0, 0, 12e-12, 0, -5e-12])
    monkeypatch.setattr(timemodel, "phase_response", phase_response)
    pct, _ = loop.model_agreement("parts", 10, 0.37, 0.37, errors)
    assert pct == pytest.approx(100 * 12 / 100)        # peak after the start: 100 ps
    assert calls == [(10, 20, 0.37, 0.37, 150e-12, 5)]


def test_model_agreement_refuses_a_short_response(monkeypatch):
    monkeypatch.setattr(timemodel, "phase_response", lambda *args: np.zeros(3))
    with pytest.raises(measure.MeasureError):
        loop.model_agreement("parts", 10, 0.37, 0.37, np.full(5, 1e-12))

def test_count_error_catches_a_counter_of_n_plus_one_with_the_ring_on_ref():
    # design review L5: the ring runs exactly N cycles a ref period, so ring edges between ref
    # edges stay 20; the counter divides by 21, and its divided periods show it
    t_ring = T_REF / 20
    ring = 1.9e-9 + t_ring * np.arange(21 * (loop.CYCLES + 2))
    divs = ring[20::21][:loop.CYCLES + 2] + 60e-12
    refs = divs[0] - 50e-12 + T_REF * np.arange(loop.CYCLES + 2)
    t_end = divs[-1] + 1e-9
    t, ref = square(refs, t_end)
    _, div = square(divs, t_end)
    _, rout = square(ring, t_end)
    data = {"time": t, "v(ref)": ref, "v(div)": div, "v(xpll.rout)": rout,
            "v(xpll.xlpf.z)": np.full_like(t, 0.38), "i(vdd)": np.full_like(t, -1e-3)}
    found = loop.cycle_figures(data, VDD, refs[0] - T_REF + 60e-12, 20, 0.0, ICP, C1)
    assert found["count_error"] == loop.CYCLES
    assert all(found["counts"] == 21)


# ---------------------------------------------------------------- the lock plot

def write_settle(path, refs, errors, t_end, vdd):
    t, ref = square(refs, t_end)
    _, div = square(refs + errors, t_end)
    ref, div = ref * vdd / VDD, div * vdd / VDD
    with open(path, "w") as out:
        out.write("time v(ref) v(div) v(xpll.vctrl) v(xpll.xlpf.z)\n")
        for row in zip(t[::4], ref[::4], div[::4]):
            out.write(" ".join(f"{value:.12g}" for value in row) + " 0.38 0.38\n")


def test_lock_plot_reads_the_run_at_the_corner_vdd(tmp_path):
    from dewfall import plots
    vdd = 0.63                    # edges at vdd/2 = 0.315 V: a plot at 0.35 V would find none
    (tmp_path / "header.spice").write_text("* ss\n.param vdd=0.63\n.param rscale=1.15\n")
    write_settle(tmp_path / "settle.dat", 4e-9 + T_REF * np.arange(3), 20e-12, 15e-9, vdd)
    (tmp_path / "settle.sp").write_text("* dewfall loop settling run: band 12, N = 20; behavioural\n")
    assert plots.corner_vdd(tmp_path) == vdd
    assert plots.settle_band(tmp_path) == 12
    png = tmp_path / "lock.png"
    plots.lock(png, tmp_path, "ss")
    assert png.stat().st_size > 1000


def test_lock_plot_needs_the_settling_deck(tmp_path):
    from dewfall import plots
    with pytest.raises(FileNotFoundError):
        plots.settle_band(tmp_path)
    (tmp_path / "settle.sp").write_text("* some other deck\n")
    with pytest.raises(measure.MeasureError):
        plots.settle_band(tmp_path)


def test_lock_plot_alone_with_a_missing_folder_fails(tmp_path, capsys):
    from dewfall import plots
    assert plots.main(["--lock", str(tmp_path / "none")]) == 1
    assert plots.main(["--lock", "a", "b"]) == 2


def test_lock_plot_needs_the_corner_header(tmp_path):
    from dewfall import plots
    write_settle(tmp_path / "settle.dat", 4e-9 + T_REF * np.arange(3), 20e-12, 15e-9, VDD)
    with pytest.raises(FileNotFoundError):
        plots.lock(tmp_path / "lock.png", tmp_path)


def test_loop_parts_from_the_bench_and_the_blocks_measurements(monkeypatch, corner):
    monkeypatch.setattr(loopparts, "pump_currents",
                        lambda corner, folder, log: ((0.3, 0.4), (99e-6, 98e-6), (100e-6, 101e-6), 2.0, 1e-10))
    monkeypatch.setattr(loopparts, "vctrl_branches", lambda corner, folder, log: (30e-15, 200e3, 0.1e-12))
    coefficients = (4e9, 6e9, 2e9, -1e9)          # f = 4 + 6 v + 2 v^2 - v^3 GHz
    parts = loop.loop_parts(corner, 10, coefficients, 0.35, {"vlo": 0.25, "vmid": 0.35, "vhi": 0.45},
                            60e-12, print)
    assert parts.tuning.volts == pytest.approx((0.32, 0.35, 0.38))
    for v in (0.33, 0.35, 0.37):
        assert parts.tuning.f(10, v, 25.0) == pytest.approx(loop.cubic(coefficients, v), rel=1e-5)
    assert (parts.r1, parts.c1, parts.c2) == pytest.approx((1.9e3, 45e-12, 1.875e-12))
    assert parts.icp(0.3) == pytest.approx((99e-6, 100e-6))
    assert (parts.c_extra, parts.r_branch, parts.div_latency, parts.leakage) == pytest.approx((30e-15, 200e3, 60e-12, 1e-10))
