import dataclasses
import math

import numpy as np
import pytest

from dewfall.model import loopmodel
from dewfall.model.params import LoopParts, Tuning

N = 20
R1, C1, KV = 1.9e3, 45e-12, 6e9


def straight_tuning(kv=KV, bands=(0,), step=0.3e9, temps=(25.0,), centre=5e9):
    """f = centre + band * step + kv (v - 0.35): Kv is kv everywhere."""
    volts = (0.2, 0.35, 0.5)
    freq = [[[centre + band * step + kv * (v - 0.35) for v in volts] for band in bands] for _ in temps]
    return Tuning(temps=temps, volts=volts, freq=np.array(freq), bands=bands)


def make_parts(r1=R1, c1=C1, c2=C1 / 24, up=100e-6, dn=100e-6, f_ref=250e6, tuning=None, **extra):
    return LoopParts("test", 0.7, 25.0, 0.25, 0.35, 0.45, (0.2, 0.5), (up, up), (dn, dn), r1, c1, c2,
                     tuning or straight_tuning(), f_ref=f_ref, **extra)


def textbook(c1, c2, r1=R1, kv=KV, n=N, shrink=1.0):
    """Icp that puts the continuous type-II crossover at omega_c = 1 / (shrink sqrt(tz tp)), and
    that crossover's (f_c, phase margin) in closed form."""
    tz, tp = r1 * c1, r1 * c1 * c2 / (c1 + c2)
    wc = 1 / math.sqrt(tz * tp) / shrink
    magnitude = kv / n / (wc ** 2 * (c1 + c2)) * math.hypot(1, wc * tz) / math.hypot(1, wc * tp)
    pm = math.degrees(math.atan(wc * tz) - math.atan(wc * tp))
    return 1 / magnitude, wc / (2 * math.pi), pm


def test_continuous_limit_matches_closed_form():
    icp, f_c, pm = textbook(C1, C1 / 24)
    assert pm == pytest.approx(math.degrees(math.atan(24 / (2 * 5))), abs=1e-9)   # b = 25
    # f_c / f_ref under 0.001; the table's centre is the lock frequency, so Kv in lock is KV
    parts = make_parts(up=icp, dn=icp, f_ref=25e9, tuning=straight_tuning(centre=N * 25e9))
    got_fc, got_pm = loopmodel.bandwidth_margin(parts, 0, 0.35, N)
    assert got_fc == pytest.approx(f_c, rel=0.01)
    assert got_pm == pytest.approx(pm, rel=0.01)


def test_sampling_lag_is_about_pi_fc_over_fref():
    # C2's pole far above f_ref, so the pump's R1 step reaches the phase at once
    c2 = C1 / 1000
    icp, _, pm = textbook(C1, c2, shrink=5)
    f_c, sampled_pm = loopmodel.bandwidth_margin(make_parts(c2=c2, up=icp, dn=icp), 0, 0.35, N)
    lag = math.degrees(math.pi * f_c / 250e6)
    assert 0.03 < f_c / 250e6 < 0.1
    assert pm - sampled_pm == pytest.approx(lag, rel=0.15)


def test_sampled_loop_is_the_alias_sum_of_the_continuous_one():
    # with C2 on vctrl h(0) = 0, so L(exp(jwT)) = sum_k H(j(w + k ws)) (Poisson); branches in
    parts = make_parts(c_extra=0.5e-12, r_branch=100e3, c_branch=0.2e-12)
    icp = 100e-6
    f = np.array([1e6, 8e6, 40e6, 110e6])
    got = loopmodel.loop_gain(parts, 0, 0.35, N, f)
    k = np.arange(-100000, 100001)
    for f_one, value in zip(f, got):
        s = 2j * np.pi * (f_one + k * 250e6)
        admittance = s * (parts.c2 + parts.c_extra) + 1 / (R1 + 1 / (s * C1)) + 1 / (100e3 + 1 / (s * 0.2e-12))
        alias_sum = np.sum(icp * KV / (admittance * N * s))
        assert value == pytest.approx(alias_sum, rel=1e-5)


def test_swapped_c1_c2_loses_the_margin():
    icp, _, _ = textbook(C1, C1 / 24)
    right = loopmodel.bandwidth_margin(make_parts(up=icp, dn=icp), 0, 0.35, N)[1]
    swapped = loopmodel.bandwidth_margin(make_parts(c1=C1 / 24, c2=C1, up=icp, dn=icp), 0, 0.35, N)[1]
    assert right > 60
    assert swapped < 30


