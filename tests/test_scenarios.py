"""Known-answer tests of the time model's scenarios, with a small stand-in for the logic."""

import math

import numpy as np
import pytest

from dewfall.model import scenarios
from dewfall.model.params import Tuning
from dewfall.model.signals import HSEL, NSEL, Controls
from dewfall.model.timemodel import Plant
from test_timemodel import T_REF, lock_voltage, typical_parts


class StandIn:
    """Just enough of the logic's sequence to close the loop: precharge at vmid, the counting
    search, the verify count at vhi, the hand-over, tracking by the comparators and lock from the
    sampler. Not the logic's reference: that is dewfall.model.ctrl."""

    def __init__(self, n=20, mode="search", preset_band=8, precharge=50, track=True):
        self.n = n
        self.nsel = NSEL[n]
        self.precharge = precharge
        self.track = track
        self.band = preset_band
        self.period = None
        self.fixed_periods = 0
        self.steps = self.sequence()

    def clock(self, period):
        self.period = period
        return next(self.steps)

    def held(self, band, tap="vmid", div_rst=True):
        return Controls(band=band, hold=True, hsel=HSEL[tap], cp_en=False, div_rst=div_rst,
                        pfd_rst=True, nsel=self.nsel)

    def count(self, band, tap):
        """Divided edges over the eight periods after a release: 8 or more is fast."""
        edges = 0
        for _ in range(8):
            yield self.held(band, tap, div_rst=False)
            edges += len(self.period.div_edges)
        self.fast = edges >= 8

    def sequence(self):
        for _ in range(self.precharge):
            yield self.held(0)
        code = 0
        for bit in (8, 4, 2, 1):
            code |= bit
            yield self.held(code)
            yield from self.count(code, "vmid")
            if self.fast:
                code &= ~bit
        for _ in range(10):
            yield self.held(code, "vhi")
        yield from self.count(code, "vhi")
        band = code if self.fast or code == 15 else code + 1
        self.fixed_periods = self.precharge + 4 * 9 + 18 + 16

        lock = False
        good = above = below = high = 0
        blank_until = hold_until = -math.inf
        while True:
            yield Controls(band=band, cp_en=True, hold=False, div_rst=False, pfd_rst=False,
                           nsel=self.nsel, lock=lock)
            p = self.period
            self.band = band
            above = above + 1 if p.above else 0
            below = below + 1 if p.below else 0
            if self.track and p.t_start >= blank_until:
                step = (above >= 4 and band < 15) - (below >= 4 and band > 0)
                if step:
                    band += step
                    blank_until = p.t_start + 1e-6
                    hold_until = p.t_start + 300e-9
                    above = below = 0
            in_window = not (p.above and band < 15) and not (p.below and band > 0)
            good = good + 1 if not p.lock_sample and in_window else 0
            if not lock and good >= 16:
                lock = True
            if lock and p.t_start >= hold_until:
                high = high + 1 if p.lock_sample else 0
                if high >= 64:
                    lock = False


def drifting_parts(per_degree):
    """typical_parts with the ring's drift set to per_degree (fraction per C)."""
    parts = typical_parts()
    tuning = parts.tuning
    freq = np.array(tuning.freq)
    for i, temp in enumerate(tuning.temps):
        freq[i] *= (1 + per_degree * (temp - 25)) / (1 - 0.0004 * (temp - 25))
    return typical_parts(tuning=Tuning(temps=tuning.temps, volts=tuning.volts, freq=freq))


# ---------------------------------------------------------------- phase response

@pytest.mark.parametrize("start", [120e-12, -120e-12])
def test_phase_response_starts_at_the_given_error(start):
    parts = typical_parts()
    v = lock_voltage(parts, 8)
    errors = scenarios.phase_response(parts, 8, 20, v, v, start, 200)
    assert len(errors) == 200
    assert errors[0] == pytest.approx(start, abs=1e-15)
    assert abs(errors[-20:]).max() < 0.5e-12
    # over-damped (zeta 1.1): the error falls towards zero with the start's sign for a while
    assert np.sign(errors[3]) == np.sign(start) and abs(errors[3]) < abs(start)


