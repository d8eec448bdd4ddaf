import numpy as np
import pytest

from dewfall import blocks, loopparts, margin, measure, spice
from dewfall.model import loopmodel
from dewfall.model.params import LoopParts, Tuning

DECK = """* a deck
.control
echo "alpha_ps = $&a"
  echo beta = $&b
print gamma delta
echo "deck: a measurement failed"
.endc
"""


def test_declared_figures():
    assert blocks.declared_figures(DECK) == ["alpha_ps", "beta", "gamma", "delta"]


def test_log_figures_reads_every_declared_one():
    log = "Doing analysis\nalpha_ps = 12.5\nbeta = -3e-3\ntr6 = 1e-12 targ= 2\ngamma = 1\ndelta = nan\n"
    found = blocks.log_figures(log, ["alpha_ps", "beta", "gamma", "delta"])
    assert found == {"alpha_ps": "12.5", "beta": "-3e-3", "gamma": "1", "delta": "nan"}


def test_log_figures_missing_one_fails():
    with pytest.raises(measure.MeasureError, match="beta"):
        blocks.log_figures("alpha_ps = 1\ndeck: a measurement failed\n", ["alpha_ps", "beta"])


def test_block_deck_includes_after_the_title(tmp_path):
    class Corner:
        header, netlist = tmp_path / "h.spice", tmp_path / "n.spice"
    deck = blocks.block_deck(Corner, "outbuf", tmp_path)
    lines = deck.text.splitlines()
    assert lines[0].startswith("* outbuf bench")
    assert lines[1] == f'.include "{Corner.header}"' and lines[2] == f'.include "{Corner.netlist}"'


def test_fourier_amplitude_known_answer():
    t = np.sort(np.concatenate([np.linspace(0, 16e-9, 3001), np.random.default_rng(1).uniform(0, 16e-9, 500)]))
    v = 0.35 + 2e-3 * t / 16e-9 + 300e-6 * np.sin(2 * np.pi * 250e6 * t + 0.4) + 1e-3 * np.sin(2 * np.pi * 500e6 * t)
    assert blocks.fourier_amplitude(t, v, 250e6, 4e-9, 12e-9) == pytest.approx(300e-6, rel=0.01)
    drift_and_harmonic = 0.35 + 2e-3 * t / 16e-9 + 1e-3 * np.sin(2 * np.pi * 500e6 * t)
    assert blocks.fourier_amplitude(t, drift_and_harmonic, 250e6, 4e-9, 12e-9) < 3e-6


def test_fourier_amplitude_refuses_a_bad_window():
    t = np.linspace(0, 16e-9, 2001)
    v = np.sin(2 * np.pi * 250e6 * t)
    with pytest.raises(measure.MeasureError, match="whole"):
        blocks.fourier_amplitude(t, v, 250e6, 4e-9, 11e-9)
    with pytest.raises(measure.MeasureError, match="outside"):
        blocks.fourier_amplitude(t, v, 250e6, 12e-9, 20e-9)
    with pytest.raises(measure.MeasureError, match="few"):
        blocks.fourier_amplitude(t[::200], v[::200], 250e6, 4e-9, 8e-9)


def test_fit_branches_recovers_the_loads():
    f = np.logspace(5, 8.7, 75)
    y = loopparts.branch_admittance(f, 0.35e-12, 100e3, 0.2e-12, 2e-9)
    (shunt, r, c, g), error = loopparts.fit_branches(f, y)
    assert error < 1e-4
    assert (shunt, r, c) == pytest.approx((0.35e-12, 100e3, 0.2e-12), rel=0.01)
    # the filter itself: C2 beside R1 + C1
    y = loopparts.branch_admittance(f, 1.875e-12, 1.9e3, 45e-12)
    (c2, r1, c1, _), error = loopparts.fit_branches(f, y)
    assert error < 1e-4
    assert (c2, r1, c1) == pytest.approx((1.875e-12, 1.9e3, 45e-12), rel=0.01)