def test_bandwidth_follows_pump_current_and_kv():
    base = loopmodel.bandwidth_margin(make_parts(), 0, 0.35, N)[0]
    doubled = loopmodel.bandwidth_margin(make_parts(up=200e-6, dn=200e-6), 0, 0.35, N)[0]
    half_kv = loopmodel.bandwidth_margin(make_parts(tuning=straight_tuning(kv=KV / 2)), 0, 0.35, N)[0]
    assert 1.7 < doubled / base < 2.1
    assert 0.45 < half_kv / base < 0.6
    # in lock Kv/N = (Kv/f) f_ref: the same for every N at one point of the curve
    assert loopmodel.bandwidth_margin(make_parts(), 0, 0.35, 2 * N)[0] == pytest.approx(base, rel=1e-6)


def test_kv_is_taken_at_the_lock_frequency():
    parts = make_parts()
    # 5.6 GHz at 0.45 V in the table; in lock at N = 20 the ring runs at 5 GHz
    assert loopmodel.lock_kv(parts, 0, 0.45, N) == pytest.approx(KV / 5.6e9 * 5e9, rel=1e-6)
    assert loopmodel.lock_kv(parts, 0, 0.45, 24) == pytest.approx(KV / 5.6e9 * 6e9, rel=1e-6)


def test_up_and_dn_currents_are_told_apart():
    parts = make_parts(up=120e-6, dn=80e-6)
    up = loopmodel.bandwidth_margin(parts, 0, 0.35, N, pump="up")[0]
    dn = loopmodel.bandwidth_margin(parts, 0, 0.35, N, pump="dn")[0]
    mean = loopmodel.bandwidth_margin(parts, 0, 0.35, N)[0]
    assert up > mean > dn
    # the default boost of a fifth more pump gives a little under a fifth more bandwidth
    boosted = loopmodel.bandwidth_margin(parts, 0, 0.35, N, boost=True, pump="dn")[0]
    assert 1.1 < boosted / dn < 1.2


def test_bandwidth_above_a_tenth_of_fref_is_refused():
    with pytest.raises(loopmodel.ModelError, match="tenth"):
        loopmodel.bandwidth_margin(make_parts(up=1e-3, dn=1e-3), 0, 0.35, N)
    with pytest.raises(loopmodel.ModelError):
        loopmodel.bandwidth_margin(make_parts(up=3e-3, dn=3e-3), 0, 0.35, N)


@pytest.mark.parametrize("change", [
    {"r1": -1.9e3}, {"c1": 0.0}, {"c2": float("nan")}, {"icp_up": (100e-6, 0.0)},
    {"icp_volts": (0.5, 0.2)}, {"icp_dn": (100e-6,)}, {"r_branch": 200e3},
    {"c_extra": -1e-12}, {"vhi": 0.3},
])
def test_garbled_parts_are_refused(change):
    parts = dataclasses.replace(make_parts(), **change)
    with pytest.raises(loopmodel.ModelError):
        loopmodel.bandwidth_margin(parts, 0, 0.35, N)


def test_falling_tuning_is_refused():
    with pytest.raises(loopmodel.ModelError, match="Kv"):
        loopmodel.bandwidth_margin(make_parts(tuning=straight_tuning(kv=-KV)), 0, 0.35, N)


def test_loop_gain_outside_nyquist_is_refused():
    with pytest.raises(loopmodel.ModelError):
        loopmodel.loop_gain(make_parts(), 0, 0.35, N, [1e6, 130e6])


def test_holding_bands():
    # band b spans 4.4 + 0.5 b .. 5.6 + 0.5 b GHz over vlo .. vhi (Kv 6 GHz/V over 0.2 V)
    tuning = straight_tuning(bands=tuple(range(16)), step=0.5e9)
    parts = make_parts(tuning=tuning)
    assert loopmodel.holding_bands(parts, 20, 25.0) == [0, 1]
    assert loopmodel.holding_bands(parts, 24, 25.0) == [1, 2, 3]
    assert loopmodel.holding_bands(parts, 16, 25.0) == []
    offset = dataclasses.replace(parts, comparator_offset=0.07)   # 0.42 GHz more each side
    assert loopmodel.holding_bands(offset, 16, 25.0) == [0]


