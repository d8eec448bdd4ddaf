"""Logic bench cases, each appending one JSON line to $LOGIC_RESULTS."""

import json
import math
import os

import cocotb

from dewfall.model.ctrl import CTRL, Controller, ctrl_word
from dewfall.model.signals import NSEL
from dewfall.model.timemodel import Plant
from harness import Loop
from corners import corner_parts, tuning_source

LOCK_PERIODS = 375         # 1.5 us at 250 MHz; cases at other references count periods too
HOLD_PERIODS = 75
PRECHARGE_PERIODS = 50     # 200 ns: pre stands this long after reset or a restart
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
        self.events = [0]          # indices into outputs() after the start, a write or a reset
        self.log(f"case {name}: time model (dewfall.model.timemodel.Plant) on {tuning_source(parts.corner)}, "
                 f"N = {n}, f_ref = {1e-6 / self.plant.t_ref:.2f} MHz, {mode} mode")

    def log(self, text):
        self.lines.append(text)
        cocotb.log.info(text)

    def check(self, what, ok, figure=""):
        self.checks.append((what, bool(ok)))
        self.log(f"  {'pass' if ok else 'FAIL'}: {what}{': ' + figure if figure else ''}")

    async def start(self):
        self.outputs = self.first = await self.loop.start()

    async def run(self, periods, write=None, reset=False, until=None):
        """Runs up to `periods` periods; the first one carries the write or reset. Stops after
        the period where until(period, outputs) holds. Returns the number run."""
        if write is not None or reset:
            self.events.append(len(self.history) + 1)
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

    def outputs_after_start(self):
        """The outputs after the first edge, then after every period."""
        return [self.first] + [outputs for _, outputs in self.history]

    def finish(self):
        sequence = self.outputs_after_start()
        for what, fault in (("pre high from reset and every restart for the precharge alone",
                             pre_fault(sequence, self.events)),
                            ("shunt closed with hold, open only in the period before the hand-over",
                             shunt_fault(sequence, self.events))):
            self.check(what, fault is None, fault or "")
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


# ---------------------------------------------------------------- pre and shunt

def precharge_outputs(o):
    return o.hold and o.shunt and o.hsel == 0 and not o.cp_en and o.div_rst and o.pfd_rst


def pre_fault(sequence, events):
    """The first break of the pre rule in a case's outputs (sequence[0] after the first edge),
    or None. pre stands exactly PRECHARGE_PERIODS from reset, from a write or reset of the bench
    (events) or from a loss of lock, counted from the last of these; only with the precharge's
    outputs; and the divider is released (a count or the hand-over) one period after it falls."""
    events = set(events)
    k = 0
    while k < len(sequence):
        if not sequence[k].pre:
            k += 1
            continue
        start = k
        lost = k > 0 and sequence[k - 1].lock and not sequence[k].lock and sequence[k].lol
        if start not in events and not lost:
            return f"pre rises at {start} with no reset, write or loss of lock"
        while k < len(sequence) and sequence[k].pre:
            if not precharge_outputs(sequence[k]):
                return f"pre at {k} beside {sequence[k]}"
            k += 1
        last = max(event for event in events | {start} if start <= event < k)
        if k < len(sequence) and k - last != PRECHARGE_PERIODS:
            return f"pre stands {k - last} periods from {last}, not {PRECHARGE_PERIODS}"
        if k == len(sequence) and k - last > PRECHARGE_PERIODS:
            return f"pre stands past the precharge from {last}"
        after = k + 1
        if after < len(sequence) and not events & {k, after} and sequence[after].div_rst:
            return f"pre fell at {k}, the divider still held at {after}"
    return None


def shunt_fault(sequence, events):
    """The first break of the shunt rule, or None: shunt never without hold, closed whenever
    hold rises, and hold with the shunt open for one period only, followed by the hand-over
    (hold low, pump on) or by the shunt closed again at a write, a reset or a lost reference;
    hold falls only after that period."""
    events = set(events)
    for k, o in enumerate(sequence):
        if o.shunt and not o.hold:
            return f"shunt without hold at {k}"
        if k == 0:
            continue
        before = sequence[k - 1]
        if o.hold and not before.hold and not o.shunt:
            return f"hold rises at {k} with the shunt open"
        if before.hold and not o.hold and before.shunt:
            return f"hold falls at {k} with the shunt closed the period before"
        if before.hold and not before.shunt:
            handover = not o.hold and o.cp_en
            closed_again = o.shunt and (k in events or o.lol)
            if not (handover or closed_again):
                return f"the shunt opened at {k - 1} with no hand-over after it"
    return None