def test_fit_branches_takes_the_v2i_gate_as_shunt_capacitance():
    # The V-to-I's gate is Cgs in series with its degeneration (a corner near 15 GHz) beside the
    # comparators' 115 kOhm, 232 fF filters: below 200 MHz the gate is a capacitor, and its loss
    # (rising as f^2, which the fit has no term for) is most of the 0.77 % left at ss, 110 C
    f = np.logspace(5, 8.3, 67)
    s = 2j * np.pi * f
    gate = 1 / (950 + 1 / (s * 11e-15))
    y = s * 6.5e-15 + gate + loopparts.branch_admittance(f, 0.0, 115e3, 232e-15, 16e-9)
    (shunt, r, c, g), error = loopparts.fit_branches(f, y)
    assert error < loopparts.FIT_TOLERANCE / 2
    assert shunt == pytest.approx(17.5e-15, rel=0.02)
    assert (r, c, g) == pytest.approx((115e3, 232e-15, 16e-9), rel=0.02)


def test_fit_branches_refuses_garbage():
    f = np.logspace(5, 8, 40)
    y = loopparts.branch_admittance(f, 0.35e-12, 100e3, 0.2e-12)
    y[3] = np.nan
    with pytest.raises(measure.MeasureError):
        loopparts.fit_branches(f, y)
    with pytest.raises(measure.MeasureError):
        loopparts.fit_branches(f[:5], y[:5])


def test_scale_table_interpolates_the_shape_and_the_temperature():
    vmid = 4e9 + 0.3e9 * np.arange(16)
    shape = [[0.9, 1.0, 1.1], [0.8, 1.0, 1.2]]           # bands 0 and 10
    table = blocks.scale_table(vmid, (0, 10), shape)
    assert table[5] == pytest.approx(vmid[5] * np.array([0.85, 1.0, 1.15]))
    assert table[15] == pytest.approx(vmid[15] * np.array([0.8, 1.0, 1.2]))
    hot = blocks.scale_table(vmid, (0, 10), shape, (0, 15), [1.1, 0.95])
    assert hot[0] == pytest.approx(1.1 * table[0])
    assert hot[15] == pytest.approx(0.95 * table[15])
    assert hot[5, 1] == pytest.approx(vmid[5] * (1.1 - 0.15 * 5 / 15))


def test_tuning_csv_round_trip_and_cases(tmp_path):
    table = np.outer(4e9 + 0.3e9 * np.arange(16), [0.9, 1.0, 1.1])
    measured = np.zeros(table.shape, bool)
    run = tmp_path / "run"
    run.mkdir()
    blocks.write_tuning_csv(run / "tuning_-20C.csv", table, measured, [0.25, 0.35, 0.45], -20.0, "ss")
    volts, back = blocks.read_tuning_csv(run / "tuning_-20C.csv")
    assert volts == [0.25, 0.35, 0.45]
    assert back == pytest.approx(table, rel=1e-5)
    blocks.write_tuning_csv(run / "tuning_+110C.csv", 0.9 * table, measured, [0.25, 0.35, 0.45], 110.0, "ss", -20.0)
    hot = tmp_path / "hot"
    hot.mkdir()
    own = measured.copy()
    own[:, 1] = True
    blocks.write_tuning_csv(hot / "tuning_+110C.csv", table, own, [0.25, 0.35, 0.45], 110.0, "ss", 110.0)
    for order in ([run, hot], [hot, run]):
        written = blocks.write_cases(tmp_path / "cases", order)
        assert [path.name for path in written] == ["tuning_ss_-20C.csv", "tuning_ss_+110C.csv"]
        assert written[0].read_text().startswith("# generated by")
        assert f"from {hot}" in written[1].read_text().splitlines()[0]    # the point run at 110 C
        assert blocks.read_tuning_csv(written[0])[1] == pytest.approx(table, rel=1e-5)


def test_garbled_tuning_csv_fails(tmp_path):
    path = tmp_path / "tuning_+25C.csv"
    path.write_text("# tuning of the ring, corner tt, 25 C (point at 25 C)\nband,vlo_v\n0,0.25\n")
    with pytest.raises(measure.MeasureError):
        blocks.read_tuning_csv(path)
    with pytest.raises(measure.MeasureError):
        blocks.write_cases(tmp_path / "cases", [tmp_path / "nothing"])


