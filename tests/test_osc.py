"""The oscillator bench's own parts, without the transistors: deck text, band drivers, chains,
the measurements of one run on synthetic waveforms, and the printed figures."""

import math

import numpy as np
import pytest

from dewfall import measure, osc, spice

VDD = 0.7


@pytest.fixture
def corner(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return spice.Corner("tt", "tt", VDD, 25.0, {"cwire": 1.5e-16}, header, netlist, tmp_path)


# ---------------------------------------------------------------- decks

def test_tuning_deck_instantiates_the_blocks_and_their_loads(corner):
    text = osc.tuning_deck(corner, 9, "vlo", 6e-9).text
    lines = text.splitlines()
    assert lines[0].startswith("*")                                   # a title line
    assert f'.include "{corner.header}"' in lines and f'.include "{corner.netlist}"' in lines
    for line in ["Xbias iout_cp iout_ugb iout_v2i vdd 0 bias",
                 "Xv2i vctrl iout_v2i 0 vring vdd 0 v2i",
                 "Vring_i vring vring_r 0", "Xring vring_r band0 band1 band2 band3 out vdd 0 ring",
                 "Xladder vlo vmid vhi vdd 0 ladder",
                 "Xdiv out div2 vdd vdd 0 tspc2",
                 "Xbuf out clk_out vdd 0 outbuf",
                 "Cload clk_out 0 20f",
                 "Ncpin iout_cp iout_cp 0 0 nmos_lvt l=20n nfin=4",
                 "Nugbin iout_ugb iout_ugb 0 0 nmos_lvt l=20n nfin=4",
                 "Vctl vctl_src 0 {vdd*5/14}",
                 "Rctl vctl_src vctrl 1k",
                 "tran 1e-12 6e-09 0 2e-12",
                 ".options method=trap",
                 ".ic v(xring.n1)=0 v(xring.n2)={vdd}",
                 ".nodeset v(vring)={vdd*2/3}"]:
        assert line in lines, line
    assert "set num_threads=1" in lines
    assert "wrdata tune_b09_vlo.dat v(out) i(vdd) v(vring) i(vring_i) v(vctrl) v(vlo) v(vmid) v(vhi)" in lines
    assert ".lib" not in text and "7nm_" not in text                   # models come from the header


@pytest.mark.parametrize("tap, expr", [("vlo", "{vdd*5/14}"), ("vmid", "{vdd*7/14}"),
                                       ("vhi", "{vdd*9/14}"), ("vdd", "{vdd}"), ("4/14", "{vdd*4/14}")])
def test_vctrl_at_the_ladder_taps(corner, tap, expr):
    assert f"Vctl vctl_src 0 {expr}" in osc.tuning_deck(corner, 0, tap, 6e-9).text.splitlines()


def test_static_band_drivers_are_the_inverse_of_the_code():
    # band 5 = 0101: bits 0 and 2 set, so their drivers' inputs are low
    assert osc.band_sources([5], []) == ["dc 0", "dc {vdd}", "dc 0", "dc {vdd}"]


def test_carry_step_moves_every_bit_in_one_edge():
    sources = osc.band_sources([7, 8, 7], [5e-9, 10e-9])
    for bit, source in enumerate(sources):
        start = "0" if bit < 3 else "{vdd}"                            # 7 = 0111
        other = "{vdd}" if bit < 3 else "0"
        assert source == f"pwl(0 {start} 5e-09 {start} 5.01e-09 {other} 1e-08 {other} 1.001e-08 {start})"


def test_step_that_leaves_a_bit_alone_keeps_it_constant():
    sources = osc.band_sources([4, 5, 4], [5e-9, 10e-9])
    assert sources[0].startswith("pwl(0 {vdd} 5e-09 {vdd} 5.01e-09 0")
    assert sources[1:] == ["dc {vdd}", "dc 0", "dc {vdd}"]
    with pytest.raises(ValueError):
        osc.band_sources([15, 16], [1e-9])


# ---------------------------------------------------------------- planned steps and windows

# f(b, tap) of the whole run of 9972eac where it was printed: (f_lowest, f_highest, f_max) at
# ss -20 C and ff -20 C, the slowest and the fastest points
SLOWEST = (1.545e9, 7.261e9)
FASTEST = (2.947e9, 10.926e9, 12.38e9)


def test_floors_lie_under_the_slowest_point_and_ceilings_over_the_fastest():
    assert osc.frequency_floor(0, "vlo") < 0.95 * SLOWEST[0]
    assert osc.frequency_floor(15, "vhi") < 0.95 * SLOWEST[1]
    assert osc.frequency_ceiling(0, "vlo") > 1.1 * FASTEST[0]
    assert osc.frequency_ceiling(15, "vhi") > 1.1 * FASTEST[1]
    assert osc.frequency_ceiling(15, "vdd") > 1.1 * FASTEST[2]
    for band in range(osc.BANDS):
        floors = [osc.frequency_floor(band, tap) for tap in ("4/14", "vlo", "vmid", "vhi", "vdd")]
        ceilings = [osc.frequency_ceiling(band, tap) for tap in ("4/14", "vlo", "vmid", "vhi", "vdd")]
        assert np.all(np.diff(floors) > 0) and np.all(np.diff(ceilings) > 0)
        assert all(low < high for low, high in zip(floors, ceilings))


def test_the_band_law_keeps_the_ends_and_is_linear_in_period():
    law = osc.band_law(2e9, 8e9)
    assert law[0] == pytest.approx(2e9) and law[-1] == pytest.approx(8e9)
    assert np.allclose(np.diff(1 / law), np.diff(1 / law)[0])


def test_step_for_gives_fifty_steps_a_cycle_within_the_largest_step():
    assert osc.step_for(2e9) == pytest.approx(osc.LARGEST_STEP)
    assert osc.step_for(10e9) == pytest.approx(2e-12)
    assert osc.step_for(12.4e9) == pytest.approx(1.6e-12)               # 1.613 ps on the 0.1 ps grid
    assert osc.step_for(2e9, 3.7e-12) == pytest.approx(3.7e-12)
    for f in (8.1e9, 9.3e9, 11e9, 14e9):
        assert f * osc.step_for(f) * osc.STEPS_PER_CYCLE <= 1 + 1e-9
        assert f * (osc.step_for(f) + osc.STEP_GRID) * osc.STEPS_PER_CYCLE > 1
    assert osc.LARGEST_STEP <= 2.5e-12                                  # the tspc2 stops the run from 3.5 ps


def test_the_largest_step_goes_with_the_points_speed():
    # band 15 at vdd in the whole run of 9972eac: ff -20 C 12.38 GHz stopped at 3.5 ps and not at
    # 3 ps, tt -20 C 10.20 GHz once at 3.5 ps, ss 7.74 to 8.25 GHz never at 4 ps
    assert osc.largest_step(12.38e9) <= 2.5e-12
    assert osc.largest_step(10.2e9) < 3.0e-12
    assert 3.4e-12 <= osc.largest_step(8.25e9) < 3.8e-12
    assert osc.largest_step(5e9) == osc.LARGEST_STEP_SLOW


def test_too_few_steps_a_cycle_fail():
    osc.check_steps("x", 10e9, 2e-12)
    with pytest.raises(measure.MeasureError, match="fewer than 50 steps"):
        osc.check_steps("x", 10.5e9, 2e-12)


# ---------------------------------------------------------------- one run's measurements

def ring_wave(f, t_stop, dt=0.5e-12, vdd=VDD, drift=0.0):
    """A full-swing square wave at f (frequency rising by `drift` per second, relative)."""
    t = np.arange(0, t_stop, dt)
    phase = f * (t + drift * t * t / 2)
    return t, np.where(phase % 1.0 < 0.5, vdd, 0.0)


def tran_words(deck):
    """The words of a deck's tran line: tran step stop 0 max_step."""
    return next(line for line in deck.text.splitlines() if line.startswith("tran")).split()


def tuning_data(f, t_stop=6e-9, current=0.5e-3, drift=0.0, vmid=VDD / 2):
    t, out = ring_wave(f, t_stop, drift=drift)
    const = np.ones_like(t)
    return {"time": t, "v(out)": out, "i(vdd)": -current * const, "v(vring)": 0.5 * const, "i(vring_i)": 0.4 * current * const,
            "v(vctrl)": vmid * const, "v(vlo)": VDD * 5 / 14 * const, "v(vmid)": vmid * const,
            "v(vhi)": VDD * 9 / 14 * const}


def test_tuning_point_frequency_and_power():
    f, power, ends = osc.tuning_point(tuning_data(4.321e9), VDD, 2e-9)
    assert f == pytest.approx(4.321e9, rel=1e-3)
    assert power == pytest.approx(0.35e-3, rel=1e-6)                  # 0.5 mA from 0.7 V
    assert ends["iring"] == pytest.approx(0.2e-3, rel=1e-6)
    osc.check_taps(ends, VDD, "vmid")


def test_tuning_point_refuses_too_few_cycles_and_an_unsettled_ring():
    with pytest.raises(measure.MeasureError, match="whole cycles"):
        osc.tuning_point(tuning_data(1.5e9), VDD, 2e-9)              # 6 cycles in 4 ns
    with pytest.raises(measure.MeasureError, match="not settled"):
        osc.tuning_point(tuning_data(4e9, drift=0.01e9), VDD, 2e-9)    # 2 % drift over the window
    dead = tuning_data(4e9)
    dead["v(out)"] = np.zeros_like(dead["time"])
    with pytest.raises(measure.MeasureError, match="does not run"):
        osc.tuning_point(dead, VDD, 2e-9)


def test_taps_that_differ_from_the_ladder_fail():
    ends = {"vring": 0.5, "vctrl": 0.352, "vlo": 0.25, "vmid": 0.35, "vhi": 0.45}
    with pytest.raises(measure.MeasureError, match="vctrl"):
        osc.check_taps(ends, VDD, "vmid")
    ends = {"vring": 0.5, "vctrl": 0.35, "vlo": 0.25, "vmid": 0.35, "vhi": 0.46}
    with pytest.raises(measure.MeasureError, match="vhi"):
        osc.check_taps(ends, VDD, "vmid")
    osc.check_taps(dict(ends, vhi=0.45, vctrl=0.7), VDD, "vdd")        # vctrl at vdd has no tap


# ---------------------------------------------------------------- chains

def chain_wave(segments, freqs, dt=0.25e-12, vdd=VDD, jump=None):
    """A sine at freqs[i] through segments[i], with continuous phase, and the bench's other
    vectors: vctrl at each segment's tap (vdd where the tap is vdd), the ladder's taps fixed.
    jump(t) adds a relative frequency error at time t."""
    t = np.arange(0, segments[-1].end + dt, dt)
    f = np.zeros_like(t)
    vctrl = np.zeros_like(t)
    for segment, value in zip(segments, freqs):
        inside = (t >= segment.start) & (t < segment.end + dt)
        f[inside] = value
        vctrl[inside] = vdd * osc.tap_share(segment.tap)
    if jump is not None:
        f = f * (1 + jump(t))
    phase = np.cumsum(f) * dt
    const = np.ones_like(t)
    return {"time": t, "v(out)": vdd / 2 * (1 - np.cos(2 * np.pi * phase)), "i(vdd)": -1e-3 * const,
            "v(vring)": 0.45 * const, "i(vring_i)": 0.8e-3 * const, "v(vctrl)": vctrl,
            "v(vlo)": vdd * 5 / 14 * const, "v(vmid)": vdd * 7 / 14 * const, "v(vhi)": vdd * 9 / 14 * const}


def test_chain_plan_holds_each_point_for_its_settling_and_window():
    points = [(0, "vlo"), (1, "vlo"), (2, "vlo")]
    segments = osc.chain_plan(points, {points[0]: 3e-9, points[1]: 2.5e-9, points[2]: 2e-9})
    assert [segment.point for segment in segments] == points
    times = [value for s in segments for value in (s.start, s.settle, s.end)]
    # 0 to 1 sets bit 0, 1 to 2 sets bit 1
    assert times == pytest.approx([0, 1.5e-9, 4.5e-9, 4.5e-9, 0.6e-9, 7.6e-9, 7.6e-9, 1e-9, 10.6e-9])
    assert all(after.start == before.end for before, after in zip(segments, segments[1:]))


def test_the_settling_after_a_switch_goes_with_the_plates_it_switches_off():
    assert osc.switch_settle(6, 7) == osc.SETTLE_BY_BIT[0]
    assert osc.switch_settle(5, 6) == osc.SETTLE_BY_BIT[1]
    assert osc.switch_settle(11, 12) == osc.SETTLE_BY_BIT[2]
    assert osc.switch_settle(7, 8) == osc.SETTLE_BY_BIT[3] == max(osc.SETTLE_BY_BIT)
    assert osc.switch_settle(8, 7) == osc.SETTLE_BY_BIT[2]                  # sets bits 0 to 2
    assert osc.switch_settle(15, 14) == osc.SETTLE_BY_BIT[0]                # sets none


def test_chain_deck_switches_bands_and_steps_vctrl(corner):
    points = [(14, "vhi"), (15, "vhi"), (15, "vdd")]
    segments = [osc.Segment(14, "vhi", 0, 1.5e-9, 3e-9), osc.Segment(15, "vhi", 3e-9, 1e-9, 5e-9),
                osc.Segment(15, "vdd", 5e-9, 1e-9, 7e-9)]
    deck = osc.chain_deck(corner, "chain_vhi", segments, "{vdd*2/3}", 1.6e-12)
    lines = deck.text.splitlines()
    t1, t2 = segments[0].end, segments[1].end
    assert f"Vctl vctl_src 0 pwl(0 {{vdd*9/14}} {t2:.6g} {{vdd*9/14}} {t2 + 10e-12:.6g} {{vdd}})" in lines
    assert f"Vbin0 bin0_src 0 pwl(0 {{vdd}} {t1:.6g} {{vdd}} {t1 + 10e-12:.6g} 0)" in lines      # 14 to 15: bit 0
    assert "Vbin1 bin1_src 0 dc 0" in lines and "Rbin1 bin1_src bin1 10" in lines
    assert f"tran 1e-12 {segments[-1].end:.6g} 0 1.6e-12" in lines
    assert deck.outputs == ("chain_vhi.dat",)
    assert osc.vctrl_source(segments[:2]) == "{vdd*9/14}"


def test_chain_results_measure_every_segment(corner):
    points = [(band, "vlo") for band in range(4)]
    segments = osc.chain_plan(points, dict.fromkeys(points, 2e-9))
    freqs = [3e9, 3.2e9, 3.45e9, 3.7e9]
    data = chain_wave(segments, freqs)
    deck = spice.Deck("", corner.folder, "chain_vlo", ("chain_vlo.dat",))
    results = measure_chain(corner, deck, data, segments, 2e-12)
    for segment, f in zip(segments, freqs):
        found, power, ends, t_from = results[segment.point]
        assert found == pytest.approx(f, rel=2e-4)
        assert power == pytest.approx(0.7e-3, rel=1e-6) and ends["iring"] == pytest.approx(0.8e-3)
        assert t_from == pytest.approx(segment.start + segment.settle)
        osc.check_taps(ends, VDD, "vlo")


def measure_chain(corner, deck, data, segments, step):
    """chain_results on synthetic data written as ngspice's wrdata."""
    names = list(osc.TUNE_VECTORS)
    rows = np.column_stack([data["time"]] + [data[name] for name in names])
    with open(corner.folder / deck.outputs[0], "w") as out:
        out.write("time " + " ".join(names) + "\n")
        np.savetxt(out, rows, fmt="%.12g")
    return osc.chain_results(deck, segments, VDD, step)


def test_a_chain_point_before_it_settles_or_with_too_few_cycles_fails(corner):
    points = [(0, "vlo"), (1, "vlo")]
    segments = osc.chain_plan(points, dict.fromkeys(points, 2e-9))
    deck = spice.Deck("", corner.folder, "chain_vlo", ("chain_vlo.dat",))
    # a 2 % drift through the second window
    late = segments[1].start + segments[1].settle
    data = chain_wave(segments, [3e9, 3.3e9], jump=lambda t: np.where(t > late, 0.02 * (t - late) / 2e-9, 0))
    with pytest.raises(measure.MeasureError, match="band 1 at vlo: not settled"):
        measure_chain(corner, deck, data, segments, 2e-12)
    with pytest.raises(measure.MeasureError, match="band 0 at vlo: .*whole cycles"):
        measure_chain(corner, deck, chain_wave(segments, [0.9e9, 3.3e9]), segments, 2e-12)   # 1.8 periods in 2 ns
    with pytest.raises(measure.MeasureError, match="fewer than 50 steps"):
        measure_chain(corner, deck, chain_wave(segments, [3e9, 3.3e9]), segments, 6.5e-12)
    (corner.folder / "chain_vlo.dat").write_text("time v(out)\n0 0\n")   # garbled: a vector short
    with pytest.raises(measure.MeasureError, match="header"):
        osc.chain_results(deck, segments, VDD, 2e-12)
    (corner.folder / "chain_vlo.dat").unlink()
    with pytest.raises(measure.MeasureError, match="no such data file"):
        osc.chain_results(deck, segments, VDD, 2e-12)


def test_each_chain_is_planned_from_the_tap_below(corner):
    law = osc.band_law(2.5e9, 9e9)
    deck, segments, step = osc.chain_for(corner, "vlo", None, None, 8e9, 3.7e-12)
    assert deck.name == "chain_vlo" and step == pytest.approx(osc.step_for(8e9))
    assert [s.point for s in segments] == [(band, "vlo") for band in range(osc.BANDS)]
    for s in segments:
        assert s.end - s.start - s.settle == pytest.approx(osc.chain_window(osc.frequency_floor(s.band, "vlo")), abs=1e-12)
    deck, segments, step = osc.chain_for(corner, "vmid", None, list(law), 1.2 * law[-1], 2.3e-12)
    assert step == pytest.approx(2.3e-12)                                # the point's largest step
    for s in segments:
        assert s.end - s.start - s.settle == pytest.approx((osc.CHAIN_CYCLES + 1) / law[s.band], abs=1e-12)
    assert ".nodeset v(vring)={vdd*2/3}" in deck.text.splitlines()       # no known point


def test_the_probe_is_band_15_at_vdd_from_its_own_operating_point(corner):
    deck, step = osc.probe_deck(corner, osc.LARGEST_STEP)
    lines = deck.text.splitlines()
    assert "Vctl vctl_src 0 {vdd}" in lines and "Vbin0 bin0 0 dc 0" in lines and ".nodeset v(vring)={vdd*2/3}" in lines
    assert step == pytest.approx(osc.step_for(osc.frequency_ceiling(15, "vdd")))
    assert float(tran_words(deck)[2]) * osc.frequency_floor(15, "vdd") > osc.T_START * osc.frequency_floor(15, "vdd") + osc.MIN_CYCLES + 1 - 1e-6


# ---------------------------------------------------------------- tune, for the other benches

def record_runs(monkeypatch, f=5e9, fail=None):
    """Runs that note each deck's (name, stop, step) and fail where fail(deck) gives an error;
    every read gives a ring at f."""
    ran = []

    def fake_run_many(decks):
        decks = list(decks)
        for deck in decks:
            words = tran_words(deck)
            ran.append((deck.name, float(words[2]), float(words[4])))
            if fail and fail(deck):
                raise fail(deck)
        return ["log"] * len(decks)

    monkeypatch.setattr(osc.spice, "run_many", fake_run_many)
    monkeypatch.setattr(osc, "_read", lambda deck, vectors: tuning_data(f, t_stop=float(tran_words(deck)[2])))
    return ran


def test_tune_widens_the_window_to_the_floor_and_narrows_the_step_to_the_ceiling(corner, monkeypatch):
    ran = record_runs(monkeypatch, f=3e9)
    results = osc.tune(corner, [(0, "vlo"), (15, "vhi"), (8, "vmid")], {(8, "vmid"): 6e-9}, {(8, "vmid"): 4e-12})
    stops = {name: (stop, step) for name, stop, step in ran}
    assert stops["tune_b00_vlo"][0] == pytest.approx(float(osc.whole_ps(osc.T_START + 9 / osc.frequency_floor(0, "vlo"))))
    assert stops["tune_b08_vmid"] == pytest.approx((osc.T_START + 6e-9, osc.LARGEST_STEP))   # 4 ps asked
    assert stops["tune_b15_vhi"][1] == pytest.approx(osc.step_for(osc.frequency_ceiling(15, "vhi")))
    assert stops["tune_b00_vlo"][1] == pytest.approx(2e-12)
    assert all(result[3] == osc.T_START for result in results.values())
    assert len(ran) == 3                                                   # one run a point


def test_tune_runs_nothing_again(corner, monkeypatch):
    stop = spice.SpiceError("doAnalyses: TRAN:  Timestep too small")
    ran = record_runs(monkeypatch, fail=lambda deck: stop if deck.name == "tune_b03_vmid" else None)
    with pytest.raises(spice.SpiceError, match="Timestep too small"):
        osc.tune(corner, [(3, "vmid")])
    assert len(ran) == 1
    monkeypatch.setattr(osc.spice, "run_many", lambda decks: ["log"] * len(list(decks)))
    monkeypatch.setattr(osc, "_read", lambda deck, vectors: tuning_data(1.5e9, t_stop=float(tran_words(deck)[2]) - 1.5e-9))
    with pytest.raises(measure.MeasureError, match="tune_b03_vmid: .*whole cycles"):
        osc.tune(corner, [(3, "vmid")])
    monkeypatch.setattr(osc, "_read", lambda deck, vectors: tuning_data(12e9, t_stop=float(tran_words(deck)[2])))
    with pytest.raises(measure.MeasureError, match="fewer than 50 steps"):
        osc.tune(corner, [(3, "vmid")])                                    # 12 GHz at 2 ps


# ---------------------------------------------------------------- one-band steps

F_MID = osc.band_law(2e9, 7e9)


def test_step_plan_goes_up_and_back_with_the_carry_held():
    codes, times, switches, t_stop = osc.step_plan(F_MID)
    assert codes == list(range(16)) + list(range(14, -1, -1))
    assert [s.codes for s in switches] == list(zip(codes, codes[1:])) and len(switches) == 30
    assert [s.t for s in switches] == times and t_stop > times[-1]
    held = [s for s in switches if s.held]
    assert [s.codes for s in held] == [(7, 8), (8, 7)]
    segments = dict(zip(range(31), np.diff([osc.T_START] + times + [t_stop])))
    assert segments[8] == pytest.approx(osc.drift_hold())                # band 8 after 7 to 8
    assert segments[23] == pytest.approx(osc.drift_hold())               # band 7 after 8 to 7
    for number, switch in enumerate(switches):
        lower = min(switch.codes)
        assert switch.span == pytest.approx(max(3e-9, 20 / F_MID[lower]), abs=1e-12)
        # each fit and the excursion's reach lie inside the segments on either side
        assert segments[number] >= switch.span / 2 - 1e-15 and segments[number + 1] >= switch.span - 1e-15
    _, delayed, _, _ = osc.step_plan(F_MID, delay=5e-12)
    assert delayed[0] == pytest.approx(times[0] + 5e-12)


def test_a_step_chain_from_a_middle_band_starts_in_band_0():
    codes, times, switches, t_stop = osc.step_plan(F_MID, 12, 15)
    assert codes == [0, 12, 13, 14, 15, 14, 13, 12]
    assert times[0] == pytest.approx(osc.CHAIN_START)                     # band 0, then 12 unmeasured
    assert [s.codes for s in switches] == [(12, 13), (13, 14), (14, 15), (15, 14), (14, 13), (13, 12)]
    assert switches[0].t - times[0] >= osc.switch_settle(0, 12) + switches[0].span - 1e-15
    assert not any(s.held for s in switches)
    low = osc.step_plan(F_MID, 0, 12)[2]
    assert len(low) + len(switches) == 30 and [s.codes for s in low if s.held] == [(7, 8), (8, 7)]


def test_the_steps_split_where_the_lower_bands_step_saves_most():
    split, chains = osc.step_split(F_MID, 3.7e-12)
    assert split is not None and split >= osc.DRIFT_BAND + 1
    assert chains[(0, split)] == pytest.approx(osc.step_for(1.05 * F_MID[split], 3.7e-12))
    assert chains[(split, 15)] == pytest.approx(osc.step_for(1.05 * F_MID[15], 3.7e-12))
    whole = osc.step_plan(F_MID)[3] / osc.step_for(1.05 * F_MID[15], 3.7e-12)
    assert sum(osc.step_plan(F_MID, *span)[3] / step for span, step in chains.items()) < whole
    # where one step serves every band, one chain
    split, chains = osc.step_split(F_MID, 1e-12)
    assert split is None and list(chains) == [(0, 15)]


def test_step_chain_deck(corner):
    deck = osc.step_chain_deck(corner, F_MID, "{vdd*2/3}", 2.5e-12)
    lines = deck.text.splitlines()
    assert "Vctl vctl_src 0 {vdd*7/14}" in lines and "Rbin3 bin3_src bin3 10" in lines
    assert deck.outputs == ("steps.dat",) and "wrdata steps.dat v(out) v(band0) v(band1) v(band2) v(band3)" in lines
    _, times, _, t_stop = osc.step_plan(F_MID)
    assert f"tran 1e-12 {t_stop:.6g} 0 2.5e-12" in lines
    bit3 = next(line for line in lines if line.startswith("Vbin3 "))
    assert bit3.count("{vdd}") == 3 and f"{times[7]:.6g}" in bit3         # set at 7 to 8, cleared at 8 to 7


def step_chain_data(switches, t_stop, f_mid, jumps=None, drift=0.0, tau=4e-9, skew=0.0, dt=0.5e-12):
    """The step chain's out and band bits: band b at f_mid[b]; jumps[k] rad of phase added at
    switch k; after each switch the frequency moves by the share drift towards its end with time
    constant tau; bit 0 switches skew late."""
    t = np.arange(0, t_stop, dt)
    code = np.zeros(len(t), int)
    since = np.full(len(t), np.inf)
    extra = np.zeros_like(t)
    for number, switch in enumerate(switches):
        after = t >= switch.t
        code[after] = switch.codes[1]
        since[after] = t[after] - switch.t
        if jumps and number in jumps:
            extra[after] += jumps[number] / (2 * math.pi)
    f = np.asarray(f_mid)[code] * (1 + drift * np.where(np.isinf(since), 0, 1 - np.exp(-since / tau)))
    phase = np.cumsum(f) * dt + extra
    data = {"time": t, "v(out)": VDD / 2 * (1 + np.sin(2 * np.pi * phase))}
    for bit in range(4):
        shifted = code.copy()
        if bit == 0 and skew:
            for switch in switches:
                shifted[(t >= switch.t) & (t < switch.t + skew)] = switch.codes[0]
        data[f"v(band{bit})"] = np.where((shifted >> bit) & 1, VDD, 0.0)
    return data


def test_step_results_read_every_step_its_frequencies_and_the_carry():
    _, _, switches, t_stop = osc.step_plan(F_MID)
    data = step_chain_data(switches, t_stop, F_MID, jumps={3: 0.3, 22: -0.5}, skew=4e-12)
    steps = osc.step_results(data, VDD, switches)
    assert [step[:2] for step in steps] == [s.codes for s in switches]
    for number, (a, b, excursion, f1, f2, skew, drift, settle) in enumerate(steps):
        assert f1 == pytest.approx(F_MID[a], rel=1e-4) and f2 == pytest.approx(F_MID[b], rel=1e-4)
        expected = {3: 0.3, 22: 0.5}.get(number, 0.0)
        # without a jump the excursion is the ring's phase at the switch against the ideal
        # step's, within about 2 pi |df| / f
        assert excursion == pytest.approx(expected, abs=0.05 + 2 * math.pi * abs(F_MID[b] - F_MID[a]) / F_MID[a])
        if (a & 1) != (b & 1) and (a >> 1) != (b >> 1):                # bit 0 and another bit
            assert skew == pytest.approx(4e-12, abs=1e-12)
        elif (a >> 1) == (b >> 1):
            assert skew == 0.0
        assert (drift is None) == (not switches[number].held)
    held = [step for step in steps if step[6] is not None]
    assert [step[:2] for step in held] == [(7, 8), (8, 7)]
    assert all(abs(step[6]) < 1e-3 and step[7] is not None for step in held)


def test_step_results_read_the_drift_and_settling_of_the_carry():
    _, _, switches, t_stop = osc.step_plan(F_MID)
    data = step_chain_data(switches, t_stop, F_MID, drift=-0.002, tau=4e-9)
    steps = osc.step_results(data, VDD, switches)
    for _, _, _, _, f_after, _, drift, settle in (step for step in steps if step[6] is not None):
        span = switches[7].span
        # f_after is fitted over the second half span; 20 ns on, the ring has moved by the rest
        expected = 100 * -0.002 * (np.exp(-0.75 * span / 4e-9) - np.exp(-20e-9 / 4e-9))
        assert drift == pytest.approx(expected, abs=0.012)
        assert 4e-9 * math.log(10) < settle < 4e-9 * math.log(10) + 2.5e-9


def test_step_results_fail_when_a_bit_does_not_switch():
    _, _, switches, t_stop = osc.step_plan(F_MID)
    data = step_chain_data(switches, t_stop, F_MID)
    data["v(band3)"] = np.zeros_like(data["time"])                   # the carry never arrives
    with pytest.raises(measure.MeasureError, match="band3"):
        osc.step_results(data, VDD, switches)


def test_a_ring_that_keeps_drifting_never_settles():
    edges = np.cumsum(np.full(200, 200e-12) * (1 + 1e-5 * np.arange(200)))
    assert osc.settling_time(edges, 0.0, edges[-1], 1 / 200e-12) is None


def test_a_settled_ring_settles_at_its_first_window():
    edges = np.arange(100) * 200e-12
    assert osc.settling_time(edges, 0.0, edges[-1], 5e9) == pytest.approx(10 * 200e-12)


# ---------------------------------------------------------------- figures

def table(kv_over_f_per_band):
    """A tuning table whose Kv/f at vmid is the given value in each band."""
    volts = [VDD * n / d for _, n, d in osc.TAPS]
    rows = []
    for band, kvf in enumerate(kv_over_f_per_band):
        mid = 3e9 * 1.08 ** band
        rows.append([mid * (1 + kvf * (v - volts[1])) for v in volts])
    return np.array(rows)


@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_extremes_in_either_order(order):
    kvf = np.linspace(1.0, 1.4, 16)[::order]
    excursions = [0.1, 0.7, 0.2][::order]
    values = osc.summary(table(kvf), 12.5e9, 3.2e-3, VDD, excursions)
    assert values["kv_over_f_min"] == pytest.approx(1.0)
    assert values["kv_over_f_max"] == pytest.approx(1.4)
    assert values["step_excursion_max_rad"] == pytest.approx(0.7)
    assert values["f_max_ghz"] == pytest.approx(12.5)
    assert values["power_mw"] == pytest.approx(3.2)


def test_summary_band_figures():
    f = table(np.full(16, 1.25))
    values = osc.summary(f, 12e9, 1e-3, VDD, [0.1])
    assert values["f_lowest_ghz"] == pytest.approx(f[0, 0] / 1e9)
    assert values["f_highest_ghz"] == pytest.approx(f[15, 2] / 1e9)
    # each step is 8 % of f(b, vmid); the window spans 1.25 * 0.2 V = 25 % of f: overlap
    # = (1.125 f - 1.08 * 0.875 f) / (0.08 f) = 25.3 %
    assert values["overlap_min_pct"] == pytest.approx(100 * (1.125 - 1.08 * 0.875) / 0.08, rel=1e-6)
    assert list(values) == ["f_lowest_ghz", "f_highest_ghz", "overlap_min_pct", "f_max_ghz",
                            "kv_over_f_min", "kv_over_f_max", "power_mw", "step_excursion_max_rad"]


def test_summary_without_steps_prints_no_step_figure():
    values = osc.summary(table(np.full(16, 1.25)), 12e9, 1e-3, VDD, None)
    assert "step_excursion_max_rad" not in values and values["power_mw"] == pytest.approx(1.0)
    assert "step_drift_max_pct" not in values and "step_settle_max_ns" not in values


def test_summary_takes_the_largest_drift_of_either_sign_and_the_slowest_settling():
    values = osc.summary(table(np.full(16, 1.25)), 12e9, 1e-3, VDD, [0.1, 0.2], [0.004, -0.011], [3e-9, 7e-9])
    assert values["step_drift_max_pct"] == pytest.approx(0.011)
    assert values["step_settle_max_ns"] == pytest.approx(7.0)
    values = osc.summary(table(np.full(16, 1.25)), 12e9, 1e-3, VDD, [0.1, 0.2], [0.004, 0.3], [3e-9, None])
    assert values["step_settle_max_ns"] == pytest.approx(osc.DRIFT_TIME * 1e9)   # never settled


# ---------------------------------------------------------------- the ring's band bank

RING = osc.LIMITS.parents[1] / "analog" / "ring.sp"


def ring_elements():
    """{name: (nodes, value text)} of the ring's resistors, capacitors and devices."""
    found = {}
    for line in RING.read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0][0] in "RCN":
            found[words[0]] = (words[1:-1] if words[0][0] in "RC" else words[1:5], words[-1])
    return found


