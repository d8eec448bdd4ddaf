import math
import re
from pathlib import Path

import numpy as np
import pytest

from dewfall import noise, spice
from dewfall.model import jitter, params

BOLTZMANN = 1.380649e-23


# ---------------------------------------------------------------- integration

def test_flat_phase_noise_has_its_closed_form_jitter():
    f = jitter.offset_grid()
    rms = jitter.jitter_rms(f, np.full(len(f), -100.0), 5e9)
    expected = math.sqrt(2 * 1e-10 * (1e8 - 1e4)) / (2 * math.pi * 5e9)
    assert rms == pytest.approx(expected, rel=1e-9)
    assert rms == pytest.approx(4.5013e-12, rel=1e-4)


def test_power_laws_integrate_exactly_on_a_coarse_grid():
    f = np.array([1e4, 1e5, 1e6, 1e8])
    assert jitter.integrate_power_law(f, 1e-3 / f ** 2) == pytest.approx(1e-3 * (1 / 1e4 - 1 / 1e8), rel=1e-9)
    assert jitter.integrate_power_law(f, 2.0 / f) == pytest.approx(2.0 * math.log(1e4), rel=1e-9)


def test_only_the_band_is_integrated():
    f = np.logspace(3, 9, 121)
    inside = (f >= 1e4) & (f <= 1e8)
    l_dbc = np.where(inside, -100.0, -40.0)
    assert jitter.jitter_rms(f, l_dbc, 5e9) == pytest.approx(4.5013e-12, rel=1e-4)


@pytest.mark.parametrize("f, l_dbc", [
    (np.logspace(4, 7, 31), np.full(31, -100.0)),              # stops at 10 MHz
    (np.logspace(5, 8, 31), np.full(31, -100.0)),              # starts at 100 kHz
    (np.logspace(4, 8, 41), np.r_[np.full(40, -100.0), np.nan]),
])
def test_a_spectrum_that_misses_the_band_or_is_garbled_fails(f, l_dbc):
    with pytest.raises(jitter.NoiseError):
        jitter.jitter_rms(f, l_dbc, 5e9)


def test_negative_or_unsorted_psd_fails():
    with pytest.raises(jitter.NoiseError):
        jitter.integrate_power_law([1e4, 1e5], [1e-10, -1e-10])
    with pytest.raises(jitter.NoiseError):
        jitter.integrate_power_law([1e5, 1e4], [1e-10, 1e-10])


# ---------------------------------------------------------------- impulse sensitivity

def synthetic_ring(gamma, charge, period=200e-12, kicks=24, series_offsets=(0.0, 0.31, 0.52), drift=0.0,
                   early=0.0):
    """Edge series of a ring whose phase jumps by gamma(theta) * charge at each kick, theta the
    kick's phase after the first series' last edge; returns the series, kick times and thetas.
    drift adds a slow timing error of drift * (t / 1 ns)^2 periods to every edge; early moves
    each jump ahead of its kick's time (a pulse that has begun)."""
    # the first kick lands 0.05 of a cycle after an edge (a kick on an edge would move it)
    times, _ = noise.kick_schedule(period, kicks, noise.KICK_SPACING, 1e-9 + 0.05 * period)
    stop = times[-1] + (noise.KICK_SPACING + 1) * period
    count = int(stop / period) + 2

    def edges(offset, jumps):
        out = []
        for k in range(count):
            base = (k + offset) * period
            base += drift * (base / 1e-9) ** 2 * period
            p = 0.0
            for t, after in jumps:
                if base - p / (2 * np.pi) * period > t:
                    p = after
            out.append(base - p / (2 * np.pi) * period)
        return np.array(out)

    jumps, theta_true, phase = [], [], 0.0
    for t in times:
        reference = edges(0.0, jumps)
        last = reference[reference <= t][-1]
        local = last - reference[reference <= t][-2]
        theta = 2 * np.pi * (t - last) / local
        theta_true.append(theta)
        phase += gamma(theta) * charge
        jumps.append((t - early, phase))
    return [edges(offset, jumps) for offset in series_offsets], times, np.array(theta_true)


def isf(theta):
    return 1e13 * (0.4 + np.cos(theta) + 0.3 * np.sin(2 * theta))


def test_kicks_give_the_known_sensitivity_and_phase():
    charge = 2e-15
    series, times, theta = synthetic_ring(isf, charge)
    phases, shifts, residual = noise.kick_response(series, times, charge, noise.KICK_SETTLE)
    assert np.allclose(np.angle(np.exp(1j * (phases - theta))), 0, atol=1e-6)
    assert np.allclose(shifts, isf(theta), rtol=1e-6, atol=1e-6 * 1e13)
    assert residual < 1e-18