def test_read_sweep(tmp_path):
    volts = np.array([0.2, 0.25, 0.3])
    path = tmp_path / "pump_up.dat"
    path.write_text("v-sweep i(vset)\n0.2 1e-4\n0.25 1.01e-4\n0.3 1.02e-4\n")
    assert loopparts.read_sweep(path, volts) == pytest.approx([1e-4, 1.01e-4, 1.02e-4])
    path.write_text("v-sweep i(vset)\n0.2 1e-4\n0.25 1.01e-4\n")
    with pytest.raises(measure.MeasureError):
        loopparts.read_sweep(path, volts)
    path.write_text("v-sweep i(vset)\n0.2 1e-4\n0.25 x\n0.3 1e-4\n")
    with pytest.raises(measure.MeasureError):
        loopparts.read_sweep(path, volts)
    with pytest.raises(measure.MeasureError):
        loopparts.read_sweep(tmp_path / "none.dat", volts)


def write_pump_runs(folder, name, volts, currents):
    for state, values in currents.items():
        (folder / f"{name}_{state}.dat").write_text("v-sweep i(vset)\n" + "".join(
            f"{v:.6f} {i:.6e}\n" for v, i in zip(volts, values)))


def test_pump_runs_give_both_the_plain_and_the_boosted_currents(tmp_path):
    volts = loopparts.pump_volts(0.7)
    up, dn = 100e-6 - 10e-6 * (volts - 0.35), 100e-6 + 10e-6 * (volts - 0.35)
    # i(vset) is into the holding source: UP flows out of it, DN into it
    currents = {"up": up, "dn": -dn, "up_boost": 1.2 * up, "dn_boost": -1.19 * dn, "idle": np.full(len(volts), 1e-10)}
    write_pump_runs(tmp_path, "pump_r1.00", volts, currents)
    _, got_up, got_dn, ratio, leakage = loopparts.pump_result(tmp_path, "pump_r1.00", volts, 0.7)
    assert got_up == pytest.approx(tuple(up)) and got_dn == pytest.approx(tuple(dn))
    assert ratio == pytest.approx(1.195, abs=1e-3)
    _, boost_up, boost_dn = loopparts.boosted_result(tmp_path, "pump_r1.00", volts)
    assert boost_up == pytest.approx(tuple(1.2 * up)) and boost_dn == pytest.approx(tuple(1.19 * dn))
    write_pump_runs(tmp_path, "pump_r1.00", volts, {"dn_boost": 1.19 * dn})
    with pytest.raises(measure.MeasureError, match="wrong sign"):
        loopparts.boosted_result(tmp_path, "pump_r1.00", volts)
    (tmp_path / "pump_r1.00_up_boost.dat").unlink()
    with pytest.raises(measure.MeasureError):
        loopparts.boosted_result(tmp_path, "pump_r1.00", volts)


def test_ripple_top_names_the_comparators_it_is_given():
    plain = blocks.ripple_top()
    named = blocks.ripple_top(("strongarm_above", "strongarm_below"))
    line = {text.split()[0].lower(): text for text in named.splitlines() if text.strip()}
    assert line["xabove"].split()[-1] == "strongarm_above" and line["xbelow"].split()[-1] == "strongarm_below"
    assert [text for text in plain.splitlines() if not text.lower().startswith(("xabove", "xbelow"))] == \
           [text for text in named.splitlines() if not text.lower().startswith(("xabove", "xbelow"))]
    assert sum(text.split()[-1] == "strongarm" for text in plain.splitlines() if text.strip()) == 2


