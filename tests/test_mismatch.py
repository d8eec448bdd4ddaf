"""Tests of the mismatch bench's offsets and figures."""

import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import pytest

from dewfall import blocks, measure, mismatch, spice

ROOT = Path(__file__).resolve().parent.parent

CELLS = """* two cells
.subckt pair a b t vss
Np a b t vss pmos_lvt l=20n nfin=1 m=4 $ four units
Nq t b vss vss nmos_lvt l=20n nfin=2
Cw_t t 0 {cwire}
.ends pair
.subckt res a b
R1 a b 1k
.ends res
"""


def offsets_of(text):
    return {line.split()[0]: float(re.search(r"delvtrand=(\S+)", line).group(1))
            for line in text.splitlines() if line.strip()[:1] in ("N", "n")}


# ---------------------------------------------------------------- offsets on the netlist

def test_every_unit_draws_its_own_offset_repeatably():
    drawn = mismatch.draw_offsets(CELLS, 7, 0.01, [("pair", "pair")])["pair"]
    assert sorted(drawn) == ["np_1", "np_2", "np_3", "np_4", "nq"]
    assert len(set(drawn.values())) == 5
    assert drawn == mismatch.draw_offsets(CELLS, 7, 0.01, [("pair", "pair")])["pair"]
    assert drawn != mismatch.draw_offsets(CELLS, 8, 0.01, [("pair", "pair")])["pair"]


def test_offsets_have_the_asked_sigma():
    big = ".subckt g d g vss\nNu d g vss vss nmos_lvt l=20n nfin=1 m=4000\n.ends g\n"
    values = np.array(list(mismatch.draw_offsets(big, 3, 0.01, [("g", "g")])["g"].values()))
    assert abs(np.std(values) - 0.01) < 0.0005 and abs(np.mean(values)) < 0.0005


def test_two_copies_of_a_cell_draw_apart():
    drawn = mismatch.draw_offsets(CELLS, 1, 0.01, [("pair", "first"), ("pair", "second")])
    assert set(drawn["first"].values()).isdisjoint(drawn["second"].values())


def test_a_change_in_one_cell_moves_no_other_cells_draws():
    other = ".subckt other a vss\nNo a a vss vss nmos_lvt l=20n nfin=1 m=2\n.ends other\n"
    before = mismatch.draw_offsets(CELLS + other, 4, 0.01, [("pair", "pair"), ("other", "other")])
    after = mismatch.draw_offsets(CELLS.replace("m=4", "m=3") + other, 4, 0.01, [("pair", "pair"), ("other", "other")])
    assert after["other"] == before["other"]
    assert after["pair"] != before["pair"]


def test_cell_text_writes_each_offset_on_its_device():
    drawn = mismatch.draw_offsets(CELLS, 5, 0.01, [("pair", "pair_x")])["pair_x"]
    text = mismatch.cell_text(CELLS, "pair", "pair_x", drawn)
    assert text.startswith(".subckt pair_x a b t vss") and text.rstrip().endswith(".ends pair_x")
    written = offsets_of(text)
    assert {name.lower(): value for name, value in written.items()} == pytest.approx(drawn, abs=1e-9)
    assert "m=" not in text
    assert text.count("$ four units") == 1


def test_merged_form_keeps_the_groups_and_the_single_devices_offsets():
    drawn = mismatch.draw_offsets(CELLS, 5, 0.01, [("pair", "pair")])["pair"]
    text = mismatch.cell_text(CELLS, "pair", "pair_t", drawn, merged=True)
    group = next(line for line in text.splitlines() if line.startswith("Np "))
    assert "m=4" in group and "delvtrand" not in group
    assert offsets_of("\n".join(line for line in text.splitlines() if line.startswith("Nq")))["Nq"] == pytest.approx(drawn["nq"], abs=1e-9)


def test_mean_form_gives_each_group_its_units_mean_offset():
    drawn = mismatch.draw_offsets(CELLS, 5, 0.01, [("pair", "pair")])["pair"]
    text = mismatch.cell_text(CELLS, "pair", "pair_m", drawn, merged=mismatch.MEAN)
    written = {name.lower(): value for name, value in offsets_of(text).items()}
    group = next(line for line in text.splitlines() if line.startswith("Np "))
    assert "m=4" in group
    assert written["np"] == pytest.approx(np.mean([drawn[f"np_{k}"] for k in range(1, 5)]), abs=1e-12)
    assert written["nq"] == pytest.approx(drawn["nq"], abs=1e-9)
    with pytest.raises(measure.MeasureError, match="np_4"):
        mismatch.cell_text(CELLS, "pair", "pair_m", {key: value for key, value in drawn.items() if key != "np_4"},
                           merged=mismatch.MEAN)


def test_ripple_forms_merge_the_pump_and_average_the_other_groups():
    forms = {name: merged for _, name, merged in mismatch.RIPPLE_FORMS}
    assert forms.pop("cp") is True
    assert set(forms) == {"pfd", "sampler", "bias", "ugb", "strongarm_above", "strongarm_below"}
    assert set(forms.values()) == {mismatch.MEAN}


