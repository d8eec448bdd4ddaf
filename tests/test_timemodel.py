"""Known-answer tests of the cycle-by-cycle time model."""

import math

import numpy as np
import pytest

from dewfall.model.params import LoopParts, Tuning
from dewfall.model.signals import HSEL, NSEL, Controls
from dewfall.model.timemodel import Plant

T_REF = 4e-9
KV_PER_F = 1.25
VOLTS = (0.2, 0.3, 0.4, 0.5)


def typical_parts(**changes):
    """Round numbers near the loop at tt: bands spaced evenly in log f from 2.43 to 7.98 GHz at
    vmid, Kv/f = 1.25 /V, -0.04 %/C, 100 uA pump, the first-cut filter."""
    base = 2.43e9 * (7.98 / 2.43) ** (np.arange(16) / 15)
    temps = (-20.0, 25.0, 110.0)
    freq = np.empty((len(temps), 16, len(VOLTS)))
    for i, temp in enumerate(temps):
        drift = 1 - 0.0004 * (temp - 25)
        for band in range(16):
            freq[i, band] = base[band] * drift * (1 + KV_PER_F * (np.array(VOLTS) - 0.35))
    fields = dict(corner="tt", vdd=0.7, temp=25.0, vlo=0.25, vmid=0.35, vhi=0.45,
                  icp_volts=(0.0, 0.7), icp_up=(100e-6, 100e-6), icp_dn=(100e-6, 100e-6),
                  r1=1.9e3, c1=45e-12, c2=45e-12 / 24,
                  tuning=Tuning(temps=temps, volts=VOLTS, freq=freq))
    fields.update(changes)
    return LoopParts(**fields)


def lock_voltage(parts, band, n=20, temp=25.0):
    f = parts.tuning.f(band, parts.vmid, temp)
    return parts.vmid + (n * parts.f_ref / f - 1) / KV_PER_F


def running(band, n=20, cp_en=True):
    return Controls(band=band, cp_en=cp_en, hold=False, div_rst=False, pfd_rst=False, nsel=NSEL[n])


def loop_terms(parts, band, v, n=20, icp=100e-6):
    """omega_n and zeta of the continuous second-order loop, phase error in seconds."""
    kv = parts.tuning.kv(band, v, parts.temp)
    omega_n = math.sqrt(kv * icp / (n * parts.c1))
    return omega_n, kv * icp * parts.r1 / n / (2 * omega_n)


# ---------------------------------------------------------------- the loop's responses

def test_phase_step_decays_as_the_second_order_loop():
    # f_c about 1.3 MHz, two hundredths of f_ref, and C2 small: the closed form holds
    parts = typical_parts(icp_up=(10e-6, 10e-6), icp_dn=(10e-6, 10e-6), c2=45e-12 / 200)
    band = 8
    v = lock_voltage(parts, band)
    plant = Plant(parts, 20, vctrl=v)
    plant.start_phase(200e-12, band)
    errors = np.array([plant.period(running(band)).phase_error for _ in range(800)])

    omega_n, zeta = loop_terms(parts, band, v, icp=10e-6)
    omega_d = omega_n * math.sqrt(1 - zeta ** 2)
    t = np.arange(800) * T_REF
    start = errors[0]
    expected = np.exp(-zeta * omega_n * t) * (start * np.cos(omega_d * t)
                                              - zeta * omega_n * start / omega_d * np.sin(omega_d * t))
    assert 190e-12 < start < 201e-12
    assert np.max(np.abs(errors - expected)) < 0.03 * start
    assert errors[:200].min() < -0.3 * start          # the undershoot of zeta = 0.34


def test_band_step_peak_phase_error():
    parts = typical_parts()
    plant = Plant(parts, 20, vctrl=lock_voltage(parts, 8))
    plant.start_phase(0.0, 8)
    for _ in range(300):
        plant.period(running(8))
    step = parts.tuning.f(9, plant.vctrl, 25) / parts.tuning.f(8, plant.vctrl, 25) - 1
    errors = np.array([plant.period(running(9)).phase_error for _ in range(300)])

    omega_n, zeta = loop_terms(parts, 9, plant.vctrl)
    assert 1.0 < zeta < 1.2
    # 0.34*s*f_ref/f_n radians of the reference, in seconds; the faster band's edges come early
    expected = 0.345 * step * parts.f_ref / (omega_n / (2 * math.pi)) / (2 * math.pi * parts.f_ref)
    assert errors.max() < 5e-12
    assert 0.9 * expected < -errors.min() < 1.2 * expected
    assert abs(errors[-10:]).max() < 1e-12


