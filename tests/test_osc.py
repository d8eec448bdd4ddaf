"""The oscillator bench's own parts, without the transistors: deck text, band drivers, the
measurements of one run on synthetic waveforms, and the printed figures."""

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
                 ".ic v(xring.n1)=0 v(xring.n2)={vdd}"]:
        assert line in lines, line
    assert "set num_threads=1" in lines
    assert "wrdata tune_b09_vlo.dat v(out) i(vdd) v(vring) i(vring_i) v(vctrl) v(vlo) v(vmid) v(vhi)" in lines
    assert ".lib" not in text and "7nm_" not in text                   # models come from the header


@pytest.mark.parametrize("tap, expr", [("vlo", "{vdd*5/14}"), ("vmid", "{vdd*7/14}"),
                                       ("vhi", "{vdd*9/14}"), ("vdd", "{vdd}")])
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


def test_step_deck_switches_up_then_down(corner):
    deck = osc.step_deck(corner, 3, 3e-9)
    (t1, t2), t_stop = osc.step_times(3e-9)
    assert (t1, t2, t_stop) == pytest.approx((5e-9, 8e-9, 11e-9))
    assert f"tran 1e-12 {t_stop:.6g} 0 2e-12" in deck.text
    lines = deck.text.splitlines()
    assert "Vbin2 bin2_src 0 pwl(0 {vdd} 5e-09 {vdd} 5.01e-09 0 8e-09 0 8.01e-09 {vdd})" in lines  # 3 to 4 to 3
    assert "Rbin2 bin2_src bin2 10" in lines and "Nbn2 band2 bin2 0 0 nmos_lvt l=20n nfin=4" in lines
    # the tuning decks keep their sources on the drivers' inputs
    assert "Vbin2 bin2 0 dc {vdd}" in osc.tuning_deck(corner, 3, "vmid", 6e-9).text.splitlines()
    assert deck.outputs == ("step_b03.dat",)
    assert "tran 1e-12 1.1e-08 0 1e-12" in osc.step_deck(corner, 3, 3e-9, max_step=1e-12).text


# ---------------------------------------------------------------- one run's measurements

def ring_wave(f, t_stop, dt=0.5e-12, vdd=VDD, drift=0.0):
    """A full-swing square wave at f (frequency rising by `drift` per second, relative)."""
    t = np.arange(0, t_stop, dt)
    phase = f * (t + drift * t * t / 2)
    return t, np.where(phase % 1.0 < 0.5, vdd, 0.0)


def tran_words(deck):
    """The words of a deck's tran line: tran step stop 0 max_step."""
    return next(line for line in deck.text.splitlines() if line.startswith("tran")).split()


def record_stops(monkeypatch, f=5e9):
    """Runs that do nothing but note each deck's stop time; every read gives a ring at f."""
    stops = []

    def fake_run_many(decks, keep_going=False):
        decks = list(decks)
        stops.extend(float(tran_words(deck)[2]) for deck in decks)
        return ["log"] * len(decks)

    monkeypatch.setattr(osc.spice, "run_many", fake_run_many)
    monkeypatch.setattr(osc, "_read", lambda deck, vectors: tuning_data(f, t_stop=float(tran_words(deck)[2])))
    return stops


def record_guesses(monkeypatch, fails):
    """Runs that note each deck's (name, first .nodeset value) and fail its operating point where
    fails(name, guess) holds."""
    ran = []

    def fake_run_many(decks, keep_going=False):
        results = []
        for deck in decks:
            guess = next((line.split("=", 1)[1] for line in deck.text.splitlines() if line.startswith(".nodeset")), None)
            ran.append((deck.name, guess))
            failed = fails(deck.name, guess)
            results.append(spice.SpiceError("Transient op failed", op_failed=True) if failed else "log")
        return results

    monkeypatch.setattr(osc.spice, "run_many", fake_run_many)
    return ran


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


