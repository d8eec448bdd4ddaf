"""Logic bench cases, each appending one JSON line to $LOGIC_RESULTS."""

import json
import math
import os

import cocotb

from dewfall.ctrl import CTRL, Controller, ctrl_word
from dewfall.signals import NSEL
from dewfall.timemodel import Plant
from harness import Loop
from corners import corner_parts, tuning_source

LOCK_PERIODS = 375         # 1.5 us at 250 MHz; cases at other references count periods too
HOLD_PERIODS = 75
SETTLED = 250              # periods watched in lock after the lock flag rises
T_NOMINAL = 4e-9
EDGE_MARGIN = 0.008        # V inside the window's edge


class Case:
    def __init__(self, dut, name, parts, n, mode="search", preset_band=8, f_ref=None,
                 stuck=None, **plant_options):
        self.name = name
        self.parts = parts
        self.n = n
        self.lines = []
        self.checks = []
        self.figures = {}
        self.plant = Plant(parts, n, f_ref=f_ref, ref_stuck=stuck, **plant_options)
        self.ctrl = Controller(n=n, mode=mode, preset_band=preset_band, f_ref=1 / self.plant.t_ref)
        self.loop = Loop(dut, self.plant, self.ctrl, self.log, stuck_level=stuck[0] if stuck else None)
        self.history = []          # (period, outputs standing after it)
        self.log(f"case {name}: time model (dewfall.timemodel.Plant) on {tuning_source(parts.corner)}, "
                 f"N = {n}, f_ref = {1e-6 / self.plant.t_ref:.2f} MHz, {mode} mode")

    def log(self, text):
        self.lines.append(text)
        cocotb.log.info(text)

    def check(self, what, ok, figure=""):
        self.checks.append((what, bool(ok)))
        self.log(f"  {'pass' if ok else 'FAIL'}: {what}{': ' + figure if figure else ''}")

    async def start(self):
        self.outputs = await self.loop.start()

    async def run(self, periods, write=None, reset=False, until=None):
        """Runs up to `periods` periods; the first one carries the write or reset. Stops after
        the period where until(period, outputs) holds. Returns the number run."""
        for k in range(periods):
            period, outputs = await self.loop.step(write=write if k == 0 else None,
                                                   reset=reset and k == 0)
            self.history.append((period, outputs))
            self.outputs = outputs
            if until is not None and until(period, outputs):
                return k + 1
        return periods

    async def lock_within(self, limit=LOCK_PERIODS, write=None, reset=False, what="lock"):
        """Runs until lock, at most `limit` periods; checks it and returns the period count."""
        count = await self.run(limit, write=write, reset=reset, until=lambda p, o: o.lock)
        locked = self.outputs.lock
        self.check(f"{what} within {limit} reference periods", locked,
                   f"{count} periods" if locked else "no lock")
        return count if locked else None

    def since(self, start):
        return self.history[start:]

    def finish(self):
        self.check("RTL and Python reference agree at every edge", self.loop.mismatches == 0,
                   f"{self.loop.mismatches} periods differ of {self.loop.periods}")
        failures = sum(not ok for _, ok in self.checks)
        record = {"case": self.name, "failures": failures, "checks": len(self.checks),
                  "periods": self.loop.periods, "mismatches": self.loop.mismatches,
                  "failed": [what for what, ok in self.checks if not ok]}
        if self.figures:
            record["figures"] = self.figures
        path = os.environ.get("LOGIC_RESULTS")
        if path:
            with open(path, "a") as handle:
                handle.write(json.dumps(record) + "\n")
        return failures


# ---------------------------------------------------------------- outcome helpers

def lock_drops(history):
    drops = 0
    for (_, before), (_, after) in zip(history, history[1:]):
        drops += before.lock and not after.lock
    return drops


def ever(history, field):
    return any(getattr(outputs, field) for _, outputs in history)


def band_steps(history):
    return sum(a.band != b.band for (_, a), (_, b) in zip(history, history[1:]))


def target_at_edge(parts, band, edge, temp):
    """The output frequency that puts vctrl EDGE_MARGIN inside the window's edge in `band`."""
    v = parts.vhi - EDGE_MARGIN if edge == "vhi" else parts.vlo + EDGE_MARGIN
    return parts.tuning.f(band, v, temp)


# ---------------------------------------------------------------- cases