def test_missing_offset_missing_cell_and_a_second_delvtrand_fail():
    with pytest.raises(measure.MeasureError, match="no offset"):
        mismatch.cell_text(CELLS, "pair", "pair", {"nq": 0.0})
    with pytest.raises(measure.MeasureError, match="no subcircuit"):
        mismatch.draw_offsets(CELLS, 1, 0.01, [("cp", "cp")])
    twice = CELLS.replace("nfin=2", "nfin=2 delvtrand=0.003")
    with pytest.raises(measure.MeasureError, match="already"):
        mismatch.cell_text(twice, "pair", "pair", mismatch.draw_offsets(twice, 1, 0.01, [("pair", "pair")])["pair"])
    for sigma in (0.0, -0.01, float("nan")):
        with pytest.raises(measure.MeasureError):
            mismatch.draw_offsets(CELLS, 1, sigma, [("pair", "pair")])


def test_pump_every_finfet_gets_an_offset():
    netlist = (ROOT / "analog" / "cp.sp").read_text()
    drawn = mismatch.draw_offsets(netlist, 1, 0.01, [("cp", "cp")])["cp"]
    text = mismatch.cell_text(netlist, "cp", "cp", drawn)
    lines = [line for line in text.splitlines() if line.strip()[:1] in ("N", "n")]
    assert len(lines) == len(drawn) > 600
    assert all("delvtrand=" in line for line in lines)


STACK = """* a cell with a group that stays merged
.subckt st d g e vss
Na d g a vss nmos_lvt l=20n nfin=1 m=2
Nb a g vss vss nmos_lvt l=20n nfin=1 m=2
Cw_a a 0 {2*cwire}
Nk e g k vss nmos_lvt l=20n nfin=1 m=3
Nl k g vss vss nmos_lvt l=20n nfin=1 m=3
Cw_k k 0 {3*cwire}
Cw_e e 0 {cwire}
.ends st
"""


def test_kept_groups_stay_one_line_with_their_units_mean_offset():
    drawn = mismatch.draw_offsets(STACK, 3, 0.01, [("st", "st")])["st"]
    text = mismatch.cell_text(STACK, "st", "st_x", drawn, kept=r"n[kl]")
    lines = {line.split()[0].lower(): line for line in text.splitlines()[1:-1]}
    assert sorted(lines) == ["cw_a_1", "cw_a_2", "cw_e", "cw_k", "na_1", "na_2", "nb_1", "nb_2", "nk", "nl"]
    assert "m=3" in lines["nk"] and "{3*cwire}" in lines["cw_k"]
    written = {name.lower(): value for name, value in offsets_of(text).items()}
    assert written["nk"] == pytest.approx(np.mean([drawn[f"nk_{k}"] for k in range(1, 4)]), abs=1e-12)
    assert written["na_2"] == pytest.approx(drawn["na_2"], abs=1e-9)
    # the draws are the fully expanded cell's, so the other devices keep theirs
    assert {key: value for key, value in written.items() if key[1] in "ab"} == pytest.approx(
        {key: value for key, value in drawn.items() if key[1] in "ab"}, abs=1e-9)
    with pytest.raises(measure.MeasureError, match="no group"):
        mismatch.cell_text(STACK, "st", "st_x", drawn, kept=r"nz\d+")


def test_the_dc_decks_pump_keeps_its_boost_groups_merged_and_expands_the_rest():
    netlist = (ROOT / "analog" / "cp.sp").read_text()
    drawn = mismatch.draw_offsets(netlist, 1, 0.01, [("cp", "cp")])["cp"]
    full = mismatch.cell_text(netlist, "cp", "cp_x", drawn)
    kept = mismatch.cell_text(netlist, "cp", "cp_x", drawn, kept=mismatch.KEPT_MERGED["cp"])
    devices = [line for line in kept.splitlines() if line.strip()[:1] in ("N", "n")]
    boost = [line for line in devices if re.match(r"(?i)n(eb|bb)\d+ ", line)]
    assert len(boost) == 30 and all("m=32" in line and "delvtrand=" in line for line in boost)
    assert not re.search(r"(?im)^(n|cw_)(eb|bb)\d+_\d+ ", kept)
    others = [line for line in devices if line not in boost]
    assert len(others) == len([line for line in full.splitlines() if line.strip()[:1] in ("N", "n")]) - 960
    assert all("m=" not in line for line in others)
    assert ("Cw_eb1 eb1 0 {32*cwire}" in kept) and ("Cw_sub sub 0 {cwire}" in kept)
    # every DC deck holds boost off (its driver inverts a high input), so the groups carry no current
    deck = mismatch.dc_deck(spice.Corner("ss", "ss", 0.665, 110.0, {"cwire": 1.5e-16}, Path("h"), Path("n"), Path(".")),
                            Path("."), Path("cells.spice"), "dc_all", mismatch.ALL_GROUPS).text
    boost_inputs = re.findall(r"(?m)^Vboost_\S+ boost_\S+_in 0 (.*)$", deck)
    assert boost_inputs == ["dc {vdd}"] * len(mismatch.ALL_GROUPS)
    voltages = mismatch.expanded_voltages({"xcp.eb1": 0.66, "xcp.e1": 0.6}, "Xcp a b c d e f g h i j k cp_x\n", kept)
    assert voltages["xcp.eb1"] == 0.66 and voltages["xcp.e1_32"] == 0.6 and "xcp.eb1_1" not in voltages