def test_taps_that_differ_from_the_ladder_fail():
    ends = {"vring": 0.5, "vctrl": 0.352, "vlo": 0.25, "vmid": 0.35, "vhi": 0.45}
    with pytest.raises(measure.MeasureError, match="vctrl"):
        osc.check_taps(ends, VDD, "vmid")
    ends = {"vring": 0.5, "vctrl": 0.35, "vlo": 0.25, "vmid": 0.35, "vhi": 0.46}
    with pytest.raises(measure.MeasureError, match="vhi"):
        osc.check_taps(ends, VDD, "vmid")


def step_data(band, segment, f_low, f_high, jump=0.0, skew=0.0, dt=0.5e-12):
    """A run of band b to b+1 and back: out at f_low, f_high, f_low, with `jump` rad of phase
    added at the up step; band bits switch at the nominal instants (+ skew on bit 0)."""
    (t1, t2), t_stop = osc.step_times(segment)
    t = np.arange(0, t_stop, dt)
    f = np.where((t >= t1) & (t < t2), f_high, f_low)
    phase = np.cumsum(f) * dt + np.where(t >= t1, jump / (2 * math.pi), 0.0)
    data = {"time": t, "v(out)": np.where(phase % 1.0 < 0.5, VDD, 0.0)}
    for bit in range(4):
        code = np.where((t >= t1 + (skew if bit == 0 else 0)) & (t < t2), band + 1, band)
        data[f"v(band{bit})"] = np.where((code >> bit) & 1, VDD, 0.0)
    return data


def test_step_run_measures_both_steps():
    data = step_data(7, 4e-9, 5e9, 5.6e9, jump=0.3, skew=4e-12)
    steps = osc.step_run(data, VDD, 7, 4e-9)
    (up_from, up_to, up_exc, f1, f2, up_skew, drift, settle), (down_from, down_to, down_exc, *_) = steps
    assert (up_from, up_to, down_from, down_to) == (7, 8, 8, 7)
    assert up_exc == pytest.approx(0.3, abs=0.05)
    assert down_exc < 0.05
    assert f1 == pytest.approx(5e9, rel=1e-3) and f2 == pytest.approx(5.6e9, rel=1e-3)
    assert up_skew == pytest.approx(4e-12, abs=1e-12)
    assert drift is None and settle is None                          # a run of plain segments


def drifting_data(band, segment, hold, f_low, f_high, drift, tau, dt=0.5e-12):
    """A carry run held for `hold` after each step, whose frequency after each step moves by the
    share `drift` towards its end with time constant tau."""
    (t1, t2), t_stop = osc.step_times(segment, hold=hold)
    t = np.arange(0, t_stop, dt)
    base = np.where((t >= t1) & (t < t2), f_high, f_low)
    since = np.where(t >= t2, t - t2, np.where(t >= t1, t - t1, np.inf))
    f = base * (1 + drift * (1 - np.exp(-since / tau)))
    f = np.where(np.isinf(since), f_low, f)
    phase = np.cumsum(f) * dt
    # a sine, so that the crossings read to far under 0.02 % of a 10-cycle window
    data = {"time": t, "v(out)": VDD / 2 * (1 + np.sin(2 * np.pi * phase))}
    for bit in range(4):
        code = np.where((t >= t1) & (t < t2), band + 1, band)
        data[f"v(band{bit})"] = np.where((code >> bit) & 1, VDD, 0.0)
    return data


def test_the_carry_run_holds_each_band_for_the_drift_time(corner):
    hold = osc.drift_hold()
    assert hold >= osc.DRIFT_TIME
    (t1, t2), t_stop = osc.step_times(4e-9, hold=hold)
    assert (t1, t2, t_stop) == pytest.approx((6e-9, 6e-9 + hold, 6e-9 + 2 * hold))
    deck = osc.step_deck(corner, osc.DRIFT_BAND, 4e-9, hold=hold)
    assert f"tran 1e-12 {t_stop:.6g} 0 2e-12" in deck.text