def test_phase_response_frequency_offset_drifts_the_right_way():
    parts = typical_parts()
    v = lock_voltage(parts, 8) + 2e-3
    errors = scenarios.phase_response(parts, 8, 20, v, v, 0.0, 3)
    # the ring 2 mV fast: the divided edge comes earlier by Kv*dv/(N f_ref) of each period
    kv = parts.tuning.kv(8, v, 25)
    drift = -kv * 2e-3 / (20 * parts.f_ref) * T_REF
    assert errors[1] - errors[0] == pytest.approx(drift, rel=0.1)


def test_phase_response_c1_offset_is_the_slow_mode():
    parts = typical_parts()
    v = lock_voltage(parts, 8)
    quick = scenarios.phase_response(parts, 8, 20, v, v, 0.0, 100)
    slow = scenarios.phase_response(parts, 8, 20, v, v - 3e-3, 0.0, 100)
    assert abs(quick).max() < 1e-15
    # C1 low: vctrl falls towards it, the ring slows and the divided edges come late
    assert slow[10] > 5e-12


def test_phase_response_refuses_a_start_past_a_period():
    parts = typical_parts()
    with pytest.raises(ValueError):
        scenarios.phase_response(parts, 8, 20, 0.35, 0.35, 5e-9, 10)


# ---------------------------------------------------------------- lock time

def test_lock_time_from_power_up():
    parts = typical_parts()
    controllers = []

    def factory(**kwargs):
        controllers.append(StandIn(**kwargs))
        return controllers[-1]

    t_lock = scenarios.lock_time(parts, 20, factory)
    fixed = controllers[0].fixed_periods * T_REF
    assert fixed < t_lock < 1.5e-6
    assert len(controllers) == 3
    for controller in controllers:
        band = controller.band
        assert parts.tuning.f(band, parts.vlo, 25) < 5e9 < parts.tuning.f(band, parts.vhi, 25)


def test_lock_time_worst_of_the_settings():
    parts = typical_parts()
    quick = scenarios.lock_time(parts, 20, StandIn, settings=[{"precharge": 20}])
    slow = scenarios.lock_time(parts, 20, StandIn, settings=[{"precharge": 120}])
    both = [{"precharge": 20}, {"precharge": 120}]
    assert slow > quick + 50 * T_REF
    assert scenarios.lock_time(parts, 20, StandIn, settings=both) == slow
    assert scenarios.lock_time(parts, 20, StandIn, settings=both[::-1]) == slow


def test_lock_run_hand_over_after_the_fixed_sequence():
    parts = typical_parts()
    plant = Plant(parts, 20, vctrl=0.0)
    run = scenarios.lock_run(plant, StandIn(precharge=30))
    # precharge, four bits of one settling and eight counting periods, verify of ten and eight
    assert run["t_handover"] == pytest.approx((30 + 4 * 9 + 18) * T_REF, abs=1e-15)
    assert run["t_handover"] < run["t_lock"] < 1.5e-6
    assert run["band"] == 9 and not run["cal_fail"]


def test_lock_time_reference_outside_every_band_never_locks():
    parts = typical_parts()
    t_lock = scenarios.lock_time(parts, 20, StandIn, settings=[{}],
                                 plant_options={"f_ref": 600e6}, t_max=3e-6)
    assert t_lock == math.inf


# ---------------------------------------------------------------- temperature ramps

def test_ramp_temperature_profile():
    assert scenarios.ramp_temp(0.5e-6, 1e-6, 10e-6) == -20
    assert scenarios.ramp_temp(6e-6, 1e-6, 10e-6) == pytest.approx(45)
    assert scenarios.ramp_temp(11e-6, 1e-6, 10e-6) == pytest.approx(110)
    assert scenarios.ramp_temp(16e-6, 1e-6, 10e-6) == pytest.approx(45)
    assert scenarios.ramp_temp(30e-6, 1e-6, 10e-6) == -20


def test_ramp_tracked_holds_lock():
    # -0.1 %/C: 13 % over the ramp, more than the 8 % band step, so tracking must step
    parts = drifting_parts(-0.001)
    result = scenarios.ramp(parts, 20, StandIn, t_ramp=10e-6)
    assert result["band_steps"] >= 1
    assert result["lock_drops"] == 0 and result["cycle_slips"] == 0
    assert 0.0 < result["freq_error_pct"] < 0.5