def spur_parts():
    # band b spans 4.4 + 0.5 b .. 5.6 + 0.5 b GHz; Kv 6 GHz/V in band 0, 12 GHz/V in band 1 (and up)
    volts = (0.25, 0.35, 0.45)
    freq = [[[5e9 + 0.5e9 * band + (6e9 if band == 0 else 12e9) * (v - 0.35) for v in volts] for band in range(16)]]
    tuning = Tuning(temps=(25.0,), volts=volts, freq=np.array(freq))
    return LoopParts("t", 0.7, 25.0, 0.25, 0.35, 0.45, (0.35,), (1e-4,), (1e-4,), 1.9e3, 45e-12, 1.875e-12, tuning)


def test_worst_spur_picks_the_largest_in_either_order():
    parts = spur_parts()
    ripple = {"vlo": 100e-6, "vmid": 300e-6, "vhi": 50e-6}
    # in lock at 5 GHz: Kv = (Kv/f) N f_ref = 12 / 5.5 x 5 GHz/V in band 1
    expected = loopmodel.ref_spur_dbc(300e-6, 12e9 / 5.5e9 * 5e9, 250e6)
    for order in (ripple, dict(reversed(list(ripple.items())))):
        spur, n, band, tap = blocks.worst_spur(parts, order, ns=(20,))
        assert (band, tap) == (1, "vmid")
        assert spur == pytest.approx(expected, abs=1e-6)


def test_optional_reports_a_missing_module():
    assert blocks.optional("no_such_module_here", "f") is None
    assert blocks.optional("model.loopmodel", "no_such_function") is None
    assert blocks.optional("model.loopmodel", "sweep") is loopmodel.sweep


def test_parts_round_trip(tmp_path):
    parts = spur_parts()
    pumps = {0.85: ((0.3, 0.4), (1.2e-4, 1.1e-4), (1.2e-4, 1.1e-4)), 1.0: ((0.3, 0.4), (1e-4, 1e-4), (1e-4, 1e-4))}
    loopparts.save_parts(tmp_path / "parts.json", parts, pumps, 1.15, 0.85)
    back, pumps_back, rscale, cscale = loopparts.load_parts(tmp_path / "parts.json")
    assert (rscale, cscale) == (1.15, 0.85)
    assert pumps_back[0.85][1] == pumps[0.85][1]
    assert back.tuning.f(3, 0.4, 25.0) == pytest.approx(parts.tuning.f(3, 0.4, 25.0))
    assert (back.r1, back.c1, back.icp_up) == (parts.r1, parts.c1, parts.icp_up)
    with pytest.raises(measure.MeasureError, match="boosted"):
        loopparts.load_boosted(tmp_path / "parts.json")
    boosted = {factor: (volts, tuple(1.2 * x for x in up), tuple(1.2 * x for x in dn))
               for factor, (volts, up, dn) in pumps.items()}
    loopparts.save_parts(tmp_path / "parts.json", parts, pumps, 1.15, 0.85, boosted)
    assert loopparts.load_boosted(tmp_path / "parts.json")[0.85][2] == pytest.approx(boosted[0.85][2])
    assert loopparts.load_parts(tmp_path / "parts.json")[1][0.85][1] == pumps[0.85][1]


def test_pfd_short_form_keeps_the_lock_point_and_bisection():
    text = (blocks.BENCHES / "pfd.sp").read_text()
    short = blocks.pfd_short(text)
    assert "foreach ev 0\n" in short and blocks.PFD_ERRORS not in short
    assert "r5_pass" not in short.replace("set r5", "")
    assert "lock_threshold_pos_ps" in short and "reset_pulse_ps" in short
    with pytest.raises(spice.SpiceError):
        blocks.pfd_short(text.replace(blocks.PFD_ERRORS, "foreach ev 0 20e-12"))


def deck_figures(pos="32.5", neg="30.1", above="-0.11", below="0.25", settle="19.5", failures="0"):
    return {"pfd": {"reset_pulse_ps": "28.4", "lock_threshold_pos_ps": pos, "lock_threshold_neg_ps": neg,
                    "measure_failures": failures},
            "strongarm": {"threshold_above_mv": above, "threshold_below_mv": below},
            "ugb": {"settle_ns_worst": settle, "shunt_path_ohm_max": "688"}}