@cocotb.test()
@cocotb.parametrize(corner=["tt", "ss", "ff"], n=[16, 20, 24])
async def search(dut, corner, n):
    """Search from power-up at 250 MHz: lock in time, on a band whose window holds the target."""
    case = Case(dut, f"search_{corner}_n{n}", corner_parts(corner), n)
    await case.start()
    if await case.lock_within() is not None:
        band = case.outputs.band
        parts = case.parts
        target = n * parts.f_ref
        low, high = parts.tuning.f(band, parts.vlo, parts.temp), parts.tuning.f(band, parts.vhi, parts.temp)
        case.check("the band's window holds the target", low <= target <= high,
                   f"band {band}, {low / 1e9:.3f} to {high / 1e9:.3f} GHz, target {target / 1e9:.3f} GHz")
        start = len(case.history)
        await case.run(SETTLED)
        case.check("lock held, no loss of lock", not lock_drops(case.since(start - 1))
                   and not ever(case.since(start), "lol"))
    case.check("no cal_fail", not ever(case.history, "cal_fail"))
    assert case.finish() == 0


@cocotb.test()
async def r1_top_of_step(dut):
    """Design review R1: ss, N = 24, target in the top third of a step above vmid."""
    parts = corner_parts("ss")
    n = 24
    f = [parts.tuning.f(b, parts.vmid, parts.temp) for b in range(16)]
    band = min(range(15), key=lambda b: abs(f[b] + 0.8 * (f[b + 1] - f[b]) - n * parts.f_ref))
    target = f[band] + 0.8 * (f[band + 1] - f[band])
    case = Case(dut, "r1_top_of_step_ss", parts, n, f_ref=target / n)
    case.log(f"  target {target / 1e9:.4f} GHz: 80 % of the step from band {band} "
             f"({f[band] / 1e9:.4f} GHz) to {band + 1} at vmid")
    await case.start()
    if await case.lock_within() is not None:
        start = len(case.history)
        await case.run(SETTLED)
        vctrl = [period.vctrl for period, _ in case.since(start)]
        case.check("vctrl inside the window in lock", min(vctrl) >= parts.vlo and max(vctrl) <= parts.vhi,
                   f"{min(vctrl):.4f} to {max(vctrl):.4f} V, band {case.outputs.band}")
        case.check("lock held", not lock_drops(case.since(start - 1)) and not ever(case.history, "lol"))
    case.check("no cal_fail", not ever(case.history, "cal_fail"))
    assert case.finish() == 0


@cocotb.test()
async def r2_below_vmid_of_band0(dut):
    """Design review R2: target between f(0, vlo) and f(0, vmid); band 0 locks, no cal_fail."""
    parts = corner_parts("ss")
    n = 16
    low, mid = parts.tuning.f(0, parts.vlo, parts.temp), parts.tuning.f(0, parts.vmid, parts.temp)
    target = 0.5 * (low + mid)
    case = Case(dut, "r2_band0_ss", parts, n, f_ref=target / n)
    await case.start()
    await case.lock_within()
    case.check("locked on band 0", case.outputs.band == 0, f"band {case.outputs.band}")
    case.check("no cal_fail", not ever(case.history, "cal_fail"))
    assert case.finish() == 0


async def calibration_fails(dut, name, parts, n, target):
    case = Case(dut, name, parts, n, f_ref=target / n)
    await case.start()
    await case.run(2 * LOCK_PERIODS, until=lambda p, o: o.cal_fail)
    raised = case.outputs.cal_fail
    case.check("cal_fail raised", raised, f"after {len(case.history)} periods")
    start = len(case.history)
    await case.run(2 * LOCK_PERIODS)
    after = case.since(start - 1)
    case.check("parked: pump off, vctrl held at vmid", all(not o.cp_en and o.hold and o.hsel == 0
                                                            for _, o in after))
    case.check("no output toggles after cal_fail", all(o == after[0][1] for _, o in after))
    case.check("cal_fail raised once, never locked",
               sum(not a.cal_fail and b.cal_fail for (_, a), (_, b) in zip(case.history, case.history[1:])) == 1
               and not ever(case.history, "lock"))
    assert case.finish() == 0


@cocotb.test()
async def ref_too_slow(dut):
    """Reference too slow for every band (code 0 still fast at vlo): cal_fail, parked."""
    parts = corner_parts("tt")
    await calibration_fails(dut, "ref_too_slow_tt", parts, 16,
                            0.9 * parts.tuning.f(0, parts.vlo, parts.temp))