# ---------------------------------------------------------------- first guesses

def test_merged_voltages_reach_every_expanded_copy():
    deck = "* d\nXu a b t 0 pair\nVs a 0 1\n"
    cells = mismatch.cell_text(CELLS.replace("m=4", "m=2").replace("Cw_t t 0 {cwire}", ""), "pair", "pair",
                               {"np_1": 0, "np_2": 0, "nq": 0})
    found = mismatch.expanded_voltages({"a": 1.0, "xu.t": 0.3, "xu.gone": 0.2}, deck, cells)
    assert found == {"a": 1.0, "xu.t": 0.3}
    inner = ".subckt st d g vss\nNa d g s vss nmos_lvt l=20n nfin=1 m=2\nNb s g vss vss nmos_lvt l=20n nfin=1 m=2\n.ends st\n"
    cells = mismatch.cell_text(inner, "st", "st", {"na_1": 0, "na_2": 0, "nb_1": 0, "nb_2": 0})
    found = mismatch.expanded_voltages({"xs.s": 0.25, "xs.d": 0.7}, "Xs d g 0 st\n", cells)
    assert found == {"xs.s_1": 0.25, "xs.s_2": 0.25, "xs.d": 0.7}
    # another deck's text (a ripple run of the IP's top) reaches none of the copies
    with pytest.raises(measure.MeasureError, match="no instance"):
        mismatch.expanded_voltages({"xs.s": 0.25}, "Xpll a b pll_ripple\n", cells)


RAW = """Title: * a deck
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
	0	time	time
	1	v(xpll.vctrl)	voltage
	2	v(n.xpll.nq#di)	voltage
	3	i(vdd)	current
Values:
 0	0.000000000000000e+00
	3.500000000000000e-01
	1.000000000000000e-01
	-2.000000000000000e-04

 1	1.000000000000000e-12
	3.600000000000000e-01
	1.000000000000000e-01
	-2.000000000000000e-04
"""


DC_RAW = """Title: * a dc deck
Plotname: DC transfer characteristic
Flags: real
No. Variables: 3
No. Points: 2
Variables:
	0	v(v-sweep)	voltage
	1	v(xcp_x_up.e1)	voltage
	2	i(vm_x_up)	current
Values:
 0	2.500000000000000e-01
	6.000000000000000e-01
	-1.000000000000000e-04

 1	3.500000000000000e-01
	6.100000000000000e-01
	-1.000000000000000e-04
"""


def test_raw_start_reads_the_first_point_of_each_node(tmp_path):
    path = tmp_path / "start.raw"
    path.write_text(RAW)
    assert mismatch.raw_start(path) == {"xpll.vctrl": 0.35}
    # a DC sweep's first point, without the swept source
    path.write_text(DC_RAW)
    assert mismatch.raw_start(path) == {"xcp_x_up.e1": 0.6}
    path.write_text(DC_RAW.replace("\t6.000000000000000e-01\n", "", 1))
    with pytest.raises(measure.MeasureError):
        mismatch.raw_start(path)
    with pytest.raises(measure.MeasureError):
        mismatch.raw_start(tmp_path / "none.raw")
    path.write_text(RAW.replace("\t3.500000000000000e-01\n", "\tnan-ish\n", 1))
    with pytest.raises(measure.MeasureError):
        mismatch.raw_start(path)
    path.write_text(RAW.split("Values:")[0])
    with pytest.raises(measure.MeasureError):
        mismatch.raw_start(path)


# ---------------------------------------------------------------- figures

def test_lock_offset_both_signs_and_unequal_currents():
    # net charge short: ref must lead and UP's extra width makes it up
    assert mismatch.lock_offset(-1e-15, 100e-6, 50e-6) == pytest.approx(10e-12)
    assert mismatch.lock_offset(-1e-15, 50e-6, 100e-6) == pytest.approx(20e-12)
    # net charge over: DN must be the longer pulse
    assert mismatch.lock_offset(1e-15, 100e-6, 50e-6) == pytest.approx(-20e-12)
    assert mismatch.lock_offset(1e-15, 50e-6, 100e-6) == pytest.approx(-10e-12)
    with pytest.raises(measure.MeasureError):
        mismatch.lock_offset(1e-15, 0.0, 50e-6)