def test_step_run_reads_the_drift_and_settling_of_the_carry():
    hold = osc.drift_hold()
    data = drifting_data(7, 4e-9, hold, 5e9, 5.6e9, -0.002, 4e-9)
    steps = osc.step_run(data, VDD, 7, 4e-9, hold=hold)
    for _, _, _, _, f_after, _, drift, settle in steps:
        # f_after is fitted 2 to 4 ns after the step; 20 ns on the ring has moved by the rest
        assert drift == pytest.approx(100 * -0.002 * (np.exp(-3e-9 / 4e-9) - np.exp(-20e-9 / 4e-9)), abs=0.01)
        # within 0.02 % of the late frequency once 0.002 exp(-t / tau) < 2e-4, less half a window
        assert 4e-9 * math.log(10) < settle < 4e-9 * math.log(10) + 2.5e-9


def test_a_ring_that_keeps_drifting_never_settles():
    edges = np.cumsum(np.full(200, 200e-12) * (1 + 1e-5 * np.arange(200)))
    assert osc.settling_time(edges, 0.0, edges[-1], 1 / 200e-12) is None


def test_a_settled_ring_settles_at_its_first_window():
    edges = np.arange(100) * 200e-12
    assert osc.settling_time(edges, 0.0, edges[-1], 5e9) == pytest.approx(10 * 200e-12)


def test_step_run_fails_when_a_bit_does_not_switch():
    data = step_data(7, 4e-9, 5e9, 5.6e9)
    data["v(band3)"] = np.zeros_like(data["time"])                   # the carry never arrives
    with pytest.raises(measure.MeasureError, match="band3"):
        osc.step_run(data, VDD, 7, 4e-9)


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


def test_a_slow_point_runs_again_with_a_longer_window(corner, monkeypatch):
    ran = []

    def fake_run_many(decks, keep_going=False):
        decks = list(decks)
        ran.extend(deck.name for deck in decks)
        return ["log"] * len(decks)

    def fake_read(deck, vectors):
        t_stop = float(tran_words(deck)[2])
        return tuning_data(1.5e9, t_stop=t_stop)                      # 6 cycles in the first window

    monkeypatch.setattr(osc.spice, "run_many", fake_run_many)
    monkeypatch.setattr(osc, "_read", fake_read)
    results = osc.tune(corner, [(0, "vlo")])
    assert ran == ["tune_b00_vlo", "tune_b00_vlo"]
    assert results[(0, "vlo")][0] == pytest.approx(1.5e9, rel=1e-3)


def test_a_ring_that_does_not_run_fails(corner, monkeypatch):
    def dead(deck, vectors):
        data = tuning_data(4e9)
        data["v(out)"] = np.zeros_like(data["time"])
        return data

    monkeypatch.setattr(osc.spice, "run_many", lambda decks, keep_going=False: ["log"] * len(list(decks)))
    monkeypatch.setattr(osc, "_read", dead)
    with pytest.raises(measure.MeasureError, match="does not run"):
        osc.tune(corner, [(0, "vlo")])


def test_a_late_settling_point_is_measured_later(corner, monkeypatch):
    starts = []

    def fake_read(deck, vectors):
        t_stop = float(tran_words(deck)[2])
        data = tuning_data(3e9, t_stop=t_stop)
        t = data["time"]
        f = np.where(t < 3.5e-9, 3.3e9, 3e9)                          # settles at 3.5 ns
        data["v(out)"] = np.where((np.cumsum(f) * (t[1] - t[0])) % 1.0 < 0.5, VDD, 0.0)
        starts.append(t_stop)
        return data

    monkeypatch.setattr(osc.spice, "run_many", lambda decks, keep_going=False: ["log"] * len(list(decks)))
    monkeypatch.setattr(osc, "_read", fake_read)
    results = osc.tune(corner, [(0, "vlo")])
    f, _, _, t_from = results[(0, "vlo")]
    assert starts == pytest.approx([6e-9, 8e-9])
    assert t_from == pytest.approx(4e-9)
    assert f == pytest.approx(3e9, rel=1e-3)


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