@cocotb.test()
async def ref_too_fast(dut):
    """Reference too fast for every band (code 15 still slow at vhi): cal_fail, parked."""
    parts = corner_parts("tt")
    await calibration_fails(dut, "ref_too_fast_tt", parts, 24,
                            1.1 * parts.tuning.f(15, parts.vhi, parts.temp))


@cocotb.test()
@cocotb.parametrize(level=["high", "low"])
async def ref_stuck(dut, level):
    """Design review R6: the reference stops in lock; the watchdog parks the loop at once."""
    t_stuck = (2 * LOCK_PERIODS + 0.25) * T_NOMINAL
    case = Case(dut, f"ref_stuck_{level}", corner_parts("tt"), 20, stuck=(level, t_stuck))
    await case.start()
    await case.lock_within()
    await case.run(10 * LOCK_PERIODS, until=lambda p, o: not p.ref_edge)
    stuck_at = len(case.history) - 1
    case.check("locked when the reference stops", case.history[stuck_at - 1][1].lock)
    await case.run(SETTLED)
    after = case.since(stuck_at + 3)
    case.check("lock cleared and lol set within four periods of the last ref edge",
               all(not o.lock and o.lol for _, o in after))
    case.check("pump off and vctrl held at vmid while the reference is gone",
               all(not o.cp_en and o.hold and o.hsel == 0 for _, o in after))
    assert case.finish() == 0


@cocotb.test()
async def jitter_in_lock(dut):
    """Second plan review, case 1: 10 ps rms edge jitter in lock gives no false slip."""
    case = Case(dut, "jitter_in_lock", corner_parts("tt"), 20, jitter=10e-12, seed=11)
    await case.start()
    if await case.lock_within() is not None:
        start = len(case.history)
        await case.run(4 * SETTLED)
        case.check("no loss of lock over 1000 periods", not ever(case.history, "lol")
                   and not lock_drops(case.since(start - 1)))
    assert case.finish() == 0


@cocotb.test()
async def top_band_step_ss(dut):
    """Second plan review, case 3: a step between bands 14 and 15 in lock at ss, driven by the
    temperature; the phase-error tail after the 300 ns hold must not cause loss of lock. On the
    measured ss tables low bands speed up as they warm and high bands slow down, so the case
    takes the larger of two moves: band 14 slowing near vhi (a step up), or band 15 speeding up
    near vlo (a step down), with the ramp running the way that makes it."""
    parts = corner_parts("ss")
    n = 24
    ramp_start, rate = 2e-6, 130.0 / 20e-6
    change = {band: parts.tuning.f(band, parts.vmid, 110.0) / parts.tuning.f(band, parts.vmid, -20.0) - 1
              for band in (14, 15)}
    if abs(change[14]) >= abs(change[15]):
        start_band, end_band, edge, mode = 14, 15, "vhi", "search"
        heating = change[14] < 0
    else:
        start_band, end_band, edge, mode = 15, 14, "vlo", "track"
        heating = change[15] > 0
    start_temp = -20.0 if heating else 110.0
    target = target_at_edge(parts, start_band, edge, start_temp)

    def temp(t):
        moved = rate * max(t - ramp_start, 0.0)
        return min(-20.0 + moved, 110.0) if heating else max(110.0 - moved, -20.0)

    case = Case(dut, "top_band_step_ss", parts, n, mode=mode, preset_band=start_band,
                f_ref=target / n, temp=temp)
    await case.start()
    if await case.lock_within() is not None:
        case.check(f"locked on band {start_band}", case.outputs.band == start_band, f"band {case.outputs.band}")
        start = len(case.history)
        await case.run(6000, until=lambda p, o: o.band != case.history[start - 1][1].band)
        case.check(f"band stepped {start_band} -> {end_band} in lock", case.outputs.band == end_band,
                   f"band {case.outputs.band}, "
                   f"{(len(case.history) - start) * case.plant.t_ref * 1e6:.2f} us after lock")
        step_at = len(case.history)
        await case.run(3 * SETTLED)
        tail = [abs(p.phase_error) for p, _ in case.since(step_at) if math.isfinite(p.phase_error)]
        high = run = 0
        for period, _ in case.since(step_at):
            run = run + 1 if period.lock_sample else 0
            high = max(high, run)
        case.log(f"  after the step: largest phase error {max(tail, default=math.nan) * 1e12:.1f} ps, "
                 f"sampler high for at most {high} periods in a row (hold {HOLD_PERIODS}, loss of lock at 64 more)")
        case.check("lock held through the step and its tail, no slip",
                   not lock_drops(case.since(start - 1)) and not ever(case.since(start), "lol")
                   and not sum(p.slips for p, _ in case.since(start)))
    assert case.finish() == 0