def test_deck_parts_known_answer_in_both_orders():
    for pos, neg, above, below in (("32.5", "30.1", "-0.11", "0.25"), ("30.1", "32.5", "0.25", "-0.11")):
        fields, options = blocks.deck_parts(deck_figures(pos, neg, above, below))
        assert fields["pfd_reset"] == pytest.approx(28.4e-12)
        assert fields["sampler_threshold"] == pytest.approx(30.1e-12)
        assert fields["comparator_offset"] == pytest.approx(0.25e-3)
        assert options["hold_settle"] == pytest.approx(19.5e-9)
        assert options["r_shunt"] == pytest.approx(688)
        assert (options["offset_above"], options["offset_below"]) == pytest.approx((float(above) * 1e-3, float(below) * 1e-3))


def test_deck_parts_refuses_missing_or_failed_figures():
    figures = deck_figures()
    del figures["ugb"]["settle_ns_worst"]
    for bad in (figures, deck_figures(failures="2"), deck_figures(pos="nan"), deck_figures(settle="-1"),
                deck_figures(neg="x")):
        with pytest.raises(measure.MeasureError):
            blocks.deck_parts(bad)


def test_band_interpolation_follows_the_switched_capacitor_law():
    bands = np.arange(16)
    law = 2e9 / (1 - 0.05 * bands)
    found = blocks.band_interpolation(blocks.VMID_BANDS, law[list(blocks.VMID_BANDS)])
    assert found == pytest.approx(law, rel=1e-9)
    straight = np.interp(bands, blocks.VMID_BANDS, law[list(blocks.VMID_BANDS)])
    assert np.max(np.abs(straight / law - 1)) > 0.01


def test_worst_spur_with_one_ripple_run_uses_it_everywhere():
    parts = spur_parts()
    # band 1 at vlo: the largest Kv/f, 12 / 4.3 per V
    spur, n, band, tap = blocks.worst_spur(parts, {"vlo": 100e-6}, ns=(20,))
    assert (band, tap) == (1, "vlo")
    assert spur == pytest.approx(loopmodel.ref_spur_dbc(100e-6, 12e9 / 4.3e9 * 5e9, 250e6), abs=1e-6)
    with pytest.raises(measure.MeasureError):
        blocks.worst_spur(parts, {}, ns=(20,))


def margin_parts(c1=45e-12, c2=1.875e-12):
    volts = (0.25, 0.35, 0.45)
    tuning = Tuning(temps=(25.0,), volts=volts, freq=np.array([[[4.5e9, 5.0e9, 5.5e9]]]), bands=(10,))
    return LoopParts("tt", 0.7, 25.0, 0.25, 0.35, 0.45, (0.25, 0.45), (1.02e-4, 0.97e-4), (1.03e-4, 0.96e-4),
                     1.9e3, c1, c2, tuning, c_extra=6e-15, r_branch=100e3, c_branch=0.2e-12)


def test_margin_cases_cover_the_window_and_catch_swapped_capacitors():
    points = margin.cases(margin_parts(), 10, 1.0, 1.0)
    assert sorted((p.position, p.pump) for p in points) == sorted(
        (position, pump) for position in ("vlo", "vmid", "vhi") for pump in ("up", "dn"))
    worst = loopmodel.extremes(points)
    assert worst["pm_min"].pm > 55 and 5e6 < worst["bw_min"].f_c < worst["bw_max"].f_c < 12.5e6
    # Kv/f is largest at vlo and smallest at vhi; DN is the larger current at vlo, the smaller at vhi
    assert (worst["bw_max"].position, worst["bw_max"].pump) == ("vlo", "dn")
    assert (worst["bw_min"].position, worst["bw_min"].pump) == ("vhi", "dn")
    swapped = loopmodel.extremes(margin.cases(margin_parts(c1=1.875e-12, c2=45e-12), 10, 1.0, 1.0))
    assert swapped["pm_min"].pm < 5


def test_margin_knows_only_the_three_corners():
    assert [margin.preset_band(name) for name in ("tt", "ss", "ff")] == [10, 12, 7]
    with pytest.raises(spice.SpiceError):
        margin.preset_band("sf")