def test_a_slow_frequency_drift_does_not_bias_the_kicks():
    charge = 2e-15
    # the period drifts by about 0.2 ps over the run, as the ring does while the V-to-I settles
    series, times, theta = synthetic_ring(isf, charge, drift=-5e-5)
    phases, shifts, _ = noise.kick_response(series, times, charge, noise.KICK_SETTLE)
    assert np.allclose(shifts, isf(theta), atol=0.01 * 1e13)


def test_an_edge_inside_the_pulse_is_left_out():
    charge = 2e-15
    # series 1 has an edge 2 ps before kick 0's centre; the pulse begins 3 ps before it
    series, times, theta = synthetic_ring(isf, charge, series_offsets=(0.0, 1.04), early=3e-12)
    _, shifts, _ = noise.kick_response(series, times, charge, noise.KICK_SETTLE, lead=4e-12)
    assert np.allclose(shifts, isf(theta), rtol=1e-6, atol=1e-6 * 1e13)
    _, biased, _ = noise.kick_response(series, times, charge, noise.KICK_SETTLE, lead=0.0)
    assert not np.allclose(biased, isf(theta), rtol=0.01, atol=0.01 * 1e13)


def test_later_edges_are_a_negative_shift():
    charge = 1e-15
    series, times, theta = synthetic_ring(lambda theta: -5e12, charge)
    _, shifts, _ = noise.kick_response(series, times, charge, noise.KICK_SETTLE)
    assert np.allclose(shifts, -5e12, rtol=1e-6)
    _, halved, _ = noise.kick_response(series, times, 2 * charge, noise.KICK_SETTLE)
    assert np.allclose(halved, -2.5e12, rtol=1e-6)


def test_too_few_settled_edges_fail():
    series, times, _ = synthetic_ring(isf, 1e-15)
    with pytest.raises(noise.NoiseError):
        noise.kick_response(series, times, 1e-15, noise.KICK_SPACING)
    with pytest.raises(noise.NoiseError):
        noise.kick_response([series[0][:3]], times, 1e-15, noise.KICK_SETTLE)


def test_grid_interpolation_is_periodic():
    phases = np.array([0.1, 2.0, 6.2])
    grid, values = noise.on_grid(phases, [1.0, 2.0, 3.0], 4)
    assert grid[0] == 0.0 and len(values) == 4
    # 0 lies between 6.2 (value 3) and 0.1 + 2 pi (value 1)
    share = (2 * np.pi - 6.2) / (0.1 + 2 * np.pi - 6.2)
    assert values[0] == pytest.approx(3 + share * (1 - 3))


def test_kick_source_carries_the_charge_at_the_times():
    times = np.array([1e-9, 2e-9])
    line = noise.kick_source(times, 2e-15, 1e-12)
    numbers = [float(x) for x in re.findall(r"[-+0-9.e]+", line.split("pwl(")[1])]
    t, i = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert np.trapezoid(i, t) == pytest.approx(4e-15, rel=1e-6)
    assert line.startswith("Ikick 0 xring.n1 ")               # into the node
    assert t[np.argmax(i)] == pytest.approx(1e-9 + 1e-12)


# ---------------------------------------------------------------- the ring's phase noise

def test_ring_psd_known_answer():
    f = np.array([1e4, 1e6])
    k = 8
    gamma = np.full(k, 3e12)
    flicker = np.tile((1e-20 / f)[None, None, :], (k, 1, 1))
    white = np.full((k, 2), 4e-22)
    psd = jitter.ring_phase_psd(f, gamma, flicker, white)
    expected = 3 * (3e12 ** 2 * 1e-20 / f + 3e12 ** 2 * 4e-22) / (2 * np.pi * f) ** 2
    assert np.allclose(psd, expected, rtol=1e-12)


def test_a_sensitivity_of_zero_mean_does_not_upconvert_flicker():
    f = np.array([1e4])
    k = 16
    theta = 2 * np.pi * np.arange(k) / k
    gamma = 3e12 * np.sin(theta)
    flicker = np.full((k, 1, 1), 1e-16)
    psd = jitter.ring_phase_psd(f, gamma, flicker, np.zeros((k, 1)))
    assert psd[0] == pytest.approx(0.0, abs=1e-30)
    white = jitter.ring_phase_psd(f, gamma, np.zeros((k, 1, 1)), np.full((k, 1), 1e-22))
    assert white[0] == pytest.approx(3 * 0.5 * 9e24 * 1e-22 / (2 * np.pi * 1e4) ** 2, rel=1e-9)