def dc_known(up, dn, leak=0.0, up_t=100e-6, dn_t=100e-6):
    return {"volts": np.array([0.25, 0.35, 0.45]), "up": np.full(3, up), "dn": np.full(3, dn),
            "leak": np.full(3, leak), "offset": np.zeros(3), "up_t": up_t, "dn_t": dn_t,
            "up_t_taps": np.full(3, up_t), "dn_t_taps": np.full(3, dn_t)}


def test_static_errors_known_answers():
    # the event's own charge, no current correction: -0.2 fC needs 2 ps of lead at 100 uA
    event = (-0.2e-15, 40e-12, 40e-12)
    assert mismatch.static_errors(event, dc_known(100e-6, 100e-6)) == pytest.approx([2e-12] * 3)
    # UP 10 % above the event's own: +0.4 fC more, so DN must lead by 0.2 fC / 100 uA
    assert mismatch.static_errors(event, dc_known(110e-6, 100e-6)) == pytest.approx([-2e-12] * 3)
    # DN 10 % above: the sign turns, and the divisor is UP
    assert mismatch.static_errors(event, dc_known(100e-6, 110e-6)) == pytest.approx([6e-12] * 3)
    # leakage into vctrl of 50 nA over 4 ns is +0.2 fC: it cancels the event
    assert mismatch.static_errors(event, dc_known(100e-6, 100e-6, leak=50e-9)) == pytest.approx([0.0] * 3, abs=1e-18)


def test_charge_response_known_answers():
    r1, c1, c2 = 1.9e3, 45e-12, 1.875e-12
    response = mismatch.charge_response(r1, c1, c2, 1e-15, 1e-9)
    tau = r1 * c1 * c2 / (c1 + c2)
    assert response(np.array([0.5e-9]))[0] == 0.0
    # all of it on C2 at once, shared with C1 after many R1 (C1 series C2)
    assert response(np.array([1e-9]))[0] == pytest.approx(1e-15 / c2, rel=1e-9)
    assert response(np.array([1e-9 + 30 * tau]))[0] == pytest.approx(1e-15 / (c1 + c2), rel=1e-6)
    middle = 1e-15 / (c1 + c2) + (1e-15 / c2 - 1e-15 / (c1 + c2)) * math.exp(-1)
    assert response(np.array([1e-9 + tau]))[0] == pytest.approx(middle, rel=1e-9)


def ripple_data(path, amplitude=0.0, up_width=30e-12, dn_width=30e-12, vdd=0.7):
    """A ripple run's data file: vctrl at 0.25 V with a component of `amplitude` at f_ref, and
    one up and one dn pulse half a nanosecond before the window's end (and one as long before its
    start)."""
    start, stop = blocks.ripple_window()
    t = np.append(np.arange(0, stop, 2e-12), stop)
    v = 0.25 + amplitude * np.cos(2 * math.pi * 250e6 * t)
    up = np.zeros_like(t)
    dn = np.zeros_like(t)
    for edge in (start - 0.5e-9, stop - 0.5e-9):
        up[(t >= edge) & (t < edge + up_width)] = vdd
        dn[(t >= edge) & (t < edge + dn_width)] = vdd
    columns = {"v(xpll.vctrl)": v, "v(xpll.up)": up, "v(xpll.dn)": dn}
    path.write_text("time " + " ".join(columns) + "\n" + "".join(
        f"{x:.9e} " + " ".join(f"{columns[name][k]:.9e}" for name in columns) + "\n" for k, x in enumerate(t)))
    return path


def test_seed_ripple_reads_the_run_and_adds_the_true_currents(tmp_path):
    r1, c1, c2 = 1.9e3, 45e-12, 1.875e-12
    path = ripple_data(tmp_path / "ripple_vlo.dat", amplitude=50e-6)
    # the transient form's currents are the true ones: the run's own component
    assert mismatch.seed_ripple(path, dc_known(100e-6, 100e-6), 0.7, r1, c1, c2) == pytest.approx(50e-6, rel=1e-3)
    # UP 10 uA over the run's for 30 ps: 0.3 fC more at the pulse's middle, read as the blocks bench reads it
    quiet = ripple_data(tmp_path / "quiet.dat")
    alone = mismatch.seed_ripple(quiet, dc_known(110e-6, 100e-6), 0.7, r1, c1, c2)
    edge = blocks.ripple_window()[1] - 0.5e-9
    response = mismatch.charge_response(r1, c1, c2, 0.3e-15, edge + 15e-12)
    assert alone == pytest.approx(blocks.ripple_amplitude(quiet, response, mismatch.RIPPLE_VECTORS), rel=1e-2)
    # half a nanosecond before the window's end the charge still sits on C2 alone: nearly a step of Q / C2
    step = blocks.ripple_amplitude(quiet, lambda t: 0.3e-15 / c2 * (t > edge + 15e-12), mismatch.RIPPLE_VECTORS)
    assert alone == pytest.approx(step, rel=0.2) and alone > 30e-6
    # vlo's currents are used at vlo, not vmid's
    dc = dc_known(100e-6, 100e-6)
    dc["up"] = np.array([110e-6, 100e-6, 100e-6])
    assert mismatch.seed_ripple(quiet, dc, 0.7, r1, c1, c2, "vlo") == pytest.approx(alone, rel=1e-6)
    assert mismatch.seed_ripple(quiet, dc, 0.7, r1, c1, c2, "vmid") < 1e-3 * alone