def test_sweep_rescales_to_nominal_and_finds_the_extremes():
    tuning = straight_tuning(bands=tuple(range(16)), step=0.5e9)
    nominal = make_parts(up=110e-6, dn=90e-6, tuning=tuning)
    corner = nominal.with_passives(1.15, 0.85)                   # as built at an rscale 1.15 corner
    points = loopmodel.sweep(corner, rscale=1.15, cscale=0.85, ns=(20, 24))
    assert {point.n for point in points} == {20, 24}
    assert {point.band for point in points if point.n == 20} == {0, 1}
    assert len(points) == (2 + 3) * 9 * 3 * 2
    worst = loopmodel.extremes(points)
    low = worst["bw_min"]
    assert (low.pump, low.r_factor, low.n) == ("dn", 0.85, 24)
    again = loopmodel.bandwidth_margin(nominal.with_passives(low.r_factor, low.c_factor), low.band,
                                       low.vctrl, low.n, pump="dn")[0]
    assert low.f_c == pytest.approx(again, rel=1e-9)
    assert worst["bw_max"].pump == "up" and worst["bw_max"].r_factor == 1.15


def test_sweep_without_a_holding_band_fails():
    with pytest.raises(loopmodel.ModelError, match="no band holds"):
        loopmodel.sweep(make_parts(), 1.0, 1.0, ns=(16,))


def test_extremes_in_either_order():
    def point(f_c, pm):
        return loopmodel.Point(20, 0, "vmid", 0.35, 1.0, 1.0, "up", f_c, pm)
    points = [point(6e6, 70.0), point(9e6, 52.0), point(12e6, 61.0)]
    for order in (points, points[::-1]):
        worst = loopmodel.extremes(order)
        assert (worst["bw_min"].f_c, worst["bw_max"].f_c, worst["pm_min"].pm) == (6e6, 12e6, 52.0)


def test_extremes_of_nothing_fail():
    with pytest.raises(loopmodel.ModelError):
        loopmodel.extremes([])


def test_ref_spur_known_answer():
    # 1 mV at f_ref, 6 GHz/V: beta = 0.024, sidebands at 20 log10(0.012) = -38.4 dBc
    assert loopmodel.ref_spur_dbc(1e-3, 6e9, 250e6) == pytest.approx(-38.42, abs=0.01)
    assert loopmodel.ref_spur_dbc(2e-3, 6e9, 250e6) == pytest.approx(-38.42 + 6.02, abs=0.01)
    with pytest.raises(loopmodel.ModelError):
        loopmodel.ref_spur_dbc(0.0, 6e9, 250e6)


def test_sweep_takes_the_pump_measured_at_each_resistor_factor():
    tuning = straight_tuning(bands=tuple(range(16)), step=0.5e9)
    parts = make_parts(tuning=tuning)
    volts = (0.2, 0.5)
    # a resistor-referenced pump: Icp goes as 1 / R, so Icp R1 stays put
    pumps = {factor: (volts, (100e-6 / factor,) * 2, (100e-6 / factor,) * 2) for factor in loopmodel.PASSIVE_FACTORS}
    points = loopmodel.sweep(parts, 1.0, 1.0, ns=(20,), pumps=pumps)
    fixed = loopmodel.sweep(parts, 1.0, 1.0, ns=(20,))
    spread = [point.f_c for point in points if point.c_factor == 1.0 and point.band == 0 and point.position == "vmid"]
    assert max(spread) / min(spread) < 1.05           # only the zero moves
    assert loopmodel.extremes(fixed)["bw_min"].f_c < 0.9 * loopmodel.extremes(points)["bw_min"].f_c
    with pytest.raises(loopmodel.ModelError, match="R factors"):
        loopmodel.sweep(parts, 1.0, 1.0, ns=(20,), pumps={1.0: pumps[1.0]})


def l1_parts(**branches):
    """Design review L1 (typed in): ss, 110 C, band 15 at vhi, Kv/f 0.79 /V, DN 76.6 uA,
    R1 2.185 kOhm, C1 51.75 pF, C1/C2 = 24; Kv taken at the target N f_ref."""
    volts = (0.2375, 0.3325, 0.4275)
    def tuning(n):
        f = n * 250e6
        return Tuning(temps=(110.0,), volts=volts, freq=np.array([[[f + 0.79 * f * (v - volts[2]) for v in volts]]]),
                      bands=(15,))
    return {n: LoopParts("ss", 0.665, 110.0, *volts, (volts[2],), (76.6e-6,), (76.6e-6,), 2185.0, 51.75e-12,
                         51.75e-12 / 24, tuning(n), **branches) for n in (16, 20, 24)}