@cocotb.test()
@cocotb.parametrize(end=["low", "high"])
async def end_band(dut, end):
    """Second plan review, case 4: target just inside an end band, the comparator past that
    end reading out of window all the time (15 mV offset the wrong way)."""
    parts = corner_parts("tt")
    if end == "low":
        band, n, target = 0, 16, 1.005 * parts.tuning.f(0, parts.vlo, parts.temp)
        offsets = dict(offset_below=-0.015)
    else:
        band, n, target = 15, 24, 0.995 * parts.tuning.f(15, parts.vhi, parts.temp)
        offsets = dict(offset_above=-0.015)
    case = Case(dut, f"end_band_{end}", parts, n, f_ref=target / n, **offsets)
    await case.start()
    if await case.lock_within() is not None:
        start = len(case.history)
        await case.run(SETTLED)
        reads = [p.below if end == "low" else p.above for p, _ in case.since(start)]
        case.check("the comparator reads out of window in lock", all(reads))
        case.check(f"band stays {band}, lock held", all(o.band == band and o.lock for _, o in case.since(start)))
    case.check("no cal_fail", not ever(case.history, "cal_fail"))
    assert case.finish() == 0


@cocotb.test()
async def reset_in_search(dut):
    """rst_n pulsed in the middle of the search: the logic starts again and locks."""
    case = Case(dut, "reset_in_search", corner_parts("tt"), 24)
    await case.start()
    await case.run(75)
    case.check("in the search when reset", case.ctrl.state_name == "search", case.ctrl.state_name)
    await case.lock_within(reset=True, what="lock after the reset")
    assert case.finish() == 0


@cocotb.test()
async def mode_changes(dut):
    """Register writes in mid-run: hold and track keep the loop running, preset and search
    restart it."""
    case = Case(dut, "mode_changes", corner_parts("tt"), 20)
    await case.start()
    await case.lock_within(what="search mode: lock")
    band = case.outputs.band
    for mode in ("hold", "track"):
        start = len(case.history)
        await case.run(SETTLED, write=(CTRL, ctrl_word(mode, 20, 8)))
        case.check(f"write {mode}: loop kept running, lock held", all(o.lock and o.cp_en
                                                                      for _, o in case.since(start)))
    await case.lock_within(write=(CTRL, ctrl_word("preset", 20, band)), what="preset mode: lock")
    case.check("preset mode: on the preset band", case.outputs.band == band, f"band {case.outputs.band}")
    start = len(case.history)
    await case.lock_within(write=(CTRL, ctrl_word("search", 24, 8)), what="search at N = 24: lock")
    case.check("N = 24 selected", case.outputs.nsel == 2)
    case.check("lol set by the change of N alone", not ever(case.history[:start], "lol")
               and all(o.lol for _, o in case.since(start)))
    case.check("no cal_fail", not ever(case.history, "cal_fail"))
    assert case.finish() == 0


def preset_band(parts, n):
    """The band whose window holds N f_ref nearest its vmid frequency, as a driver's table of
    preset bands would give it."""
    target = n * parts.f_ref
    best = None
    for band in range(16):
        low, mid, high = (parts.tuning.f(band, v, parts.temp) for v in (parts.vlo, parts.vmid, parts.vhi))
        if low <= target <= high:
            offset = abs(target - mid) / (high - low)
            if best is None or offset < best[0]:
                best = (offset, band)
    return best[1]


@cocotb.test()
@cocotb.parametrize(("corner", ["tt", "ss"]), ("mode", ["preset", "search", "track", "hold"]),
                    (("n_old", "n_new"), [(20, 24), (24, 16)]))