def test_seed_ripple_needs_one_pulse_in_the_window(tmp_path):
    path = ripple_data(tmp_path / "ripple_vlo.dat", up_width=0.0)
    with pytest.raises(measure.MeasureError, match="up"):
        mismatch.seed_ripple(path, dc_known(100e-6, 100e-6), 0.7, 1.9e3, 45e-12, 1.875e-12)


def pulse_data(up_from, up_to, dn_from, dn_to, charge, c1=45e-12, c2=1.875e-12, vdd=0.7, stop=400e-12):
    t = np.linspace(0, stop, 4001)
    up = np.where((t >= up_from) & (t < up_to), vdd, 0.0)
    dn = np.where((t >= dn_from) & (t < dn_to), vdd, 0.0)
    # the charge arrives while UP alone is on; vctrl and z share it as at the end of a cycle
    share = np.clip((t - min(up_to, dn_to)) / max(abs(up_to - dn_to), 1e-15), 0, 1)
    v = 0.35 + charge * share / (c1 + c2)
    return {"time": t, "v(ref)": t * 0, "v(div)": t * 0, "v(xpll.up)": up, "v(xpll.dn)": dn,
            "v(xpll.vctrl)": v, "v(xpll.xlpf.z)": v}


def test_event_charge_known_pulses():
    data = pulse_data(100e-12, 140e-12, 100e-12, 136e-12, 0.4e-15)
    charge, t_up, t_dn = mismatch.event_charge(data, 0.7, 45e-12, 1.875e-12)
    assert charge == pytest.approx(0.4e-15, rel=1e-6)
    assert t_up == pytest.approx(40e-12, abs=0.2e-12) and t_dn == pytest.approx(36e-12, abs=0.2e-12)
    # up and dn swapped: the widths follow their own pulses
    swapped = dict(data, **{"v(xpll.up)": data["v(xpll.dn)"], "v(xpll.dn)": data["v(xpll.up)"]})
    _, t_up, t_dn = mismatch.event_charge(swapped, 0.7, 45e-12, 1.875e-12)
    assert t_up == pytest.approx(36e-12, abs=0.2e-12) and t_dn == pytest.approx(40e-12, abs=0.2e-12)


def test_event_charge_fails_without_one_pulse_or_a_tail():
    data = pulse_data(100e-12, 140e-12, 100e-12, 136e-12, 0.1e-15)
    none = dict(data, **{"v(xpll.dn)": data["v(xpll.dn)"] * 0})
    with pytest.raises(measure.MeasureError, match="dn"):
        mismatch.event_charge(none, 0.7, 45e-12, 1.875e-12)
    twice = dict(data, **{"v(xpll.up)": np.maximum(data["v(xpll.up)"], np.roll(data["v(xpll.up)"], 1500))})
    with pytest.raises(measure.MeasureError, match="up"):
        mismatch.event_charge(twice, 0.7, 45e-12, 1.875e-12)
    short = {key: value[:1900] for key, value in data.items()}
    with pytest.raises(measure.MeasureError, match="too soon"):
        mismatch.event_charge(short, 0.7, 45e-12, 1.875e-12)


def test_worst_picks_the_largest_size_in_either_order():
    assert mismatch.worst([1.0, -3.0, 2.0]) == (1, -3.0)
    assert mismatch.worst([2.0, -3.0, 1.0]) == (1, -3.0)
    assert mismatch.worst([-3.0, 2.0]) == (0, -3.0)
    assert mismatch.worst([2.0, -3.0]) == (1, -3.0)
    with pytest.raises(measure.MeasureError):
        mismatch.worst([1.0, float("nan")])
    with pytest.raises(measure.MeasureError):
        mismatch.worst([])


# ---------------------------------------------------------------- run outputs

def test_each_dc_deck_takes_its_own_and_the_shared_first_guesses():
    voltages = {"vlo": 0.25, "xcp_x_up.e1_1": 0.6, "vctrl_x_up": 0.25, "xcp_x_dn.e1_1": 0.6,
                "up_t_up_in": 0.0, "xugb_x_idle.x": 0.3}
    assert mismatch.group_voltages(voltages, (("x", "up"),)) == {"vlo": 0.25, "xcp_x_up.e1_1": 0.6, "vctrl_x_up": 0.25}
    assert mismatch.group_voltages(voltages, (("t", "up"), ("t", "dn"))) == {"vlo": 0.25, "up_t_up_in": 0.0}