def test_devices_add_as_independent_processes():
    f = np.array([1e5])
    gamma = np.array([1e12, -1e12])
    # one device noisy while gamma is positive, another while it is negative
    flicker = np.array([[[1e-20], [0.0]], [[0.0], [1e-20]]])
    psd = jitter.ring_phase_psd(f, gamma, flicker, np.zeros((2, 1)))
    expected = 3 * 2 * (0.5 * 1e12 * 1e-10) ** 2 / (2 * np.pi * 1e5) ** 2
    assert psd[0] == pytest.approx(expected, rel=1e-12)


def test_ring_psd_refuses_wrong_shapes():
    with pytest.raises(jitter.NoiseError):
        jitter.ring_phase_psd([1e4], np.ones(4), np.ones((3, 1, 1)), np.ones((4, 1)))
    with pytest.raises(jitter.NoiseError):
        jitter.ring_phase_psd([1e4], np.ones(4), np.ones((4, 1, 1)), -np.ones((4, 1)))


# ---------------------------------------------------------------- the loop's shaping

def type2_loop(icp=100e-6, r1=1.9e3, c1=45e-12, c2=1.875e-12, kv=6e9, n=20):
    """Textbook continuous-time type-II loop: L = Icp/(2 pi) Z(s) 2 pi Kv / (s N)."""
    def gain(f):
        s = 2j * np.pi * np.asarray(f, float)
        z = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))
        return icp * z * kv / (s * n)
    return gain


def test_closed_loop_at_very_low_and_very_high_offsets():
    gain = type2_loop()
    f = np.array([1e2, 1e10])
    at_oscillator, at_input = jitter.closed_loop(gain(f), 20)
    assert at_oscillator[0] < 1e-8                      # the loop tracks out oscillator noise
    assert at_input[0] == pytest.approx(400, rel=1e-4)  # N^2 of input noise passes
    assert at_oscillator[1] == pytest.approx(1, rel=1e-3)
    assert at_input[1] < 1e-4 * 400


def test_closed_loop_refuses_a_broken_loop():
    with pytest.raises(jitter.NoiseError):
        jitter.closed_loop([np.nan], 20)


def test_edge_floor_holds_the_variance_of_two_edges():
    sigma, f_ref = 100e-15, 250e6
    psd = jitter.edge_floor_psd(np.array([1e4, 1e8]), sigma, f_ref)
    timing = psd[0] / (2 * np.pi * f_ref) ** 2
    assert timing * f_ref / 2 == pytest.approx(2 * sigma ** 2, rel=1e-12)


def test_frequency_noise_to_phase():
    assert jitter.frequency_noise_to_phase([1e6], [4e6])[0] == pytest.approx(4e-6)


# ---------------------------------------------------------------- lock point

def make_parts(bands, rows):
    tuning = params.Tuning((25.0,), (0.25, 0.35, 0.45), np.array([rows]), tuple(bands))
    return params.LoopParts("tt", 0.7, 25.0, 0.25, 0.35, 0.45, (0.25, 0.35, 0.45), (1e-4,) * 3, (1e-4,) * 3,
                            1.9e3, 45e-12, 1.875e-12, tuning)


@pytest.mark.parametrize("order", [1, -1])
def test_lock_point_takes_the_band_nearest_vmid(order):
    bands = [9, 10][::order]
    rows = [[4.6e9, 4.9e9, 5.2e9], [4.85e9, 5.15e9, 5.45e9]][::order]
    band, v = jitter.lock_point(make_parts(bands, rows))
    assert band == 9                                   # 5 GHz 0.033 V from vmid, against 0.050 V in band 10
    assert make_parts(bands, rows).tuning.f(band, v, 25.0) == pytest.approx(5e9, rel=1e-6)


def test_lock_point_without_a_holding_band_fails():
    with pytest.raises(jitter.NoiseError):
        jitter.lock_point(make_parts([3], [[3e9, 3.2e9, 3.4e9]]))


# ---------------------------------------------------------------- files and runs

