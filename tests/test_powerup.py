"""Known-answer tests of the power-up bench's measurements and decks."""

import re

import numpy as np
import pytest

from dewfall import measure, powerup, spice

VDD = 0.7
TAU = powerup.SLOW_TAU          # the V-to-I's slowest filter, as the bench takes it


@pytest.fixture
def corner(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return spice.Corner("tt", "tt", VDD, 25.0, {"cwire": 1.5e-16, "rscale": 1.0, "cscale": 1.0},
                        header, netlist, tmp_path)


def supply(t):
    return VDD * np.clip(t / powerup.RAMP, 0, 1)


def rising(t, final, tau, t0=0.0):
    """final * (1 - exp(-(t - t0) / tau)) from t0 on, 0 before."""
    return final * (1 - np.exp(-np.clip(t - t0, 0, None) / tau))


def ring(t, t_on, f=3e9, t_off=np.inf):
    """A ring output that sits at 0 V until t_on, then swings rail to rail of the ramping
    supply at f, and stops high at t_off."""
    phase = 2 * np.pi * f * (t - t_on)
    wave = 0.5 - 0.5 * np.cos(phase)           # starts low, rises through half-way at t_on + 1/(4f)
    wave = np.where(t < t_on, 0.0, wave)
    wave = np.where(t >= t_off, 1.0, wave)
    return supply(t) * wave


# ---------------------------------------------------------------- settling

def test_settle_time_of_an_exponential():
    t = np.linspace(0, 10 * TAU, 20001)
    q = rising(t, 1.0, TAU)
    found = powerup.settle_time(t, q, 1.0, 0.01, "q")
    assert found == pytest.approx(TAU * np.log(100), abs=1e-9)


def test_settle_time_from_above_and_below():
    t = np.linspace(0, 10 * TAU, 20001)
    below = powerup.settle_time(t, 1 - 0.5 * np.exp(-t / TAU), 1.0, 0.01, "q")
    above = powerup.settle_time(t, 1 + 0.5 * np.exp(-t / TAU), 1.0, 0.01, "q")
    assert below == pytest.approx(TAU * np.log(50), abs=1e-9)
    assert above == pytest.approx(TAU * np.log(50), abs=1e-9)


def test_settle_time_of_a_trace_that_never_left_its_tolerance_fails():
    t = np.linspace(0, 2 * TAU, 1001)
    for flat in (np.ones_like(t), 1 + 0.005 * np.sin(t / TAU)):
        with pytest.raises(measure.MeasureError, match="never leaves"):
            powerup.settle_time(t, flat, 1.0, 0.01, "q")


def test_settle_time_ending_outside_fails():
    t = np.linspace(0, 2 * TAU, 1001)
    with pytest.raises(measure.MeasureError, match="outside"):
        powerup.settle_time(t, rising(t, 1.0, TAU), 1.0, 0.01, "q")


def test_current_that_settles():
    t = np.linspace(0, powerup.RAMP + 10 * TAU, 20001)
    current = rising(t, 20e-6, TAU, t0=50e-9)
    final, settled, error = powerup.current_figures(t, current, TAU, powerup.T_SEARCH, "i")
    assert final == pytest.approx(20e-6, rel=1e-4)
    # the 1 % band is around the end value, which sits exp(-10 + ...) below 20 uA
    assert settled == pytest.approx(50e-9 + TAU * np.log(100), rel=2e-3)
    assert error == pytest.approx(-np.exp(-(powerup.T_SEARCH - 50e-9) / TAU), rel=1e-3)


def test_current_that_never_settles_fails():
    t = np.linspace(0, 10 * TAU, 20001)
    drifting = 20e-6 * (1 + 0.05 * t / t[-1])          # a slow linear creep, 0.5 % per tau
    with pytest.raises(measure.MeasureError, match="not settled"):
        powerup.current_figures(t, drifting, TAU, powerup.T_SEARCH, "i")
    slow = rising(t, 20e-6, 10 * TAU)                   # a filter ten times slower than the window
    with pytest.raises(measure.MeasureError, match="not settled"):
        powerup.current_figures(t, slow, TAU, powerup.T_SEARCH, "i")


def test_current_at_zero_fails():
    t = np.linspace(0, 10 * TAU, 2001)
    with pytest.raises(measure.MeasureError, match="zero"):
        powerup.current_figures(t, np.zeros_like(t), TAU, powerup.T_SEARCH, "i")


def test_run_shorter_than_the_window_fails():
    t = np.linspace(0, 0.5 * TAU, 101)
    with pytest.raises(measure.MeasureError, match="shorter"):
        powerup.check_settled(t, np.ones_like(t), 0.01, TAU, "q")


def test_precharge_takes_the_later_of_vctrl_and_c1():
    t = np.linspace(0, powerup.RAMP + 10 * TAU, 40001)
    vmid = supply(t) / 2
    fast, slow = 20e-9, 60e-9
    for tau_vctrl, tau_c1 in ((fast, slow), (slow, fast)):
        vctrl = vmid * (1 - np.exp(-t / tau_vctrl))
        c1 = vmid * (1 - np.exp(-t / tau_c1))
        found, (t_vctrl, t_c1) = powerup.precharge_time(t, vctrl, c1, vmid, TAU, powerup.RAMP)
        expected = slow * np.log(VDD / 2 / 1e-3)          # after the ramp, so vmid is flat there
        assert found == pytest.approx(expected - powerup.RAMP, rel=2e-3)
        assert max(t_vctrl, t_c1) == pytest.approx(expected, rel=2e-3)
        assert (t_vctrl < t_c1) == (tau_vctrl < tau_c1)


def test_precharge_to_the_wrong_level_fails():
    t = np.linspace(0, powerup.RAMP + 10 * TAU, 4001)
    vmid = supply(t) / 2
    held_high = vmid + 5e-3                   # a buffer that holds vctrl 5 mV off its tap
    with pytest.raises(measure.MeasureError, match="outside"):
        powerup.precharge_time(t, held_high, vmid, vmid, TAU, powerup.RAMP)


# ---------------------------------------------------------------- the ring

def test_ring_start_time():
    t = np.arange(0, powerup.RAMP + 30e-9, 2e-12)
    f, t_on = 3e9, 60e-9
    start, edges = powerup.ring_start(t, ring(t, t_on, f), supply(t))
    first_rise = t_on + 1 / (4 * f)            # the cosine crosses half-way rising here
    assert start == pytest.approx(first_rise, abs=0.05 / f)
    assert np.median(np.diff(edges)) == pytest.approx(1 / f, rel=1e-3)


def test_ring_that_stops_fails():
    t = np.arange(0, powerup.RAMP + 30e-9, 2e-12)
    with pytest.raises(measure.MeasureError, match="stopped"):
        powerup.ring_start(t, ring(t, 40e-9, t_off=115e-9), supply(t))


def test_ring_that_never_starts_fails():
    t = np.arange(0, powerup.RAMP + 30e-9, 2e-12)
    with pytest.raises(measure.MeasureError, match="cycles"):
        powerup.ring_start(t, supply(t) / 2, supply(t))


def test_ring_without_full_swing_starts_late():
    t = np.arange(0, powerup.RAMP + 30e-9, 2e-12)
    f = 3e9
    small = supply(t) * (0.5 - 0.2 * np.cos(2 * np.pi * f * t))      # 0.3 to 0.7 of vdd
    full = ring(t, 0.0, f)
    wave = np.where(t < 110e-9, small, full)
    start, _ = powerup.ring_start(t, wave, supply(t))
    assert start > 110e-9 and start < 110e-9 + 2 / f


# ---------------------------------------------------------------- decks

def test_decks_set_no_node_and_ramp_the_supplies(corner):
    for deck in (powerup.start_deck(corner), powerup.slow_deck(corner, 230.0)):
        text = deck.text.lower()
        assert ".ic " not in text and ".nodeset" not in text
        assert f"vdd vdd 0 pwl(0 0 {powerup.RAMP:.6g} {{vdd}})" in text
        assert f"vdrv vdrv 0 pwl(0 0 {powerup.RAMP:.6g} {{vdd}})" in text
        assert text.startswith("* dewfall power-up")


def test_reset_drivers_give_the_reset_values():
    lines = powerup.reset_drivers()
    # an output at 1 has its driver's input on ground, an output at 0 on the logic's supply
    assert "Nd_holdp hold 0 vdrv vdrv pmos_lvt l=20n nfin=4" in lines
    assert "Nd_cp_enp cp_en vdrv vdrv vdrv pmos_lvt l=20n nfin=4" in lines
    assert "Nd_band3p band3 0 vdrv vdrv pmos_lvt l=20n nfin=4" in lines
    assert "Nd_band0p band0 vdrv vdrv vdrv pmos_lvt l=20n nfin=4" in lines


def test_slow_run_drops_pre_as_the_precharge_ends(corner):
    for ramp in powerup.RAMPS:
        text = powerup.slow_deck(corner, 230.0, ramp).text
        fall = ramp + powerup.PRECHARGE
        assert f"Vpre_in pre_in 0 pwl(0 0 {fall:.6g} 0 {fall + 10e-12:.6g} {{vdd}})" in text
        assert "Nd_prep pre pre_in vdrv vdrv pmos_lvt l=20n nfin=4" in text
        # the buffer holds with the shunt closed through the search
        assert "Nd_shuntp shunt 0 vdrv vdrv pmos_lvt l=20n nfin=4" in text
        assert "Nd_holdp hold 0 vdrv vdrv pmos_lvt l=20n nfin=4" in text
        assert f"tran 1e-12 {fall + powerup.SLOW_TAUS * TAU:.6g} " in text
    start = powerup.start_deck(corner).text
    assert "Nd_prep pre 0 vdrv vdrv pmos_lvt l=20n nfin=4" in start


def test_start_run_is_the_whole_ip(corner):
    text = powerup.start_deck(corner).text
    assert "+ nsel0 nsel1 clk_out div lock_sample above below vdd 0 pll\n" in text


def test_start_run_pauses_at_each_swing_and_stays_paused_after_the_last(corner):
    lines = powerup.start_deck(corner).text.splitlines()
    control = lines[lines.index(".control"):]
    low, high = f"stop when v(swing) < {powerup.RING_LOW:g}", f"stop when v(swing) > {powerup.RING_HIGH:g}"
    run = next(index for index, line in enumerate(control) if line.startswith("tran "))
    assert control[run - 1] == low and control[run + 1:run + 4] == ["delete all", high, "resume"]
    assert control[run].split()[2:] == [f"{powerup.START_LIMIT:.6g}", "0", f"{powerup.START_STEP:.3g}"]
    loop = control.index(f"repeat {powerup.START_SWINGS - 1}")
    assert [line.strip() for line in control[loop + 1:loop + 8]] == ["delete all", low, "resume", "delete all", high,
                                                                     "resume", "end"]
    # the data is written where the last swing paused the run, with no breakpoint left
    assert control[loop + 8] == "delete all" and control[loop + 9].startswith("wrdata start.dat")
    assert "Bswing swing 0 v = v(xpll.rout) / max(v(vdd), 0.05)" in lines


# a stand-in of the IP for the start run's pauses: rout at half the supply until 5 ns, then a
# 1 GHz swing rail to rail from vdd/2 rising, or none with swing=0
PAUSE_BENCH = """* dewfall power-up test: the start run's pauses
Vdd vdd 0 pwl(0 0 2n 0.7)
Xpll vdd stub
.subckt stub vdd
Brout rout 0 v = v(vdd) * (0.5 + {swing} * 0.5 * sin(6.283185307e9 * (time - 5n)) * (time > 5n ? 1 : 0))
Rrout rout 0 1k
Bvring vring 0 v = v(vdd) / 2
Bvctrl vctrl 0 v = v(vdd) / 2
Bvmid vmid 0 v = v(vdd) / 2
Rv vmid 0 1k
.ends stub
Bswing swing 0 v = v(xpll.rout) / max(v(vdd), 0.05)
"""


def pause_run(folder, swing, limit):
    """The start run's control block on the stand-in, and its data."""
    control = powerup.start_control("pause", limit=limit, max_step=10e-12)
    deck = spice.Deck(PAUSE_BENCH.format(swing=swing) + "\n".join(control) + "\n", folder, "pause", ("pause.dat",),
                      timeout=120)
    spice.run(deck)
    return measure.read_wrdata(folder / "pause.dat", powerup.START_VECTORS)


def test_start_run_pauses_after_its_swings_on_a_known_ring(tmp_path):
    data = pause_run(tmp_path, 1, 40e-9)
    t = data["time"]
    # The first swing is the supply's (rout at 0 V at the start, then high at 5.1 ns), as in the
    # IP; then one a nanosecond, each high 0.1 ns after its rise through vdd/2 (sin = 0.6).
    assert t[-1] == pytest.approx(5e-9 + (powerup.START_SWINGS - 1) * 1e-9 + 0.1024e-9, abs=0.02e-9)
    start, edges = powerup.ring_start(t, data["v(xpll.rout)"], data["v(vdd)"])
    assert start == pytest.approx(6e-9, abs=0.02e-9) and len(edges) == powerup.START_SWINGS - 1


def test_start_run_of_a_ring_that_never_swings_runs_to_its_limit_and_fails(tmp_path):
    data = pause_run(tmp_path, 0, 20e-9)
    assert data["time"][-1] == pytest.approx(20e-9)
    with pytest.raises(measure.MeasureError, match="cycles"):
        powerup.ring_start(data["time"], data["v(xpll.rout)"], data["v(vdd)"])


def test_slow_top_replaces_only_the_fast_blocks():
    slow = powerup.slow_top().lower()
    for block in ("xpfd", "xsmp", "xcp", "xugb", "xlpf", "xlad", "xabove", "xbelow", "xv2i", "xbias"):
        assert f"\n{block} " in slow
    for block in ("xring", "xdiv2", "xcount", "xout"):
        assert f"\n{block} " not in slow
    assert "rring vring_r vss {rring}" in slow


def test_supply_load():
    assert powerup.supply_load(0.46, 2e-3) == pytest.approx(230.0)
    with pytest.raises(measure.MeasureError):
        powerup.supply_load(0.46, -2e-3)


# ---------------------------------------------------------------- the bench on made-up runs

def write(path, data):
    names = list(data)
    rows = np.column_stack([data[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows) + "\n")


def deck_stop(deck):
    return float(re.search(r"^tran \S+ (\S+) ", deck.text, re.M).group(1))


def paused(t, data, swings=powerup.START_SWINGS):
    """The start run's data up to where its pauses leave it: after `swings` swings of rout below
    RING_LOW and then above RING_HIGH of vdd, or all of it."""
    share = data["v(xpll.rout)"] / np.maximum(data["v(vdd)"], 0.05)
    k, want_low = 0, True
    for index, value in enumerate(share):
        if want_low and value < powerup.RING_LOW:
            want_low = False
        elif not want_low and value > powerup.RING_HIGH:
            want_low, k = True, k + 1
            if k == swings:
                return {name: vector[:index + 1] for name, vector in data.items()}
    return data


def fake_runs(corner, monkeypatch, drop=None, creep=False, slow_bias="buffer bias", stops=0, flat=None,
              ring_on=60e-9, ring_f=3e9, v2i_tau=40e-9, copy=None, start_stops=0, ring_off=np.inf):
    """spice.run and the tuning run stood in: the start run's ring starts at ring_on at 3 GHz
    (stops at ring_off) and the run pauses as the deck's control block has it; the tuning run
    gives 0.46 V at 2 mA; in the slow run of the fast ramp the bias outputs settle with 30 ns, and
    40 ns for slow_bias, the V-to-I's output with v2i_tau from the ramp's end, and
    vctrl and C1 reach vmid with 20 and 30 ns. The slow run of a slower ramp is the same, later
    by the difference of the ramps. `flat` names a vector that stays at its end value, and
    copy = (a, b) makes vector a a copy of b."""
    bias_tau = {what: 40e-9 if what == slow_bias else 30e-9 for what in ("pump bias", "buffer bias", "V-to-I bias")}

    slow_steps = []
    starts = []

    def run(deck):
        if deck.name.startswith("slow"):
            slow_steps.append(deck.text)
            if len(slow_steps) <= stops:
                raise spice.SpiceError("doAnalyses: TRAN:  Timestep too small; time = 1.34e-07")
        stop = deck_stop(deck)
        if deck.name == "start":
            starts.append(stop)
            if len(starts) <= start_stops:
                raise spice.SpiceError("doAnalyses: TRAN:  Timestep too small; time = 8.72627e-08")
            t = np.arange(0, stop, 5e-12)
            data = paused(t, {"time": t, "v(vdd)": supply(t), "v(xpll.rout)": ring(t, ring_on, ring_f, ring_off),
                              "v(xpll.vring)": np.full_like(t, 0.3), "v(xpll.vctrl)": supply(t) / 2,
                              "v(xpll.vmid)": supply(t) / 2})
            t = data["time"]
        else:
            ramp = float(re.search(r"^Vdd vdd 0 pwl\(0 0 (\S+) ", deck.text, re.M).group(1))
            t = np.linspace(0, stop, 8201)
            late = t - (ramp - powerup.RAMP)
            vmid = VDD / 2 * np.clip(t / ramp, 0, 1)
            v2i = rising(late, 2e-3, v2i_tau, powerup.RAMP) * (1 + (0.05 * t / t[-1] if creep else 0))
            data = {"time": t, "v(vdd)": 2 * vmid, "v(xpll.vctrl)": vmid * (1 - np.exp(-np.clip(late, 0, None) / 20e-9)),
                    "v(xpll.xlpf.z)": vmid * (1 - np.exp(-np.clip(late, 0, None) / 30e-9)), "v(xpll.vmid)": vmid,
                    "v(xpll.vring)": v2i * 230, "i(v.xpll.vring_i)": v2i,
                    "i(v.xpll.vicp_i)": rising(late, 10e-6, bias_tau["pump bias"]),
                    "i(v.xpll.viugb_i)": rising(late, 10e-6, bias_tau["buffer bias"]),
                    "i(v.xpll.viv2i_i)": rising(late, 20e-6, bias_tau["V-to-I bias"])}
        if flat in data:
            data[flat] = np.full_like(t, data[flat][-1])
        if copy and copy[0] in data:
            data[copy[0]] = data[copy[1]]
        data.pop(drop, None)
        write(corner.folder / f"{deck.name}.dat", data)
        return "log"

    def tune(corner, points):
        assert points == [(powerup.RESET_BAND, "vmid")]
        return {points[0]: (5e9, 2e-3, {"vring": 0.46, "iring": 2e-3}, 2e-9)}

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(powerup.osc, "tune", tune)
    return slow_steps, starts


@pytest.mark.parametrize("slow_bias", ["pump bias", "buffer bias", "V-to-I bias"])
def test_bench_figures_on_known_runs(corner, monkeypatch, slow_bias):
    slow, _ = fake_runs(corner, monkeypatch, slow_bias=slow_bias)
    lines = []
    figures = powerup.run_bench(corner, log=lines.append)
    # both ramps, one run each
    ramps = [float(re.search(r"^Vdd vdd 0 pwl\(0 0 (\S+) ", text, re.M).group(1)) for text in slow]
    assert ramps == [100e-9, 1e-6]
    assert figures["ring_start_ns"] == pytest.approx(60 + 1e9 / 12e9, abs=0.01)
    assert figures["bias_ua"] == pytest.approx(10, rel=1e-4)
    assert figures["bias_settle_ns"] == pytest.approx(40 * np.log(100), rel=2e-3)       # the slowest output
    assert figures["v2i_settle_ns"] == pytest.approx(100 + 40 * np.log(100), rel=2e-3)
    assert figures["v2i_error_pct"] == pytest.approx(-100 * np.exp(-200 / 40), rel=2e-3)
    assert figures["precharge_ns"] == pytest.approx(30 * np.log(VDD / 2 / 1e-3) - 100, rel=2e-3)
    assert any("230.0 Ohm" in line for line in lines)
    assert any("start run" in line and "ring_start_ns" in line for line in lines)


def test_a_slow_run_that_stops_fails_the_bench_and_runs_once(corner, monkeypatch):
    slow, _ = fake_runs(corner, monkeypatch, stops=1)
    with pytest.raises(spice.SpiceError, match="too small"):
        powerup.run_bench(corner, log=lambda line: None)
    assert len(slow) == 1


@pytest.mark.parametrize("drop", ["v(xpll.rout)", "v(vdd)", "i(v.xpll.vring_i)", "i(v.xpll.vicp_i)", "v(xpll.xlpf.z)"])
def test_bench_with_a_missing_vector_fails(corner, monkeypatch, drop):
    fake_runs(corner, monkeypatch, drop=drop)
    with pytest.raises(measure.MeasureError):
        powerup.run_bench(corner, log=lambda line: None)


@pytest.mark.parametrize("flat, copy", [("i(v.xpll.vring_i)", None), ("i(v.xpll.vicp_i)", None),
                                        (None, ("v(xpll.xlpf.z)", "v(xpll.vmid)"))])
def test_bench_with_a_flat_trace_fails(corner, monkeypatch, flat, copy):
    """A trace at its end value from the start, or C1 read on vmid itself (a probe on the wrong
    node), gives no settling time, never 0 ns."""
    fake_runs(corner, monkeypatch, flat=flat, copy=copy)
    with pytest.raises(measure.MeasureError, match="never leaves"):
        powerup.run_bench(corner, log=lambda line: None)


def test_a_slow_run_whose_output_is_still_moving_fails_and_runs_once(corner, monkeypatch):
    """The V-to-I's output with the filters' own time constant from the ramp's end is still
    moving at the run's end: the bench fails, with no longer run."""
    slow, _ = fake_runs(corner, monkeypatch, v2i_tau=TAU)
    with pytest.raises(measure.MeasureError, match="not settled"):
        powerup.run_bench(corner, log=lambda line: None)
    assert len(slow) == 1


def test_a_ring_that_starts_late_is_measured_in_one_run(corner, monkeypatch):
    """A 0.5 GHz ring from 120 ns, past the old fixed stop at 95 ns: the run pauses after its
    swings, once."""
    _, starts = fake_runs(corner, monkeypatch, ring_on=120e-9, ring_f=0.5e9)
    figures = powerup.run_bench(corner, log=lambda line: None)
    assert starts == [pytest.approx(powerup.START_LIMIT)]
    assert figures["ring_start_ns"] == pytest.approx(120 + 0.5, abs=0.01)


def test_a_ring_that_stops_before_its_swings_fails(corner, monkeypatch):
    _, starts = fake_runs(corner, monkeypatch, ring_on=60e-9, ring_off=62e-9)
    with pytest.raises(measure.MeasureError, match="stopped|cycles"):
        powerup.run_bench(corner, log=lambda line: None)
    assert len(starts) == 1


def test_bench_with_a_current_that_never_settles_fails(corner, monkeypatch):
    fake_runs(corner, monkeypatch, creep=True)
    with pytest.raises(measure.MeasureError, match="not settled"):
        powerup.run_bench(corner, log=lambda line: None)


def test_main_exits_1_on_a_failed_measurement(corner, monkeypatch, capsys):
    fake_runs(corner, monkeypatch, creep=True)
    monkeypatch.setattr(spice, "corner_from_environment", lambda: corner)
    assert powerup.main() == 1
    assert not re.search(r"(?m)^\w+ = ", capsys.readouterr().out)


# ---------------------------------------------------------------- the bias's and the V-to-I's start-up

START_CELLS = ("bias", "v2i", "ladder")

# bias and V-to-I with the ladder's vmid on vctrl through 1 kOhm, the pump's and the buffer's
# input diodes on the bias, and the ring's supply into its load at tt
START_BENCH = """* dewfall power-up test: bias and V-to-I
.include "{models}"
.temp 25
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f
{cells}
Xlad vlo vmid vhi vdd 0 ladder
Rctl vmid vctrl 1k
Cctl vctrl 0 2p
Xbias icp iugb iv2i_m vdd 0 bias
Ncp icp icp 0 0 nmos_lvt l=20n nfin=4
Nugb iugb iugb 0 0 nmos_lvt l=20n nfin=4
Vib iv2i_m iv2i 0
Xv2i vctrl iv2i pre vring vdd 0 v2i
Rring vring 0 218
"""

START_VECTORS = ("v(vdd)", "i(vib)", "v(pre)", "v(iv2i)", "v(xv2i.gf)", "v(xv2i.pr)", "v(xv2i.prf)")


def start_bench(models, lines):
    cells = "\n".join((powerup.ROOT / "analog" / f"{cell}.sp").read_text() for cell in START_CELLS)
    return START_BENCH.format(models=models, cells=cells) + "\n".join(lines) + "\n"


def test_filter_bypass_is_off_in_operation(tmp_path, kit_models):
    probes = {"bypass_fn": "@n.xv2i.nbfn[ids]", "bypass_fp": "@n.xv2i.nbfp[ids]", "bypass_rn": "@n.xv2i.nbrn[ids]",
              "bypass_rp": "@n.xv2i.nbrp[ids]", "bias": "i(vib)", "pre": "v(pre)"}
    control = ["Vdd vdd 0 0.7", "Vpre pre 0 0", ".control", "op"] + [f"print {vector}" for vector in probes.values()] \
        + [".endc", ".end"]
    log = spice.run(spice.Deck(start_bench(kit_models, control), tmp_path, "startup_op", timeout=120))
    printed = {name.lower(): float(value) for name, value in re.findall(r"^(\S+) = (\S+)$", log, re.M)}
    missing = [vector for vector in probes.values() if vector not in printed]
    assert not missing, f"ngspice printed no {missing}"
    found = {name: printed[vector] for name, vector in probes.items()}

    # pre low: the bypass switches open, and carrying nothing against the 20 uA diode behind them
    assert found["pre"] == 0
    for name in ("bypass_fn", "bypass_fp", "bypass_rn", "bypass_rp"):
        assert abs(found[name]) < 1e-3 * abs(found["bias"]), (name, found)


@pytest.mark.parametrize("ramp", powerup.RAMPS)
def test_filter_bypass_holds_the_filters_until_pre_falls(tmp_path, kit_models, ramp):
    """pre as the logic drives it: with the supply through reset, low from the search's first
    count. The bias is up and both filters sit on their inputs when the bypass opens, and stay
    there after it."""
    fall = powerup.t_search(ramp)
    stop = fall + 300e-9
    lines = [f"Vdd vdd 0 pwl(0 0 {ramp:.6g} 0.7)",
             f"Vpre pre 0 pwl(0 0 {ramp:.6g} 0.7 {fall:.6g} 0.7 {fall + 10e-12:.6g} 0)", *powerup.GEAR,
             *spice.transient(1e-12, stop, 2e-9, "startup.dat", START_VECTORS)]
    deck = spice.Deck(start_bench(kit_models, lines), tmp_path, "startup", ("startup.dat",), timeout=300)
    spice.run(deck)
    data = measure.read_wrdata(tmp_path / "startup.dat", START_VECTORS)
    t, bias = data["time"], data["i(vib)"]

    def at(vector, when):
        return float(np.interp(when, t, data[vector]))

    # the bias up before the bypass opens (the samples to 1 ns ahead of pre's edge, whose gate
    # charge kicks the bias output for a few ps)
    before = t < fall - 1e-9
    assert np.all(np.abs(bias[before][-20:] / bias[-1] - 1) < 0.01)
    for filtered, source in (("v(xv2i.gf)", "v(iv2i)"), ("v(xv2i.prf)", "v(xv2i.pr)")):
        for when in (fall - 1e-9, stop):
            assert abs(at(filtered, when) - at(source, when)) < 1e-3, (filtered, when)


def test_a_start_run_that_stops_fails_the_bench_and_runs_once(corner, monkeypatch):
    _, starts = fake_runs(corner, monkeypatch, start_stops=1)
    with pytest.raises(spice.SpiceError, match="too small"):
        powerup.run_bench(corner, log=lambda line: None)
    assert len(starts) == 1