def test_dc_result_reads_every_deck_and_fails_on_a_missing_one(tmp_path):
    volts = [0.7 * 5 / 14, 0.7 * 7 / 14, 0.7 * 9 / 14]
    for name, groups in mismatch.DC_DECKS.items():
        vectors = mismatch.dc_vectors(groups)
        values = {"i(vm_x_up)": -100e-6, "i(vm_x_dn)": 98e-6, "i(vm_x_idle)": 1e-9, "i(vm_t_up)": -99e-6,
                  "i(vm_t_dn)": 99e-6, "v(vdum_x_idle)": 0.002, "v(vctrl_x_idle)": 0.0}
        rows = [[v, *(values[vector] + (v if vector.startswith("v(") else 0) for vector in vectors)] for v in volts]
        (tmp_path / f"{name}.dat").write_text("v-sweep " + " ".join(vectors) + "\n"
                                             + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n")
    found = mismatch.dc_result(tmp_path, 0.7)
    assert found["up"] == pytest.approx([100e-6] * 3) and found["dn"] == pytest.approx([98e-6] * 3)
    assert found["leak"] == pytest.approx([-1e-9] * 3) and found["offset"] == pytest.approx([0.002] * 3)
    (tmp_path / "dc_idle.dat").unlink()
    with pytest.raises(measure.MeasureError):
        mismatch.dc_result(tmp_path, 0.7)
    with pytest.raises(measure.MeasureError, match="no"):
        mismatch.dc_result(tmp_path, 0.7, {"dc_up": mismatch.DC_DECKS["dc_up"]})


ONE_DECK = {"dc": mismatch.ALL_GROUPS}


def write_dc(path, rows):
    header = "v-sweep " + " ".join(mismatch.dc_vectors(mismatch.ALL_GROUPS))
    path.write_text(header + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n")


def test_dc_result_reads_currents_with_their_signs(tmp_path):
    volts = [0.7 * 5 / 14, 0.7 * 7 / 14, 0.7 * 9 / 14]
    rows = [[v, -101e-6 - k * 1e-6, 99e-6 + k * 1e-6, 2e-9, -100e-6, 100.5e-6, v + 3e-3, v] for k, v in enumerate(volts)]
    write_dc(tmp_path / "dc.dat", rows)
    found = mismatch.dc_result(tmp_path, 0.7, ONE_DECK)
    assert found["up"] == pytest.approx([101e-6, 102e-6, 103e-6])
    assert found["dn"] == pytest.approx([99e-6, 100e-6, 101e-6])
    assert found["leak"] == pytest.approx([-2e-9] * 3)
    assert found["offset"] == pytest.approx([3e-3] * 3)
    assert found["up_t"] == pytest.approx(100e-6) and found["dn_t"] == pytest.approx(100.5e-6)


def test_dc_result_fails_on_a_wrong_sweep_sign_or_file(tmp_path):
    volts = [0.7 * 5 / 14, 0.7 * 7 / 14, 0.7 * 9 / 14]
    good = [[v, -100e-6, 100e-6, 0.0, -100e-6, 100e-6, v, v] for v in volts]
    write_dc(tmp_path / "dc.dat", [[row[0] + 0.01, *row[1:]] for row in good])
    with pytest.raises(measure.MeasureError, match="sweep"):
        mismatch.dc_result(tmp_path, 0.7, ONE_DECK)
    write_dc(tmp_path / "dc.dat", [[row[0], -row[1], *row[2:]] for row in good])
    with pytest.raises(measure.MeasureError, match="sign"):
        mismatch.dc_result(tmp_path, 0.7, ONE_DECK)
    write_dc(tmp_path / "dc.dat", good[:2])
    with pytest.raises(measure.MeasureError):
        mismatch.dc_result(tmp_path, 0.7, ONE_DECK)
    (tmp_path / "dc.dat").unlink()
    with pytest.raises(measure.MeasureError):
        mismatch.dc_result(tmp_path, 0.7, ONE_DECK)


LOG = """Doing analysis at TEMP = 110
threshold_above_mv = 5.62817
threshold_below_mv = -3.29266
bracket_above = 0.00675 0.0075
bracket_below = -0.0045 -0.00375
"""


def test_comparator_thresholds_read_and_fail():
    assert mismatch.comparator_thresholds(LOG) == pytest.approx((5.62817e-3, -3.29266e-3))
    with pytest.raises(measure.MeasureError, match="threshold_below_mv"):
        mismatch.comparator_thresholds(LOG.replace("threshold_below_mv = -3.29266\n", ""))
    with pytest.raises(measure.MeasureError, match="not a number"):
        mismatch.comparator_thresholds(LOG.replace("5.62817", "five"))
    edge = f"{mismatch.BISECTION_SPAN - mismatch.BISECTION_SPAN / 2 ** mismatch.BISECTION_STEPS:g} {mismatch.BISECTION_SPAN:g}"
    with pytest.raises(measure.MeasureError, match="outside"):
        mismatch.comparator_thresholds(LOG.replace("0.00675 0.0075", edge))


# ---------------------------------------------------------------- ngspice: the offset reaches the FinFET

BENCH = """* delvtrand on an expanded unit
.include {models}
.temp 25
{cells}
Vd d 0 0.7
Vg g 0 0.35
Vg2 g2 0 0.36
Xa d g sa unit_a
Vsa sa 0 0
Xn d g2 sn unit_n
Vsn sn 0 0
.control
set num_threads=1
op
echo "with_offset = $&i(vsa)"
echo "gate_raised = $&i(vsn)"
.endc
.end
"""


def test_offset_acts_as_a_threshold_shift_on_every_unit(tmp_path, kit_models):
    models = kit_models
    unit = ".subckt unit d g s\nNu d g s 0 nmos_lvt l=20n nfin=1 m=3\n.ends unit\n"
    # each of the three units 10 mV lower in threshold carries what the nominal units carry 10 mV higher on the gate
    shifted = mismatch.cell_text(unit, "unit", "unit_a", {"nu_1": 0.01, "nu_2": 0.01, "nu_3": 0.01})
    nominal = mismatch.cell_text(unit, "unit", "unit_n", {"nu_1": 0.0, "nu_2": 0.0, "nu_3": 0.0})
    log = spice.run(spice.Deck(BENCH.format(models=models, cells=shifted + nominal), tmp_path, "unit", timeout=120))
    found = dict(re.findall(r"^(\w+) = (\S+)$", log, re.M))
    assert {"with_offset", "gate_raised"} <= set(found), log[-500:]
    with_offset, gate_raised = float(found["with_offset"]), float(found["gate_raised"])
    assert with_offset > 0
    assert with_offset == pytest.approx(gate_raised, rel=0.02)



def test_every_dc_deck_of_a_seed_starts_from_the_nominal_guesses(tmp_path):
    corner = spice.Corner("ss", "ss", 0.665, 110.0, {"cwire": 1.5e-16}, tmp_path / "h.spice", tmp_path / "n.spice", tmp_path)
    voltages = {"vctrl_t_up": 0.3, "vctrl_x_up": 0.3, "vctrl_x_dn": 0.3}
    decks = mismatch.dc_decks(corner, tmp_path, tmp_path / "cells_dc.spice", voltages)
    assert [deck.name for deck in decks] == list(mismatch.DC_DECKS)
    for deck in decks:
        assert f"nodeset_{deck.name}.spice" in deck.text
    assert "v(vctrl_x_dn)" in (tmp_path / "nodeset_dc_dn.spice").read_text()
    assert "vctrl_x_dn" not in (tmp_path / "nodeset_dc_up.spice").read_text()


# ---------------------------------------------------------------- the seeds' ripple run against the blocks bench's

CELL_ORDER = ("pfd", "cp", "ugb", "lpf", "bias", "v2i", "ring", "tspc2", "count", "sampler", "strongarm", "ladder",
              "outbuf")


def kit_corner(folder, models):
    header = folder / "header.spice"
    header.write_text(f'.include "{models}"\n.temp 25\n.param vdd=0.7\n.param rscale=1.0\n.param cscale=1.0\n'
                      ".param cwire=1.5e-16\n.param vt_sigma=0.01\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "analog" / f"{cell}.sp").read_text() + "\n" for cell in CELL_ORDER))
    return spice.Corner("tt", "tt", 0.7, 25.0, {"rscale": 1.0, "cscale": 1.0, "cwire": 1.5e-16, "vt_sigma": 0.01},
                        header, netlist, folder)


def test_seed_ripple_deck_is_the_blocks_benchs_with_the_seeds_cells(tmp_path):
    corner = kit_corner(tmp_path, "models.pm")
    seed = mismatch.ripple_deck(corner, tmp_path / "seed", tmp_path / "cells_ripple.spice", "vlo").text.splitlines()
    own = blocks.ripple_deck(corner, tmp_path / "blocks", "vlo").text.splitlines()
    # the comparators' latches start decided, just ahead of the control block
    assert seed.index(mismatch.LATCH_DECIDED) == seed.index(".control") - 1
    seed.remove(mismatch.LATCH_DECIDED)
    assert len(seed) == len(own)
    differ = [(a, b) for a, b in zip(seed, own) if a != b]
    assert [b.split()[0].lower() for _, b in differ] == [".include", "xabove", "xbelow", ".options", "tran", "wrdata"]
    assert "cells_ripple.spice" in differ[0][0] and str(corner.netlist) in differ[0][1]
    assert differ[1][0].split()[-1] == "strongarm_above" and differ[2][0].split()[-1] == "strongarm_below"
    assert differ[3][0] == differ[3][1] + f" chgtol={mismatch.RIPPLE_CHGTOL:g}"
    # the same run and its first step, with a larger largest step
    assert differ[4][0].split()[:4] == differ[4][1].split()[:4]
    assert float(differ[4][0].split()[4]) == pytest.approx(mismatch.RIPPLE_MAX_STEP)
    assert differ[5][0].split()[2:] == list(mismatch.RIPPLE_VECTORS)


def test_a_ripple_deck_that_cannot_be_read_fails(tmp_path, monkeypatch):
    corner = kit_corner(tmp_path, "models.pm")
    own = blocks.ripple_deck

    def garbled(text):
        monkeypatch.setattr(mismatch.blocks, "ripple_deck",
                            lambda *args, **kwargs: dataclasses.replace(own(*args, **kwargs), text=text(own(*args, **kwargs).text)))

    garbled(lambda text: text.replace("\ntran ", "\ntran 1e-12 1e-9 0 1e-12\ntran ", 1))
    with pytest.raises(measure.MeasureError, match="tran"):
        mismatch.ripple_deck(corner, tmp_path, tmp_path / "cells.spice", "vlo")
    garbled(lambda text: re.sub(r"(?m)^(tran \S+ \S+) 0 \S+$", r"\1", text))
    with pytest.raises(measure.MeasureError, match="largest step"):
        mismatch.ripple_deck(corner, tmp_path, tmp_path / "cells.spice", "vlo")
    garbled(lambda text: text.replace(".options method=trap", "* no options"))
    with pytest.raises(measure.MeasureError, match="options"):
        mismatch.ripple_deck(corner, tmp_path, tmp_path / "cells.spice", "vlo")


def test_a_run_that_fails_fails_the_bench_and_runs_once(tmp_path, monkeypatch):
    corner = kit_corner(tmp_path, "models.pm")
    ran = []

    def run(deck):
        ran.append(deck.name)
        raise spice.SpiceError("Transient op failed", op_failed=True)

    monkeypatch.setattr(mismatch.spice, "run", run)
    with pytest.raises(spice.SpiceError, match="op failed"):
        mismatch.run_bench(corner, 2, log=lambda text: None)
    assert sorted(ran) == ["dc_nominal", "event_nominal", "ripple_vlo"]


def test_the_nominal_dc_deck_writes_its_sweep_not_an_operating_point_of_its_own(tmp_path):
    corner = kit_corner(tmp_path, "models.pm")
    lines = mismatch.dc_deck(corner, tmp_path, tmp_path / "cells.spice", "dc_nominal", mismatch.ALL_GROUPS,
                             record="dc_sweep.raw").text.splitlines()
    control = lines[lines.index(".control"):]
    assert "op" not in control and not any(line.startswith("print") for line in control)
    sweep = next(index for index, line in enumerate(control) if line.startswith("dc vset"))
    assert control[sweep + 2:sweep + 4] == ["set filetype=ascii", "write dc_sweep.raw"]
    plain = mismatch.dc_deck(corner, tmp_path, tmp_path / "cells.spice", "dc_nominal", mismatch.ALL_GROUPS).text
    assert not any(line.startswith("write ") for line in plain.splitlines())


def test_seed_ripple_deck_starts_from_the_nominal_runs_first_point(tmp_path):
    corner = kit_corner(tmp_path, "models.pm")
    plain = mismatch.ripple_deck(corner, tmp_path, tmp_path / "cells_ripple.spice", "vlo").text.splitlines()
    guessed = mismatch.ripple_deck(corner, tmp_path, tmp_path / "cells_ripple.spice", "vlo",
                                   tmp_path / "nodeset_ripple_vlo.spice").text.splitlines()
    assert [line for line in guessed if line not in plain] == [f'.include "{tmp_path / "nodeset_ripple_vlo.spice"}"']
    assert guessed.index(".control") == guessed.index(f'.include "{tmp_path / "nodeset_ripple_vlo.spice"}"') + 1
    # one transient, paused after its first points for the write: the operating point is solved once
    recorded = mismatch.ripple_deck(corner, tmp_path, tmp_path / "cells.spice", "vlo", record="start.raw").text.splitlines()
    runs = [line for line in recorded if line.startswith("tran ")]
    assert runs == [next(line for line in plain if line.startswith("tran "))]
    run = recorded.index(runs[0])
    assert recorded[run - 1] == "stop after 2"
    assert recorded[run + 1:run + 4] == ["set filetype=ascii", "write start.raw", "resume"]
    assert recorded[run + 4].startswith("wrdata")


def test_with_no_offsets_the_seed_ripple_is_the_blocks_benchs_within_1_db(tmp_path, kit_models):
    corner = kit_corner(tmp_path, kit_models)
    netlist = corner.netlist.read_text()
    cells = mismatch.write_cells(tmp_path / "cells_ripple.spice", netlist, mismatch.nominal_offsets(netlist),
                                 mismatch.RIPPLE_FORMS)
    spice.run(blocks.ripple_deck(corner, tmp_path / "blocks", "vlo"))
    spice.run(mismatch.ripple_deck(corner, tmp_path / "seed", cells, "vlo"))
    own = blocks.ripple_amplitude(tmp_path / "blocks" / "ripple_vlo.dat")
    # the transient form's currents as the true ones: no correction, the deck alone is compared
    seed = mismatch.seed_ripples(tmp_path / "seed", dc_known(100e-6, 100e-6), 0.7, 1.9e3, 45e-12, 1.875e-12)["vlo"]
    assert own > 10e-6
    assert abs(20 * math.log10(seed / own)) < 1.0