def test_ramp_untracked_loses_the_frequency():
    # -0.5 %/C: the ring would need vctrl past vdd without a band step
    parts = drifting_parts(-0.005)
    result = scenarios.ramp(parts, 20, lambda **kw: StandIn(track=False, **kw), t_ramp=10e-6)
    assert result["band_steps"] == 0
    assert result["freq_error_pct"] > 5
    assert result["cycle_slips"] > 0


def test_ramp_that_never_locks_reports_failure():
    parts = typical_parts()
    result = scenarios.ramp(parts, 20, StandIn, t_ramp=10e-6, plant_options={"f_ref": 600e6})
    assert result["lock_drops"] == math.inf and result["freq_error_pct"] == math.inf


# ---------------------------------------------------------------- with the logic's reference

@pytest.mark.parametrize("n", [16, 20, 24])
def test_logic_reference_locks_within_the_budget(n):
    parts = typical_parts()
    assert scenarios.lock_time(parts, n) < 1.5e-6


def test_logic_reference_holds_lock_through_a_short_ramp():
    parts = drifting_parts(-0.001)
    result = scenarios.ramp(parts, 20, t_ramp=10e-6)
    assert result["band_steps"] >= 1
    assert result["lock_drops"] == 0 and result["cycle_slips"] == 0
    assert result["freq_error_pct"] < 0.5


def test_target_in_the_top_third_of_a_step_locks_in_the_next_band():
    # design review R1 at ss: 15 % steps, Kv/f 0.94 /V, the target 70 % of a step above
    # f(6, vmid), past f(6, vhi): the verify count takes band 7
    volts = (0.2, 0.3, 0.4, 0.5)
    base = 5e9 / 1.105 / 1.15 ** 6 * 1.15 ** np.arange(16)
    freq = np.array([[b * (1 + 0.94 * (np.array(volts) - 0.35)) for b in base]])
    parts = typical_parts(corner="ss", tuning=Tuning(temps=(25.0,), volts=volts, freq=freq))
    assert parts.tuning.f(6, parts.vhi, 25) < 5e9 < parts.tuning.f(7, parts.vmid, 25)
    plant = Plant(parts, 20, vctrl=0.0)
    run = scenarios.lock_run(plant, scenarios.default_controller()(n=20))
    assert run["band"] == 7 and run["t_lock"] < 1.5e-6
    assert parts.vlo < plant.vctrl < parts.vhi


# ---------------------------------------------------------------- the shunt across R1 in hold

@pytest.mark.parametrize("shunt", [False, True])
def test_c1_follows_the_held_vctrl_through_r1_or_the_shunt(shunt):
    """From 0 V held at vmid for the 50 periods of the precharge: C1 trails vctrl with R1 C1
    (85 ns) with the shunt open and with (R1 beside the shunt) C1 with it closed."""
    parts = typical_parts()
    plant = Plant(parts, 20, vctrl=0.0, hold_settle=1e-12)
    held = Controls(band=8, hold=True, hsel=HSEL["vmid"], shunt=shunt)
    for _ in range(50):
        plant.period(held)
    tau = parts.c1 * (parts.r1 * 600.0 / (parts.r1 + 600.0) if shunt else parts.r1)
    expected = parts.vmid * (1 - math.exp(-50 * T_REF / tau))
    assert plant.voltages()[1] == pytest.approx(expected, rel=1e-6)
    assert (parts.vmid - plant.voltages()[1] < 1e-3) == shunt


def test_shunt_with_the_pump_driving_is_refused():
    plant = Plant(typical_parts(), 20)
    with pytest.raises(ValueError, match="shunt"):
        plant.period(Controls(band=8, hold=False, cp_en=True, div_rst=False, pfd_rst=False, shunt=True))
    with pytest.raises(ValueError, match="shunt"):
        Plant(typical_parts(), 20, r_shunt=0.0)


def test_logic_reference_hands_over_with_c1_on_the_tap():
    """With the shunt, the verify's 39 periods at vhi leave C1 on vhi at the hand-over."""
    parts = typical_parts()
    plant = Plant(parts, 20, vctrl=0.0)
    controller = scenarios.default_controller()(n=20)
    for period, controls in scenarios.drive(plant, controller, 1.5e-6):
        if controls.cp_en:
            break
    assert abs(plant.voltages()[1] - plant.voltages()[0]) < 1e-3