def test_lock_frequency_and_settled_error():
    parts = typical_parts(leakage=20e-9)
    plant = Plant(parts, 24, vctrl=lock_voltage(parts, 11, n=24))
    plant.start_phase(-150e-12, 11)
    for _ in range(600):
        period = plant.period(running(11, n=24))
    assert period.f_osc == pytest.approx(6e9, rel=1e-5)
    # leakage drains 20 nA for a period: the pump answers with 20 nA * T / Icp of error
    assert period.phase_error == pytest.approx(20e-9 * T_REF / 100e-6, rel=0.05)
    assert len(period.div_edges) == 1 and period.slips == 0


def test_filter_segment_matches_the_matrix_exponential():
    import scipy.linalg
    parts = typical_parts(c_extra=0.3e-12, r_branch=200e3, c_branch=0.2e-12)
    plant = Plant(parts, 20)
    start = [0.41, 0.37, 0.30]
    plant.set_voltages(*start)
    current, s = 83e-6, 2.7e-9
    state, v_end, v_int = plant._advance(s, current)

    c_node, c1, cb = parts.c2 + parts.c_extra, parts.c1, parts.c_branch
    g1, gb = 1 / parts.r1, 1 / parts.r_branch
    a = np.array([[-(g1 + gb) / c_node, g1 / c_node, gb / c_node],
                  [g1 / c1, -g1 / c1, 0.0],
                  [gb / cb, 0.0, -gb / cb]])
    b = np.array([1 / c_node, 0.0, 0.0])
    # the augmented exponential gives the state and its integral under a constant input
    big = np.zeros((5, 5))
    big[:3, :3], big[:3, 3], big[4, :3] = a, b * current, [1.0, 0.0, 0.0]
    big[3, 3] = 0.0
    x0 = np.array(start + [1.0, 0.0])
    out = scipy.linalg.expm(big * s) @ x0
    assert plant.filter.states(state) == pytest.approx(out[:3], abs=1e-9)
    assert v_end == pytest.approx(out[0], abs=1e-9)
    assert v_int == pytest.approx(out[4], rel=1e-7)


def test_charge_spreads_over_every_capacitor():
    parts = typical_parts(c_extra=0.3e-12, r_branch=200e3, c_branch=0.2e-12)
    plant = Plant(parts, 20, vctrl=lock_voltage(parts, 8))
    plant.start_phase(100e-12, 8)
    plant.period(running(8))
    charge = plant.charge
    for _ in range(200):
        plant.period(running(8, cp_en=False))
    total = parts.c2 + parts.c_extra + parts.c1 + parts.c_branch
    rise = np.array(plant.voltages()) - lock_voltage(parts, 8)
    assert charge == pytest.approx(100e-6 * 100e-12, rel=0.02)
    assert rise == pytest.approx(np.full(3, charge / total), rel=1e-4)


# ---------------------------------------------------------------- PFD, pump and sampler

def one_period(error, up=100e-6, dn=100e-6, reset=27e-12, **kwargs):
    parts = typical_parts(icp_up=(up, up), icp_dn=(dn, dn), pfd_reset=reset)
    plant = Plant(parts, 20, vctrl=lock_voltage(parts, 8))
    plant.start_phase(error, 8)
    before = plant.voltages()
    period = plant.period(running(8, **kwargs))
    caps = [parts.c2, parts.c1]
    stored = sum(c * (b - a) for c, a, b in zip(caps, before, plant.voltages()))
    return plant, period, stored