def test_spectra_files_read_and_refuse_garbled(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" frequency a b\n 1e3 1e-9 2e-9\n 1e4 1e-9 2e-9\n")
    assert noise.read_spectra(good, ["a", "b"])["b"][1] == 2e-9
    for text in (" frequency a\n 1e3 1e-9\n 1e4 1e-9\n",            # wrong header
                 " frequency a b\n 1e3 1e-9 x\n 1e4 1e-9 2e-9\n",    # not a number
                 " frequency a b\n 1e3 1e-9\n 1e4 1e-9 2e-9\n",      # short row
                 " frequency a b\n 1e4 1e-9 2e-9\n 1e3 1e-9 2e-9\n", # frequency falls
                 ""):
        bad = tmp_path / "bad.dat"
        bad.write_text(text)
        with pytest.raises(noise.NoiseError):
            noise.read_spectra(bad, ["a", "b"])
    with pytest.raises(noise.NoiseError):
        noise.read_spectra(tmp_path / "missing.dat", ["a", "b"])


def test_operating_point_check():
    inner = np.array([0.4, 0.4, 0.4, 0.02, 0.02, 0.02])
    noise.check_operating_point("x\nOPERATING 0.41 0.39 0.4 0.02 0.03 0.01\n", inner)
    with pytest.raises(noise.NoiseError):
        noise.check_operating_point("OPERATING 0.056 0.39 0.4 0.02 0.03 0.01\n", inner)
    with pytest.raises(noise.NoiseError):
        noise.check_operating_point("no such line\n", inner)
    with pytest.raises(noise.NoiseError):
        noise.check_operating_point("OPERATING 0.4 0.4\n", inner)


def test_subckt_devices():
    text = ".subckt ring a b\n* comment\nNm1 a b 0 0 nmos_lvt\nC1 a 0 1f\nRfb a b 1k\n.ends ring\n"
    assert noise.subckt_devices(text, "ring") == ["nm1", "rfb"]
    with pytest.raises(noise.NoiseError):
        noise.subckt_devices(text, "v2i")


def test_plot_writes_a_png_and_needs_spectra(tmp_path):
    result = noise.Figures(jitter_rms_ps=1.0, **{f"jitter_{source}_ps": 0.1 for source in noise.SOURCES})
    with pytest.raises(noise.NoiseError):
        noise.plot(tmp_path / "x.png", result)
    f = jitter.offset_grid()
    result.spectra = {"offsets": f, "sources": {source: -100 - 20 * np.log10(f / 1e4) for source in noise.SOURCES},
                      "total": -95 - 20 * np.log10(f / 1e4), "ring_free": -90 - 30 * np.log10(f / 1e4),
                      "label": "test; estimate"}
    noise.plot(tmp_path / "x.png", result)
    assert (tmp_path / "x.png").stat().st_size > 1000


def test_filter_deck_gives_r1_thermal_noise(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".temp 25\n.param vdd=0.7 rscale=1 cscale=1 cwire=1.5e-16\n")
    netlist.write_text("* no cells\n")
    corner = spice.Corner("tt", "tt", 0.7, 25.0, {}, header, netlist, tmp_path)
    parts = make_parts([10], [[4.6e9, 5e9, 5.4e9]])
    spice.run(noise.filter_deck(corner, parts))
    f, found = noise.read_noise(tmp_path, [("filter.dat", ["onoise_spectrum", "onoise_r.xf.r1"])])
    s = 2j * np.pi * f
    z1, z2 = parts.r1 + 1 / (s * parts.c1), 1 / (s * parts.c2)
    expected = 4 * BOLTZMANN * 298.15 * parts.r1 * np.abs(z2 / (z1 + z2)) ** 2
    check = (f >= 1e4) & (f <= 1e8)
    assert np.allclose(found["onoise_r.xf.r1"][check] ** 2, expected[check], rtol=0.01)


def test_a_stalled_crossing_counts_once():
    edges = np.array([0.0, 200.0, 291.0, 400.0, 600.0]) * 1e-12
    assert np.allclose(noise.one_edge_a_cycle(edges), np.array([0.0, 200.0, 400.0, 600.0]) * 1e-12)
    with pytest.raises(noise.NoiseError):
        noise.one_edge_a_cycle([0.0, 1e-10])


@pytest.mark.parametrize("error", [-0.005, -0.002, 0.0, 0.002, 0.005])
def test_kicks_stay_spread_over_the_cycle_when_the_ring_runs_off(error):
    period = 200e-12
    times, stop = noise.kick_schedule(period)
    phases = np.sort((times - times[0]) / (period * (1 + error)) % 1.0)
    gaps = np.diff(np.concatenate([phases, phases[:1] + 1]))
    assert np.max(gaps) < 25 / 360
    separations = np.diff(times) / period
    assert np.all(separations > noise.KICK_SPACING - 1) and np.all(separations < noise.KICK_SPACING + 1)
    assert stop > times[-1] + noise.KICK_SPACING * period