def pre_run(sequence, start):
    """The length of the run of pre from sequence[start]."""
    k = start
    while k < len(sequence) and sequence[k].pre:
        k += 1
    return k - start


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
    case.check("parked: pump off, vctrl held at vmid, the shunt closed, pre low",
               all(not o.cp_en and o.hold and o.hsel == 0 and o.shunt and not o.pre for _, o in after))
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
    case.check("pump off, vctrl held at vmid and the shunt closed while the reference is gone",
               all(not o.cp_en and o.hold and o.hsel == 0 and o.shunt for _, o in after))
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
        case.check(f"write {mode}: loop kept running, lock held, no precharge and the shunt open",
                   all(o.lock and o.cp_en and not o.pre and not o.shunt for _, o in case.since(start)))
    start = len(case.history)
    await case.lock_within(write=(CTRL, ctrl_word("preset", 20, band)), what="preset mode: lock")
    precharge = pre_run(case.outputs_after_start(), start + 1)
    case.check(f"preset write: pre for {PRECHARGE_PERIODS} periods from the write",
               precharge == PRECHARGE_PERIODS, f"{precharge} periods")
    case.check("preset mode: on the preset band", case.outputs.band == band, f"band {case.outputs.band}")
    start = len(case.history)
    await case.lock_within(write=(CTRL, ctrl_word("search", 24, 8)), what="search at N = 24: lock")
    case.check("N = 24 selected", case.outputs.nsel == 2)
    case.check("lol set by the change of N alone", not ever(case.history[:start], "lol")
               and all(o.lol for _, o in case.since(start)))
    case.check("no cal_fail", not ever(case.history, "cal_fail"))
    assert case.finish() == 0


@cocotb.test()
@cocotb.parametrize(mode=["search", "preset"])
async def upset_in_lock(dut, mode):
    """Locked on band 0, vctrl and C1 are upset to 0 V, where tracking cannot step: the slip
    window loses lock. Search mode precharges again with pre and relocks; preset mode parks
    with the shunt closed, and a write restarts it."""
    parts = corner_parts("tt")
    n = 16
    target = 1.005 * parts.tuning.f(0, parts.vlo, parts.temp)
    case = Case(dut, f"upset_in_lock_{mode}", parts, n, mode=mode, preset_band=0, f_ref=target / n)
    await case.start()
    if await case.lock_within() is not None:
        await case.run(SETTLED)
        case.plant.set_voltages(0.0, 0.0)
        upset = len(case.history)
        await case.run(LOCK_PERIODS, until=lambda p, o: not o.lock)
        lost = len(case.history)
        case.check("lock lost and lol set after the upset", not case.outputs.lock and case.outputs.lol,
                   f"{lost - upset} periods after it")
        if mode == "search":
            await case.lock_within(what="relock after the upset")
            precharge = pre_run(case.outputs_after_start(), lost)
            case.check(f"pre for {PRECHARGE_PERIODS} periods from the loss of lock",
                       precharge == PRECHARGE_PERIODS, f"{precharge} periods")
        else:
            await case.run(SETTLED)
            after = case.since(lost)
            case.check("parked: pump off, hold and the shunt closed at vmid, pre low",
                       all(not o.cp_en and o.hold and o.shunt and o.hsel == 0 and not o.pre for _, o in after))
            start = len(case.history)
            await case.lock_within(write=(CTRL, ctrl_word("preset", n, 0)), what="relock after a write")
            precharge = pre_run(case.outputs_after_start(), start + 1)
            case.check(f"pre for {PRECHARGE_PERIODS} periods from the write", precharge == PRECHARGE_PERIODS,
                       f"{precharge} periods")
    case.check("no cal_fail", not ever(case.history, "cal_fail"))
    assert case.finish() == 0


@cocotb.test()
async def write_at_handover(dut):
    """Preset mode: a write lands in the period where the shunt has opened and hold still
    stands. The restart closes the shunt again and the loop hands over after a new precharge."""
    parts = corner_parts("tt")
    band = preset_band(parts, 20)
    case = Case(dut, "write_at_handover", parts, 20, mode="preset", preset_band=band)
    await case.start()
    await case.run(2 * PRECHARGE_PERIODS, until=lambda p, o: o.hold and not o.shunt)
    opened = case.outputs.hold and not case.outputs.shunt
    case.check("the shunt opens with hold standing", opened, f"after {len(case.history)} periods")
    start = len(case.history)
    await case.lock_within(write=(CTRL, ctrl_word("preset", 20, band)), what="lock after the write")
    first = case.history[start][1]
    case.check("the write closes the shunt again, pump off", first.hold and first.shunt and first.pre
               and not first.cp_en)
    case.check("on the preset band", case.outputs.band == band, f"band {case.outputs.band}")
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
        precharge = pre_run(case.outputs_after_start(), start + 1)
        case.check(f"pre for {PRECHARGE_PERIODS} periods from the write", precharge == PRECHARGE_PERIODS,
                   f"{precharge} periods")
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