@pytest.mark.parametrize("error", [60e-12, -60e-12])
def test_charge_per_cycle_is_the_pump_current_times_the_error(error):
    plant, period, stored = one_period(error, up=100e-6, dn=70e-6)
    assert period.phase_error == pytest.approx(error, abs=0.5e-12)
    # both currents flow for the reset pulse; UP alone for a late divided edge
    on = 100e-6 if error > 0 else -70e-6
    expected = on * abs(period.phase_error) + (100e-6 - 70e-6) * 27e-12
    if error < 0:
        # the DN pulse of this period began before it; the next one starts |error| before its end
        expected = -70e-6 * abs(period.phase_error) + (100e-6 - 70e-6) * 27e-12
    assert plant.charge == pytest.approx(expected, rel=1e-6)
    assert stored == pytest.approx(expected, rel=1e-6)


def test_pump_off_moves_no_charge():
    plant, period, stored = one_period(80e-12, cp_en=False)
    assert plant.charge == 0.0 and abs(stored) < 1e-24
    assert period.phase_error == pytest.approx(80e-12, abs=0.1e-12)


@pytest.mark.parametrize("error, high", [(50e-12, True), (-50e-12, True), (15e-12, False),
                                         (-15e-12, False)])
def test_sampler_reads_the_phase_error_against_its_threshold(error, high):
    _, period, _ = one_period(error)
    assert period.lock_sample is high


@pytest.mark.parametrize("band, sign", [(15, -1), (0, 1)])
def test_slips_counted_under_a_large_frequency_error(band, sign):
    parts = typical_parts()
    plant = Plant(parts, 20, vctrl=parts.vmid)
    plant.start_phase(0.0, band)
    periods = [plant.period(running(band, cp_en=False)) for _ in range(100)]
    ratio = parts.tuning.f(band, parts.vmid, 25) / 5e9
    slips = sum(p.slips for p in periods)
    # every extra divided edge (fast) or extra ref edge (slow) finds the PFD in its state
    assert slips == pytest.approx(100 * abs(ratio - 1), abs=2.5)
    assert all(p.lock_sample for p in periods[5:])
    late = [p.phase_error for p in periods[5:] if not math.isnan(p.phase_error)]
    assert all(sign * e > 0 for e in late)


def test_pfd_reset_holds_it_clear():
    parts = typical_parts()
    plant = Plant(parts, 20, vctrl=lock_voltage(parts, 8))
    plant.start_phase(500e-12, 8)
    controls = Controls(band=8, cp_en=True, hold=False, div_rst=False, pfd_rst=True)
    period = plant.period(controls)
    assert plant.charge == 0.0 and math.isnan(period.phase_error)


# ---------------------------------------------------------------- dividers and reference

def test_divider_release_gives_edges_n_ring_cycles_later():
    latency = 40e-12
    parts = typical_parts(div_latency=latency)
    plant = Plant(parts, 16, vctrl=parts.vmid)
    f = parts.tuning.f(5, parts.vmid, 25)
    held = Controls(band=5, cp_en=False, hold=False, div_rst=True, pfd_rst=True, nsel=NSEL[16])
    assert plant.period(held).div_edges == ()
    released = Controls(band=5, cp_en=False, hold=False, div_rst=False, pfd_rst=True, nsel=NSEL[16])
    edges = []
    t_release = plant.t
    for _ in range(12):
        edges += plant.period(released).div_edges
    expected = t_release + latency + 16 * np.arange(1, len(edges) + 1) / f
    assert len(edges) == int((12 * T_REF - latency) * f / 16)
    assert np.max(np.abs(np.array(edges) - expected)) < 1e-15


@pytest.mark.parametrize("level", ["low", "high"])
def test_reference_stuck_gives_no_edges(level):
    parts = typical_parts()
    plant = Plant(parts, 20, vctrl=lock_voltage(parts, 8), ref_stuck=(level, 10 * T_REF + 1e-12))
    plant.start_phase(0.0, 8)
    periods = [plant.period(running(8)) for _ in range(20)]
    assert all(p.ref_edge for p in periods[:11])
    assert not any(p.ref_edge for p in periods[11:])
    assert np.allclose(np.diff([p.t_start for p in periods]), T_REF, rtol=0, atol=1e-18)
    assert all(math.isnan(p.phase_error) for p in periods[11:])
    # the divided edges go on and the PFD sits in DN: vctrl falls
    assert sum(len(p.div_edges) for p in periods[11:]) >= 5
    assert periods[-1].vctrl < periods[10].vctrl - 0.1