def test_an_operating_point_that_fails_runs_again_with_the_next_guess(corner, monkeypatch):
    ran = record_guesses(monkeypatch, lambda name, guess: name == "tune_b03_vmid" and guess == osc.START_GUESSES[0])
    done = osc.run_decks(lambda guess: {point: osc.tuning_deck(corner, *point, 6e-9, guess) for point in [(2, "vmid"), (3, "vmid")]})
    assert sorted(done) == [(2, "vmid"), (3, "vmid")]
    assert ran == [("tune_b02_vmid", osc.START_GUESSES[0]), ("tune_b03_vmid", osc.START_GUESSES[0]),
                   ("tune_b03_vmid", osc.START_GUESSES[1])]
    assert f".nodeset v(vring)={osc.START_GUESSES[1]}" in done[(3, "vmid")].text


def test_other_failures_are_not_retried(corner, monkeypatch):
    monkeypatch.setattr(osc.spice, "run_many", lambda decks, keep_going=False: [spice.SpiceError("Timestep too small")] * len(list(decks)))
    with pytest.raises(spice.SpiceError, match="Timestep"):
        osc.run_decks(lambda guess: {0: osc.tuning_deck(corner, 0, "vmid", 6e-9, guess)})


def test_fine_enough_keeps_fifty_steps_a_cycle():
    assert osc.fine_enough(9.9e9, 2e-12) is None
    assert osc.fine_enough(10.1e9, 2e-12) == pytest.approx(1.5e-12)
    assert osc.fine_enough(12.34e9, 2e-12) == pytest.approx(1.5e-12)
    assert osc.fine_enough(12.34e9, 1.5e-12) is None
    assert osc.fine_enough(14e9, 2e-12) == pytest.approx(1.0e-12)
    assert osc.fine_enough(2e9, 2e-12) is None

def test_a_step_run_that_stops_at_an_edge_runs_again_finer(corner, monkeypatch):
    ran = []

    def fake_run_many(decks, keep_going=False):
        results = []
        for deck in decks:
            step = tran_words(deck)[-1]
            ran.append((deck.name, step))
            fails = deck.name == "step_b05" and step == "2e-12"
            results.append(spice.SpiceError("doAnalyses: TRAN:  Timestep too small") if fails else "log")
        return results

    monkeypatch.setattr(osc.spice, "run_many", fake_run_many)
    make = lambda step: (lambda guess: {band: osc.step_deck(corner, band, 3e-9, guess=guess, max_step=step) for band in (4, 5)})
    done = osc.run_decks(make(2e-12), finer=make(1e-12))
    assert sorted(done) == [4, 5]
    assert ran == [("step_b04", "2e-12"), ("step_b05", "2e-12"), ("step_b05", "1e-12")]
    with pytest.raises(spice.SpiceError, match="too small"):
        osc.run_decks(make(2e-12))                       # no finer form: the stop is a failure
    monkeypatch.setattr(osc.spice, "run_many", lambda decks, keep_going=False:
                        [spice.SpiceError("doAnalyses: TRAN:  Timestep too small")] * len(list(decks)))
    with pytest.raises(spice.SpiceError, match="too small"):
        osc.run_decks(make(2e-12), finer=make(1e-12))    # still stopping at the finer step


def test_first_window_is_eleven_cycles_at_vmid_on_a_whole_ps():
    assert osc.first_window(5e9) == pytest.approx(2.2e-9, abs=1e-15)
    assert osc.first_window(3e9) == pytest.approx(3.667e-9, abs=1e-15)
    assert osc.first_window(20e9) == pytest.approx(osc.MIN_WINDOW)