async def n_change(dut, corner, mode, n_old, n_new):
    """N written in lock: the loop restarts, lol is set and lock returns within 1.5 us. Search
    and track modes keep the old preset band in the write, as a driver that changes N alone
    does; preset and hold modes write the new N's preset band with it."""
    parts = corner_parts(corner)
    band_old, band_new = preset_band(parts, n_old), preset_band(parts, n_new)
    case = Case(dut, f"n_change_{corner}_{mode}_n{n_old}_to_{n_new}", parts, n_old, mode=mode,
                preset_band=band_old)
    await case.start()
    if await case.lock_within(what=f"lock at N = {n_old}") is not None:
        await case.run(SETTLED)
        case.check(f"locked at N = {n_old} before the write", case.outputs.lock, f"band {case.outputs.band}")
        written = band_new if mode in ("preset", "hold") else band_old
        start = len(case.history)
        count = await case.lock_within(write=(CTRL, ctrl_word(mode, n_new, written)),
                                       what=f"relock at N = {n_new}")
        if count is not None:
            relock = count * case.plant.t_ref
            case.figures["relock_us"] = round(relock * 1e6, 3)
            band = case.outputs.band
            case.log(f"  relock {relock * 1e6:.3f} us after the write ({count} periods), band {band}")
            target = n_new * parts.f_ref
            low, high = parts.tuning.f(band, parts.vlo, parts.temp), parts.tuning.f(band, parts.vhi, parts.temp)
            case.check(f"N = {n_new} selected, the band's window holds the target",
                       case.outputs.nsel == NSEL[n_new] and low <= target <= high,
                       f"band {band}, {low / 1e9:.3f} to {high / 1e9:.3f} GHz, target {target / 1e9:.3f} GHz")
            if mode in ("preset", "hold"):
                case.check("on the written preset band", band == written, f"band {band}, written {written}")
            relocked = len(case.history)
            await case.run(SETTLED)
            case.check("lock held after the relock", not lock_drops(case.since(relocked - 1)))
        case.check("lol set at the write and kept", all(o.lol for _, o in case.since(start)))
    case.check("no cal_fail", not ever(case.history, "cal_fail"))
    assert case.finish() == 0


def ramp_setting(parts, n, t_low=-20.0, t_high=110.0):
    """(band, edge, target) for N = n: vctrl starts EDGE_MARGIN inside the edge that the band's
    drift over the ramp moves it across, on the band with the reference nearest 250 MHz among
    those whose drift is twice the margin (else the band with the largest drift)."""
    best = None
    for band in range(16):
        cold = parts.tuning.f(band, parts.vmid, t_low)
        hot = parts.tuning.f(band, parts.vmid, t_high)
        edge = "vlo" if hot > cold else "vhi"
        target = target_at_edge(parts, band, edge, t_low)
        drift = abs(hot / cold - 1) / (parts.tuning.kv(band, parts.vmid, t_low) / cold)
        crosses = drift >= 2 * EDGE_MARGIN
        score = (not crosses, abs(target / n - parts.f_ref) if crosses else -drift)
        if best is None or score < best[0]:
            best = (score, band, edge, target)
    return best[1:]


@cocotb.test()
@cocotb.parametrize(n=[16, 20, 24])
async def temperature_ramp(dut, n):
    """-20 -> 110 C in 100 us, in lock, with band steps: lock held, no slip."""
    parts = corner_parts("tt")
    band, edge, target = ramp_setting(parts, n)
    ramp_start, t_ramp = 2e-6, 100e-6

    def temp(t):
        return -20.0 + 130.0 * min(max((t - ramp_start) / t_ramp, 0.0), 1.0)

    case = Case(dut, f"temperature_ramp_tt_n{n}", parts, n, mode="track", preset_band=band,
                f_ref=target / n, temp=temp)
    case.log(f"  track mode from band {band}, vctrl starting near {edge}")
    await case.start()
    if await case.lock_within() is not None:
        start = len(case.history)
        periods = int((ramp_start + t_ramp - case.plant.t) / case.plant.t_ref) + SETTLED
        await case.run(max(periods, 0))
        case.log(f"  ramp ends at {case.history[-1][0].temp:.1f} C")
        steps = band_steps(case.since(start - 1))
        case.check("band steps during the ramp", steps >= 1, f"{steps}")
        case.check("lock held, no loss of lock", not lock_drops(case.since(start - 1))
                   and not ever(case.since(start), "lol"))
        case.check("no cycle slip after lock", not sum(p.slips for p, _ in case.since(start)))
    assert case.finish() == 0
