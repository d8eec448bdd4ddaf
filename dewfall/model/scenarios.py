"""Runs of the time model: the phase response the loop bench compares with transistors, lock
time from power-up, and the temperature ramps, the last two with the logic's Python reference."""

import math

from dewfall.model.timemodel import Plant, phase_response  # noqa: F401  (the loop bench's comparison)

T_LOCK_MAX = 5e-6          # a start that has not locked by then never counts as locked
BAND_STEP_HOLD = 300e-9    # frequency error is not judged this long after a band step
RAMP_LOW, RAMP_HIGH = -20.0, 110.0
RAMP_LEAD = 1e-6           # locked this long at the start temperature (tracking's blanking)


def default_controller():
    from dewfall.model.ctrl import Controller
    return Controller


def drive(plant, controller, t_end, controls=None):
    """Closes the loop period by period until t_end; yields (period, controls after it)."""
    if controls is None:
        controls = controller.clock(None)
    while plant.t < t_end:
        period = plant.period(controls)
        controls = controller.clock(period)
        yield period, controls


# ---------------------------------------------------------------- lock time

def lock_run(plant, controller, t_max=T_LOCK_MAX):
    """One start from the plant's state: the time of the hand-over (the first period with the
    pump on and hold off, so precharge, search and verify are behind it), of the lock flag's
    rise (inf if it does not rise by t_max), the band then, and whether cal_fail was raised."""
    result = {"t_handover": math.inf, "t_lock": math.inf, "band": None, "cal_fail": False}
    for period, controls in drive(plant, controller, t_max):
        result["cal_fail"] |= controls.cal_fail
        if math.isinf(result["t_handover"]) and controls.cp_en and not controls.hold:
            result["t_handover"] = plant.t
        if controls.lock:
            result["t_lock"] = plant.t
            result["band"] = controls.band
            break
    return result


def lock_time(parts, n, controller_factory=None, settings=None, plant_options=None,
              t_max=T_LOCK_MAX):
    """Worst time from power-up (vctrl at 0 V, the logic out of reset) to the ref edge after
    which the logic's lock flag stands, over `settings` (keyword arguments of the controller;
    by default search mode from preset bands 0, 8 and 15). A start that does not lock by t_max
    gives inf."""
    factory = controller_factory or default_controller()
    if settings is None:
        settings = [{"mode": "search", "preset_band": band} for band in (0, 8, 15)]
    worst = 0.0
    for setting in settings:
        plant = Plant(parts, n, vctrl=0.0, **(plant_options or {}))
        run = lock_run(plant, factory(n=n, **setting), t_max)
        worst = max(worst, run["t_lock"])
    return worst


# ---------------------------------------------------------------- temperature ramps

def ramp_temp(t, t_start, t_ramp, low=RAMP_LOW, high=RAMP_HIGH):
    """Temperature at t: low until t_start, up to high in t_ramp, back to low in t_ramp."""
    x = (t - t_start) / t_ramp
    if not 0 < x < 2:
        return low
    return low + (high - low) * (x if x < 1 else 2 - x)


def ramp(parts, n, controller_factory=None, t_ramp=100e-6, setting=None, plant_options=None):
    """Locks at -20 C, then ramps to 110 C in t_ramp and back in t_ramp.

    From the first lock on: lock_drops counts falls of the lock flag, cycle_slips the PFD's
    slips, and freq_error_pct is the worst |f_osc / (N f_ref) - 1| of a reference period,
    leaving out the periods that start within 300 ns after a band step. The tuning table's
    temperatures carry the ring's drift; the other parts stay at their own temperature.
    """
    factory = controller_factory or default_controller()
    controller = factory(n=n, **(setting or {"mode": "search"}))
    ramp_start = [math.inf]

    def temp(t):
        return ramp_temp(t, ramp_start[0], t_ramp)

    plant = Plant(parts, n, vctrl=0.0, temp=temp, **(plant_options or {}))
    target = n * parts.f_ref
    result = {"lock_drops": 0, "cycle_slips": 0, "freq_error_pct": 0.0, "band_steps": 0,
              "t_lock": math.inf, "t_worst": math.nan}
    locked = False
    band = None
    last_step = -math.inf
    t_end = T_LOCK_MAX
    controls = controller.clock(None)
    while plant.t < t_end:
        period = plant.period(controls)
        in_force = controls
        controls = controller.clock(period)

        stepped = band is not None and in_force.band != band
        band = in_force.band
        if stepped:
            last_step = period.t_start
        if math.isinf(result["t_lock"]):
            if controls.lock:
                result["t_lock"] = plant.t
                ramp_start[0] = plant.t + RAMP_LEAD
                t_end = ramp_start[0] + 2 * t_ramp
                locked = True
            continue

        result["band_steps"] += stepped
        result["cycle_slips"] += period.slips
        if locked and not controls.lock:
            result["lock_drops"] += 1
        locked = controls.lock
        if period.t_start >= last_step + BAND_STEP_HOLD:
            error = 100 * abs(period.f_osc / target - 1)
            if error > result["freq_error_pct"]:
                result["freq_error_pct"] = error
                result["t_worst"] = period.t_start
    if math.isinf(result["t_lock"]):
        result.update(lock_drops=math.inf, cycle_slips=math.inf, freq_error_pct=math.inf)
    return result