def test_a_given_first_window_sets_the_decks_stop(corner, monkeypatch):
    stops = record_stops(monkeypatch)
    osc.tune(corner, [(3, "vlo"), (3, "vhi")], {(3, "vlo"): 2e-9})
    assert stops == [pytest.approx(osc.T_START + 2e-9), pytest.approx(osc.T_START + osc.WINDOW)]


def test_first_step_gives_fifty_steps_a_cycle_within_its_bounds():
    assert osc.first_step(2.4e9, "vlo") == pytest.approx(4e-12)
    # vhi at 5 GHz * 1.2: 6 GHz needs 3.33 ps, on the 0.5 ps grid 3 ps
    assert osc.first_step(5e9, "vhi") == pytest.approx(3e-12)
    assert osc.first_step(5e9, "vdd") < osc.first_step(5e9, "vhi") < osc.first_step(5e9, "vlo")
    assert osc.first_step(12e9, "vdd") == pytest.approx(osc.TUNE_MAX_STEP)


def test_band_prior_keeps_the_ends_and_is_linear_in_period():
    prior = osc.band_prior(2e9, 8e9)
    assert prior[0] == pytest.approx(2e9) and prior[-1] == pytest.approx(8e9)
    periods = 1 / prior
    assert np.allclose(np.diff(periods), np.diff(periods)[0])
    assert np.all(np.diff(prior) > 0)


# ---------------------------------------------------------------- known operating points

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
    assert osc.known_guess(known, 8, "vhi", 0.665) == osc.START_GUESSES[0]   # no run at vhi yet
    assert osc.known_guess(None, 8, "vmid", 0.665) == osc.START_GUESSES[0]


def test_a_known_guess_sets_every_node(corner):
    guess = osc.known_guess({"vlo": osc.operating_point(OP_LOG)}, 3, "vlo", VDD)
    lines = osc.tuning_deck(corner, 3, "vlo", 6e-9, guess).text.splitlines()
    nodesets = " ".join(line for line in lines if line.startswith(".nodeset"))
    # band 3 = 0011: bit 3 clear, so its driver's output is low and the ring's switch gate high
    assert "v(vring)=0.543107" in nodesets and "v(band3)=0 " in nodesets + " " and "v(xring.g3)=0.7" in nodesets
    assert ".ic v(xring.n1)=0 v(xring.n2)={vdd}" in lines


def test_runs_start_from_the_known_point_then_the_guesses(corner, monkeypatch):
    ran = record_guesses(monkeypatch, lambda name, guess: name == "tune_b03_vmid" and not guess.startswith("{"))

    def fake_read(deck, vectors):
        return tuning_data(3e9, t_stop=float(tran_words(deck)[2]))

    monkeypatch.setattr(osc, "_read", fake_read)
    monkeypatch.setattr(osc, "check_taps", lambda *args: None)
    known = {"vmid": osc.operating_point(OP_LOG)}
    results = osc.tune_from(corner, [(2, "vmid"), (3, "vmid")], known, {(2, "vmid"): 4e-9, (3, "vmid"): 4e-9})
    assert sorted(results) == [(2, "vmid"), (3, "vmid")]
    assert [name for name, _ in ran] == ["tune_b02_vmid", "tune_b03_vmid", "tune_b03_vmid"]
    assert ran[0][1].startswith("0.3325") and ran[2][1] == osc.START_GUESSES[0]
    ran.clear()
    osc.tune(corner, [(2, "vmid")], {(2, "vmid"): 4e-9})      # without a known point: the guesses alone
    assert ran == [("tune_b02_vmid", osc.START_GUESSES[0])]