def test_review_l1_case():
    for n, parts in l1_parts().items():
        assert loopmodel.bandwidth_margin(parts, 15, 0.4275, n, pump="dn")[0] == pytest.approx(5.2e6, rel=0.03)
    # the comparators' first input filters, 20 kOhm and 1 pF each, both on vctrl
    for n, parts in l1_parts(r_branch=10e3, c_branch=2e-12).items():
        assert loopmodel.bandwidth_margin(parts, 15, 0.4275, n, pump="dn")[0] == pytest.approx(4.75e6, rel=0.03)


def resistor_pumps(current):
    """A resistor-referenced pump of `current` at nominal R, measured at each R factor."""
    volts = (0.2, 0.5)
    return {factor: (volts, (current / factor,) * 2, (current / factor,) * 2) for factor in loopmodel.PASSIVE_FACTORS}


def test_rows_take_every_case_with_boost_off_and_on():
    parts = make_parts(tuning=straight_tuning(bands=tuple(range(16)), step=0.5e9))
    points = loopmodel.rows_sweep(parts, 1.0, 1.0, resistor_pumps(100e-6), resistor_pumps(120e-6), ns=(20,))
    off = [point for point in points if not point.boost]
    on = [point for point in points if point.boost]
    assert len(off) == len(on) == len(loopmodel.sweep(parts, 1.0, 1.0, ns=(20,), pumps=resistor_pumps(100e-6)))
    # the same cases in the same order, boost on taking 1.2 of the pump: a little under 1.2 of the bandwidth
    for plain, boosted in zip(off, on):
        assert (plain.n, plain.band, plain.position, plain.r_factor, plain.c_factor, plain.pump) == \
               (boosted.n, boosted.band, boosted.position, boosted.r_factor, boosted.c_factor, boosted.pump)
        assert 1.1 < boosted.f_c / plain.f_c < 1.2
    worst = loopmodel.extremes(points)
    assert worst["bw_max"].boost and not worst["bw_min"].boost
    top = worst["bw_max"]
    again = make_parts(up=120e-6 / top.r_factor, dn=120e-6 / top.r_factor, tuning=parts.tuning)
    assert top.f_c == pytest.approx(loopmodel.bandwidth_margin(again.with_passives(top.r_factor, top.c_factor), top.band,
                                                               top.vctrl, top.n, pump=top.pump)[0], rel=1e-9)
    assert "with boost" in str(top) and "with boost" not in str(worst["bw_min"])


def test_a_doubling_boost_breaks_the_bandwidth_row_where_a_fifth_holds():
    # about 9 to 10 MHz with boost off, as at ff -20 C; x2 takes the top case past 12.5 MHz, x1.2 does not
    parts = make_parts(tuning=straight_tuning(bands=tuple(range(16)), step=0.5e9))
    plain = loopmodel.extremes(loopmodel.sweep(parts, 1.0, 1.0, ns=(20,), pumps=resistor_pumps(100e-6)))["bw_max"]
    assert 9e6 < plain.f_c < 10.5e6
    capped = loopmodel.rows_sweep(parts, 1.0, 1.0, resistor_pumps(100e-6), resistor_pumps(120e-6), ns=(20,))
    doubled = loopmodel.rows_sweep(parts, 1.0, 1.0, resistor_pumps(100e-6), resistor_pumps(200e-6), ns=(20,))
    assert loopmodel.extremes(capped)["bw_max"].f_c < 12.5e6 < loopmodel.extremes(doubled)["bw_max"].f_c


def test_sweep_with_boost_and_no_measured_pumps_scales_by_the_ratio():
    parts = make_parts(tuning=straight_tuning(bands=tuple(range(16)), step=0.5e9), boost_ratio=1.2)
    points = loopmodel.sweep(parts, 1.0, 1.0, ns=(20,), boost=True)
    assert all(point.boost for point in points)
    case = points[0]
    scaled = parts.with_passives(case.r_factor, case.c_factor)
    assert case.f_c == pytest.approx(loopmodel.bandwidth_margin(scaled, case.band, case.vctrl, 20, boost=True,
                                                                pump=case.pump)[0], rel=1e-9)
    assert case.f_c > 1.1 * loopmodel.bandwidth_margin(scaled, case.band, case.vctrl, 20, pump=case.pump)[0]