# ---------------------------------------------------------------- device groups and the flicker study

def test_every_v2i_device_falls_in_one_group():
    text = (Path(__file__).resolve().parent.parent / "analog" / "v2i.sp").read_text()
    devices = noise.subckt_devices(text, "v2i")
    groups = noise.device_groups(devices)
    assert sorted(device for members in groups.values() for device in members) == sorted(devices)
    assert all(groups.values()), "a group with no device left in the circuit"
    assert groups["mirror diode (Npd, Rpd)"] == ["rpd", "npda", "npdb"]
    assert groups["V-to-I device and Rs (Nv, Rs)"] == ["nva", "nvb", "rs"]


def test_a_device_outside_the_groups_fails():
    with pytest.raises(noise.NoiseError, match="nextra"):
        noise.device_groups(["rpd", "npda", "nextra"])
    with pytest.raises(noise.NoiseError):
        noise.device_groups(["rs"], groups=(("one", r"rs"), ("two", r"r.")))


def test_flicker_header_scales_every_card(tmp_path, monkeypatch):
    card = tmp_path / "7nm_TT.pm"
    card.write_text(".model nmos_lvt bsimcmg_va type = 1\n* noise\n+version = 107\n"
                    ".model pmos_lvt bsimcmg_va type = -1\n+version = 107\n")
    header = f"* tt\n.include {card}\n.temp 25\n.param vdd=0.7\n"
    monkeypatch.chdir(tmp_path)
    text = noise.scaled_flicker_header(header, 30, "out")
    copy = re.search(r'\.include "(.*)"', text)[1]
    assert Path(copy).is_absolute()
    assert str(card) not in text and ".temp 25" in text
    scaled = Path(copy).read_text().splitlines()
    assert scaled[1] == "+noia = 1.875e+41 noib = 9.375e+25 noic = 2.625e+09"
    assert scaled.count(scaled[1]) == 2 and scaled[scaled.index(scaled[1], 2) - 1].startswith(".model pmos_lvt")


def test_flicker_header_refuses_what_it_cannot_scale(tmp_path):
    own = tmp_path / "own.pm"
    own.write_text(".model nmos_lvt bsimcmg_va type = 1\n+noia = 1e40\n")
    with pytest.raises(noise.NoiseError, match="its own"):
        noise.scaled_flicker_header(f".include {own}\n", 10, tmp_path)
    empty = tmp_path / "empty.pm"
    empty.write_text("* no cards\n")
    with pytest.raises(noise.NoiseError, match="no BSIM-CMG"):
        noise.scaled_flicker_header(f".include {empty}\n", 10, tmp_path)
    with pytest.raises(noise.NoiseError, match="no model file"):
        noise.scaled_flicker_header(".temp 25\n", 10, tmp_path)


def test_scaled_flicker_moves_a_finfets_flicker_and_not_its_white_noise(kit_models, tmp_path):
    found = {}
    for factor in (1, 10):
        header = tmp_path / f"header_{factor}.spice"
        header.write_text(noise.scaled_flicker_header(f".include {kit_models}\n.temp 25\n", factor, tmp_path))
        deck = (f"* one diode\n.include {header}\nIb 0 d dc 10u\nNd d d 0 0 nmos_lvt l=20n nfin=4\n"
                "Vs s 0 dc 0 ac 1\nRs s d 1e12\n.control\nset wr_singlescale\nset wr_vecnames\n"
                f"noise v(d) Vs dec 10 10 1e9 1\nsetplot noise1\nwrdata out_{factor}.dat onoise_spectrum\n.endc\n.end\n")
        spice.run(spice.Deck(deck, tmp_path, f"flicker_{factor}", (f"out_{factor}.dat",)))
        found[factor] = noise.read_spectra(tmp_path / f"out_{factor}.dat", ["onoise_spectrum"])
    low, high = 0, -1
    ratio = (found[10]["onoise_spectrum"] / found[1]["onoise_spectrum"]) ** 2
    assert ratio[low] == pytest.approx(10, rel=0.05)
    assert ratio[high] == pytest.approx(1, rel=0.05)