def test_operating_points_come_from_short_runs(corner, monkeypatch):
    ran = []

    def fake_run_many(decks, keep_going=False):
        decks = list(decks)
        for deck in decks:
            ran.append((deck.name, next(line for line in deck.text.splitlines() if line.startswith("tran"))))
            (corner.folder / f"{deck.name}.log").write_text(OP_LOG)
        return ["log"] * len(decks)

    monkeypatch.setattr(osc.spice, "run_many", fake_run_many)
    found = osc.operating_points(corner, ["vlo", "vdd"])
    assert ran == [("op_vlo", "tran 1e-12 2e-12 0 1e-12"), ("op_vdd", "tran 1e-12 2e-12 0 1e-12")]
    assert found["vdd"]["vring"] == pytest.approx(0.543107)
    (corner.folder / "op_vlo.log").write_text("no listing\n")
    monkeypatch.setattr(osc.spice, "run_many", lambda decks, keep_going=False: ["log"] * len(list(decks)))
    with pytest.raises(spice.SpiceError, match="lists no operating point"):
        osc.operating_points(corner, ["vlo"])


def test_the_end_bands_first_windows():
    # band 0 at ss, -20 C (1.73 GHz at vmid) holds 11 cycles; band 15 at 5.5 GHz as well
    assert osc.first_window(osc.END_FLOORS[0]) * 1.73e9 > osc.WINDOW_CYCLES
    assert osc.first_window(osc.END_FLOORS[15]) == pytest.approx(2e-9, abs=1e-15)
    assert osc.first_step(osc.END_FLOORS[0], "vmid") == pytest.approx(osc.COARSE_MAX_STEP)


def test_the_doubled_wire_load_prints_no_highest_frequency(tmp_path):
    assert osc.own_wire_load(point(tmp_path, "tt", 0.15e-15))
    assert not osc.own_wire_load(point(tmp_path, "tt", 0.3e-15))
    values = osc.summary(table(np.full(16, 1.25)), None, 1e-3, VDD, None)
    assert "f_max_ghz" not in values and "overlap_min_pct" in values


def test_a_tuning_run_that_stops_runs_again_finer_and_finer(corner, monkeypatch):
    ran = []

    def fake_run_many(decks, keep_going=False):
        results = []
        for deck in decks:
            step = tran_words(deck)[-1]
            ran.append(step)
            results.append(spice.SpiceError("doAnalyses: TRAN:  Timestep too small") if step != "1e-12" else "log")
        return results

    def fake_read(deck, vectors):
        return tuning_data(3e9, t_stop=float(tran_words(deck)[2]))

    monkeypatch.setattr(osc.spice, "run_many", fake_run_many)
    monkeypatch.setattr(osc, "_read", fake_read)
    results = osc.tune(corner, [(0, "vlo")], {(0, "vlo"): 4e-9}, {(0, "vlo"): 4e-12})
    assert ran == ["4e-12", "2e-12", "1e-12"]
    assert results[(0, "vlo")][0] == pytest.approx(3e9, rel=1e-3)


def test_the_bench_measures_its_own_runs_from_an_earlier_start(corner, monkeypatch):
    stops = record_stops(monkeypatch)
    results = osc.tune_from(corner, [(3, "vlo")], None, {(3, "vlo"): 2.2e-9}, None, osc.TUNE_START)
    assert stops == [pytest.approx(osc.TUNE_START + 2.2e-9)] and results[(3, "vlo")][3] == osc.TUNE_START
    assert osc.TUNE_START < osc.T_START


def test_planned_step_is_fine_enough_at_the_ladder_taps():
    assert osc.planned_step(9.84e9, "vhi") == pytest.approx(1.5e-12)      # ff, -20 C: band 15 at 10.9 GHz
    assert osc.planned_step(5e9, "vhi") == pytest.approx(osc.first_step(5e9, "vhi"))
    assert osc.planned_step(9.84e9, "vdd") == pytest.approx(osc.first_step(9.84e9, "vdd"))
    assert osc.planned_step(2.4e9, "vlo") == pytest.approx(osc.COARSE_MAX_STEP)