def scaled(value_text, scale):
    number = value_text.strip("{}").split("*")[0]
    return float(number.replace("k", "e3").replace("f", "e-15")) * scale


def corner_scales():
    import tomllib
    with open(osc.LIMITS, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    return {entry["name"]: (entry["params"]["rscale"], entry["params"]["cscale"]) for entry in corners}


def test_every_off_plate_has_a_keeper_to_vss_of_two_to_five_ns():
    elements = ring_elements()
    plates = {nodes[1]: (name, value) for name, (nodes, value) in elements.items()
              if name.startswith("Cb") and len(name) == 4}
    assert len(plates) == 12
    for plate, (cap, cap_value) in plates.items():
        keepers = [(name, nodes, value) for name, (nodes, value) in elements.items()
                   if name.startswith("R") and plate in nodes]
        assert len(keepers) == 1, plate
        name, nodes, value = keepers[0]
        assert set(nodes) == {plate, "vss"}, name
        assert "*rscale" in value and "*cscale" in cap_value
        for corner, (rscale, cscale) in corner_scales().items():
            tau = scaled(value, rscale) * scaled(cap_value, cscale)
            assert 2e-9 <= tau <= 5e-9, (name, corner, tau)


def test_no_plate_is_held_through_a_low_resistance_or_to_vdd():
    # a plate held by a switch or a small resistor is an AC ground, and its capacitor stays on the
    # ring node at every code (review of the changes, T2)
    elements = ring_elements()
    plates = {nodes[1] for name, (nodes, _) in elements.items() if name.startswith("Cb")}
    for name, (nodes, value) in elements.items():
        touching = plates & set(nodes)
        if not touching:
            continue
        if name.startswith("N"):
            assert name.startswith("Ns") and nodes[2:] == ["vss", "vss"], name       # the bank's own switch
        elif name.startswith("R"):
            assert scaled(value, 0.85) > 5e3 and "vdd" not in nodes, name


OWN_TEMP = {"tt": 25.0, "ss": 110.0, "ff": -20.0}


def point(tmp_path, name, cwire, temp=None):
    temp = OWN_TEMP[name] if temp is None else temp
    return spice.Corner(name, name, VDD, temp, {"cwire": cwire}, tmp_path / "h", tmp_path / "n", tmp_path)


def test_steps_run_at_ss_and_ff_at_their_own_wire_load_and_temperature(tmp_path):
    assert osc.runs_steps(point(tmp_path, "ss", 0.15e-15))
    assert osc.runs_steps(point(tmp_path, "ff", 0.15e-15))
    assert not osc.runs_steps(point(tmp_path, "tt", 0.15e-15))        # R4 names ss and ff
    assert not osc.runs_steps(point(tmp_path, "ss", 0.3e-15))         # a stretch run
    assert not osc.runs_steps(point(tmp_path, "ss", 0.15e-15, -20.0))  # the other end of the range
    assert not osc.runs_steps(point(tmp_path, "ff", 0.15e-15, 110.0))


def test_steps_need_the_corner_table(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "ff"\ntemp = -20\nparams = { cwire = 1e-16 }\n')
    with pytest.raises(spice.SpiceError):
        osc.runs_steps(point(tmp_path, "ss", 0.15e-15), limits)        # no ss in the table
    with pytest.raises(spice.SpiceError):
        osc.runs_steps(point(tmp_path, "ss", 0.15e-15), tmp_path / "missing.toml")


def test_csv_round_trip(tmp_path):
    f = table(np.full(16, 1.25))
    osc.write_csv(tmp_path / "t.csv", f, VDD, [1e-3] * 16)
    volts, back = osc.read_csv(tmp_path / "t.csv")
    assert volts == pytest.approx([0.25, 0.35, 0.45])
    assert back == pytest.approx(f, rel=1e-4)
    rows = (tmp_path / "t.csv").read_text().splitlines()
    assert len(rows) == 17 and rows[0].startswith("band,")


def test_bench_fails_outside_the_sign_off_command(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert osc.main([]) == 1
    assert "SIGNOFF" in capsys.readouterr().err


OP_LOG = """Doing analysis at TEMP = 110.000000 and TNOM = 27.000000

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                      0.665
xbias.vref                              0.3325
vring                                 0.543107
xring.n1                                     0
xring.g3                                 0.665
band3                              8.51408e-08
bin3                                     0.665
vctl_src                                0.3325
vbin3#branch                      -2.09589e-12
vdd#branch                         -0.00238649


No. of Data Rows : 1388
"""


def test_operating_point_reads_the_nodes_of_the_log():
    nodes = osc.operating_point(OP_LOG)
    assert nodes["vring"] == pytest.approx(0.543107) and nodes["xbias.vref"] == pytest.approx(0.3325)
    assert not any("#" in node for node in nodes) and len(nodes) == 8
    assert osc.operating_point("Doing analysis at TEMP = 25\nNo. of Data Rows : 10\n") == {}
    assert osc.operating_point(OP_LOG.replace("0.543107", "0.54x3107")) == {}      # a garbled voltage


def test_known_guess_sets_the_band_and_leaves_out_driven_nodes():
    known = {"vmid": osc.operating_point(OP_LOG)}
    guess = osc.known_guess(known, 8, "vmid", 0.665)            # band 8: bit 3 set
    assert guess["band3"] == pytest.approx(0.665) and guess["xring.g3"] == pytest.approx(0.0)
    assert guess["vring"] == pytest.approx(0.543107)
    assert not {"vdd", "bin3", "vctl_src", "xring.n1"} & set(guess)
    assert osc.known_guess(known, 8, "vhi", 0.665) == osc.OP_GUESS   # no run at vhi yet
    assert osc.known_guess(None, 8, "vmid", 0.665) == osc.OP_GUESS


def test_a_known_guess_sets_every_node(corner):
    guess = osc.known_guess({"vlo": osc.operating_point(OP_LOG)}, 3, "vlo", VDD)
    lines = osc.tuning_deck(corner, 3, "vlo", 6e-9, guess).text.splitlines()
    nodesets = " ".join(line for line in lines if line.startswith(".nodeset"))
    # band 3 = 0011: bit 3 clear, so its driver's output is low and the ring's switch gate high
    assert "v(vring)=0.543107" in nodesets and "v(band3)=0 " in nodesets + " " and "v(xring.g3)=0.7" in nodesets
    assert ".ic v(xring.n1)=0 v(xring.n2)={vdd}" in lines


def test_operating_points_come_from_short_runs_of_band_0(corner, monkeypatch):
    ran = []

    def fake_run_many(decks):
        decks = list(decks)
        for deck in decks:
            lines = deck.text.splitlines()
            ran.append((deck.name, next(line for line in lines if line.startswith("tran")),
                        next(line for line in lines if line.startswith(".nodeset")), lines[0]))
            (corner.folder / f"{deck.name}.log").write_text(OP_LOG)
        return ["log"] * len(decks)

    monkeypatch.setattr(osc.spice, "run_many", fake_run_many)
    found = osc.operating_points(corner, ["vlo", "vmid"])
    assert [entry[:3] for entry in ran] == [("op_vlo", "tran 1e-12 2e-12 0 1e-12", ".nodeset v(vring)={vdd*2/3}"),
                                             ("op_vmid", "tran 1e-12 2e-12 0 1e-12", ".nodeset v(vring)={vdd*2/3}")]
    assert all("band 0," in entry[3] for entry in ran)
    assert found["vmid"]["vring"] == pytest.approx(0.543107)
    (corner.folder / "op_vlo.log").write_text("no listing\n")
    monkeypatch.setattr(osc.spice, "run_many", lambda decks: ["log"] * len(list(decks)))
    with pytest.raises(spice.SpiceError, match="lists no operating point"):
        osc.operating_points(corner, ["vlo"])


def test_an_operating_point_that_fails_fails_the_bench(corner, monkeypatch):
    def failing(decks):
        raise spice.SpiceError("Transient op failed", op_failed=True)

    monkeypatch.setattr(osc.spice, "run_many", failing)
    with pytest.raises(spice.SpiceError, match="op failed"):
        osc.operating_points(corner, ["vlo"])


def test_the_doubled_wire_load_prints_no_highest_frequency(tmp_path):
    assert osc.own_wire_load(point(tmp_path, "tt", 0.15e-15))
    assert not osc.own_wire_load(point(tmp_path, "tt", 0.3e-15))
    values = osc.summary(table(np.full(16, 1.25)), None, 1e-3, VDD, None)
    assert "f_max_ghz" not in values and "overlap_min_pct" in values


def test_plot_writes_a_png(tmp_path):
    osc.write_csv(tmp_path / "t.csv", table(np.full(16, 1.25)), VDD, [1e-3] * 16)
    assert osc.main(["plot", str(tmp_path / "t.png"), str(tmp_path / "t.csv"), "tt"]) == 0
    assert (tmp_path / "t.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert osc.main(["plot", str(tmp_path / "t.png")]) == 2


def test_ring_nodes_for_the_start_must_exist():
    ring = ".subckt ring vring band0 band1 band2 band3 out vdd vss\nNp1a p1 n1 vring vdd pmos_lvt nfin=4\nNp1b n2 n1 p1 vdd pmos_lvt nfin=4\n.ends ring\n"
    osc.check_ring_nodes("* cells\n" + ring)
    with pytest.raises(spice.SpiceError, match="no node n2"):
        osc.check_ring_nodes(ring.replace("n2 ", "x2 "))
    with pytest.raises(spice.SpiceError, match="no subcircuit ring"):
        osc.check_ring_nodes(".subckt v2i a b\n.ends v2i\n")