def test_point_corner_reads_a_blocks_point(tmp_path):
    from dewfall import loopparts

    point = tmp_path / "ss_temp_110"
    point.mkdir()
    (point / "header.spice").write_text("* ss temp=110\n.include /kit/7nm_SS.pm\n.temp 110\n.param vdd=0.665\n"
                                         ".param rscale=1.15\n.param cscale=1.15\n.param cwire=1.5e-16\n")
    (point / "cells.spice").write_text("* cells\n")
    parts = make_parts([10], [[4.6e9, 5e9, 5.4e9]])
    loopparts.save_parts(point / "parts.json", parts, {}, 1.15, 1.15)
    corner, read = noise.point_corner(point, tmp_path / "run", header="* scaled\n")
    assert (corner.process, corner.vdd, corner.temp) == ("ss", 0.7, 25.0)
    assert corner.params == {"rscale": 1.15, "cscale": 1.15, "cwire": 1.5e-16}
    assert corner.header.read_text() == "* scaled\n" and corner.netlist == point / "cells.spice"
    assert read.r1 == parts.r1 and corner.folder == tmp_path / "run"


@pytest.mark.parametrize("argv", [[], ["plot", "point"], ["flicker", "point", "out", "extra"], ["other", "a", "b"]])
def test_noise_command_refuses_its_misuse(argv, capsys):
    assert noise.main(argv) == 2
    assert "usage" in capsys.readouterr().err


def test_noise_command_fails_on_a_missing_point(tmp_path):
    assert noise.main(["flicker", str(tmp_path / "none"), str(tmp_path / "out")]) == 1


def test_kit_startup_outside_the_sign_off_command(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    kit = tmp_path / "pdk" / "asap7" / "models" / "osdi"
    kit.mkdir(parents=True)
    (kit / "bsimcmg.osdi").write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    noise.kit_startup(tmp_path / "spice")
    assert f"osdi {kit / 'bsimcmg.osdi'}" in (tmp_path / "spice" / ".spiceinit").read_text()
    assert Path(noise.os.environ["SPICE_USERINIT_DIR"]) == tmp_path / "spice"
    noise.kit_startup(tmp_path / "other")
    assert not (tmp_path / "other").exists()
    monkeypatch.delenv("SPICE_USERINIT_DIR")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "none"))
    with pytest.raises(noise.NoiseError, match="PDK_ROOT"):
        noise.kit_startup(tmp_path / "spice")


def test_kit_startup_refuses_without_pdk_root(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(noise.NoiseError, match="PDK_ROOT is not set"):
        noise.kit_startup(tmp_path / "spice")
    assert not (tmp_path / "spice").exists()


def test_v2i_keeps_the_dc_point_and_kv_of_the_x16_design(kit_models, tmp_path):
    # ring current (A) at vlo, vmid, vhi with vring held at 0.46 V, tt 25 C, as the x16 mirror
    # gave it (f65fcfd); the x4 redesign for noise must keep it, and with it the tuning and Kv
    x16 = {0.25: 1.78702e-3, 0.35: 2.11677e-3, 0.45: 2.49138e-3}
    analog = Path(__file__).resolve().parent.parent / "analog"
    lines = ["* v2i dc point", f".include {kit_models}", ".temp 25", ".param vdd=0.7 rscale=1 cscale=1 cwire=1.5e-16",
             f".include {analog / 'bias.sp'}", f".include {analog / 'v2i.sp'}", "Vdd vdd 0 0.7",
             "Xbias icp iugb iv2i vdd 0 bias", "Ncp icp icp 0 0 nmos_lvt l=20n nfin=4",
             "Nugb iugb iugb 0 0 nmos_lvt l=20n nfin=4", "Xv2i vctrl iv2i 0 vring vdd 0 v2i", "Vctl vctrl 0 0.35",
             "Vring vring 0 0.46", ".options reltol=1e-5", ".control", "set num_threads=1"]
    # at the default reltol an op after alter can stop 66 uV short on the replica's diode,
    # 4e-4 of the ring's current, which is this test's whole tolerance
    for v in x16:
        lines += [f"alter Vctl dc = {v}", "op", f"echo RING {v} $&i(Vring)"]
    log = spice.run(spice.Deck("\n".join(lines + [".endc", ".end"]) + "\n", tmp_path, "dc", ()))
    found = {float(v): float(i) for v, i in re.findall(r"(?m)^RING (\S+) (\S+)", log)}
    assert found.keys() == x16.keys()
    for v, current in x16.items():
        assert found[v] == pytest.approx(current, rel=5e-4)
    slope = (found[0.45] - found[0.25]) / 0.2
    assert slope == pytest.approx((x16[0.45] - x16[0.25]) / 0.2, rel=5e-4)