def test_reference_frequency_and_jitter():
    parts = typical_parts()
    plant = Plant(parts, 20, f_ref=200e6, jitter=5e-12, seed=3)
    starts = np.array([plant.period(Controls()).t_start for _ in range(2001)])
    deviation = starts - 5e-9 * np.arange(2001)
    assert 4e-12 < np.std(deviation[1:]) < 6e-12
    again = Plant(parts, 20, f_ref=200e6, jitter=5e-12, seed=3)
    assert [again.period(Controls()).t_start for _ in range(20)] == list(starts[:20])


# ---------------------------------------------------------------- hold, comparators, ring

def test_hold_settles_to_the_tap_first_order():
    parts = typical_parts()
    plant = Plant(parts, 20, vctrl=0.0, hold_settle=18e-9)
    tau = 18e-9 / math.log(100)
    tap = Controls(hold=True, hsel=HSEL["vhi"])
    values = [plant.period(tap).vctrl for _ in range(10)]
    t = T_REF * np.arange(1, 11)
    assert np.allclose(values, parts.vhi * (1 - np.exp(-t / tau)), rtol=0, atol=1e-9)
    # C1 lags behind through R1
    v_c1 = plant.voltages()[1]
    assert 0.2 * parts.vhi < v_c1 < 0.5 * parts.vhi


def test_comparators_on_the_falling_edge_with_offsets():
    parts = typical_parts(comparator_offset=5e-3)
    plant = Plant(parts, 20, vctrl=0.453, offset_below=-0.5)
    period = plant.period(Controls(hold=True, hsel=HSEL["vhi"]))
    assert not period.above           # 3 mV above vhi, under the 5 mV offset
    assert period.below                # an offset that reads out of window all the time
    plant = Plant(parts, 20, vctrl=0.46)
    assert plant.period(Controls(hold=False)).above
    plant = Plant(parts, 20, vctrl=0.244)
    assert plant.period(Controls(hold=False)).below


def test_oscillator_follows_the_tuning_table():
    parts = typical_parts()
    plant = Plant(parts, 20)
    for band, v, temp in [(0, 0.25, -20), (7, 0.33, 40.5), (15, 0.47, 110), (3, 0.6, 130),
                          (12, 0.1, -30)]:
        plant.osc.select(band, temp)
        assert plant.osc.f(v) == pytest.approx(parts.tuning.f(band, v, temp), rel=1e-9)


def test_band_changes_at_the_period_start():
    parts = typical_parts()
    plant = Plant(parts, 20, vctrl=parts.vmid)
    plant.period(running(4, cp_en=False))
    period = plant.period(running(12, cp_en=False))
    assert period.f_osc == pytest.approx(parts.tuning.f(12, parts.vmid, 25), rel=1e-9)


def test_temperature_as_a_function_of_time():
    parts = typical_parts()
    plant = Plant(parts, 20, vctrl=parts.vmid, temp=lambda t: -20 + 1e9 * t)
    periods = [plant.period(running(8, cp_en=False)) for _ in range(3)]
    assert [p.temp for p in periods] == pytest.approx([-18, -14, -10])
    assert periods[2].f_osc == pytest.approx(parts.tuning.f(8, parts.vmid, -10), rel=1e-9)


# ---------------------------------------------------------------- inputs it must refuse

def test_refuses_what_it_cannot_model():
    parts = typical_parts()
    with pytest.raises(ValueError):
        Plant(parts, 21)
    with pytest.raises(ValueError):
        Plant(parts, 20, ref_stuck=("x", 0.0))
    with pytest.raises(ValueError):
        Plant(typical_parts(r1=0.0), 20)
    with pytest.raises(ValueError):
        Plant(parts, 20).period(Controls(nsel=3))
    with pytest.raises(ValueError):
        Plant(parts, 20).period(Controls(hsel=3))
    few = Tuning(temps=(25.0,), volts=(0.2, 0.5), freq=np.full((1, 1, 2), 5e9), bands=(8,))
    plant = Plant(typical_parts(tuning=few), 20)
    with pytest.raises(ValueError):
        plant.period(running(9))
