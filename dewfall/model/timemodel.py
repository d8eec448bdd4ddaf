"""Cycle-by-cycle time model of the analog loop, one reference period a call."""

import bisect
import copy
import math
from math import expm1

import numpy as np

from dewfall.model.signals import HSEL, N_OF_NSEL, NSEL, Controls, Period

TAP_NAMES = {code: name for name, code in HSEL.items()}
SETTLE_DECADES = math.log(100.0)   # the buffer bench times a hold step to 1 % of its size
# The filter's shunt across R1, closed by the logic while the buffer holds: the middle of its
# 400 to 800 Ohm budget, as no bench measures the path yet.
SHUNT_R = 600.0
F_FLOOR = 1e6                      # Hz
NEWTON_TOL = 1e-7                  # ring cycles

IDLE, UP, DN, BOTH = 0, 1, 2, 3


class Filter:
    """The loop filter on vctrl in modal form.

    States are vctrl, C1's voltage and, where the comparators' branch is there, its capacitor's
    voltage. The network is capacitors joined by resistors, so its matrix is similar to a
    symmetric one: every mode is a real exponential, and one of them (the total charge) is a pure
    integrator.
    """

    def __init__(self, parts):
        if parts.r1 <= 0:
            raise ValueError(f"filter with R1 = {parts.r1} cannot be modelled")
        c_node = parts.c2 + parts.c_extra
        caps = [c_node, parts.c1]
        conductances = [(0, 1, 1.0 / parts.r1)]
        if parts.c_branch > 0 and parts.r_branch > 0:
            caps.append(parts.c_branch)
            conductances.append((0, 2, 1.0 / parts.r_branch))
        elif parts.c_branch > 0:
            caps[0] += parts.c_branch
        if min(caps) <= 0:
            raise ValueError(f"filter with capacitors {caps} cannot be modelled")
        size = len(caps)
        g = np.zeros((size, size))
        for a, b, conductance in conductances:
            g[a, a] += conductance
            g[b, b] += conductance
            g[a, b] -= conductance
            g[b, a] -= conductance
        root = np.sqrt(np.array(caps))
        lam, u = np.linalg.eigh(-g / np.outer(root, root))
        lam[np.abs(lam) < 1e-9 * np.max(np.abs(lam))] = 0.0
        self.caps = caps
        self.taus = [parts.r1 * parts.c1] + ([parts.r_branch * parts.c_branch] if size == 3 else [])
        self.to_states = u / root[:, None]            # x = to_states @ z
        self.to_modes = u.T * root[None, :]           # z = to_modes @ x
        self.lam = [float(value) for value in lam]
        self.gain = [float(value) for value in self.to_modes[:, 0] / caps[0]]   # input current into mode
        self.weight = [float(value) for value in self.to_states[0]]             # mode into vctrl

    def modes(self, states):
        return [float(value) for value in self.to_modes @ np.asarray(states, dtype=float)]

    def states(self, modes):
        return [float(value) for value in self.to_states @ np.asarray(modes, dtype=float)]


class Oscillator:
    """f(band, vctrl, temperature) of the tuning table, as a quadratic in vctrl for each band and
    table temperature, blended linearly in temperature exactly as params.Tuning does."""

    def __init__(self, tuning):
        self.tuning = tuning
        self.temps = list(tuning.temps)
        lo, hi = tuning.volts[0], tuning.volts[-1]
        mid = 0.5 * (lo + hi)
        self.lo, self.hi = lo, hi
        self.coefficients = {}
        for band in tuning.bands:
            rows = []
            for temp in self.temps:
                values = [tuning.f(band, v, temp) for v in (lo, mid, hi)]
                rows.append([float(c) for c in np.polyfit([lo, mid, hi], values, 2)])
            self.coefficients[band] = rows
        self._key = None

    def select(self, band, temp):
        """Sets the band and temperature that f() evaluates."""
        if (band, temp) == self._key:
            return
        if band not in self.coefficients:
            raise ValueError(f"band {band} is not in the tuning table ({self.tuning.bands})")
        rows = self.coefficients[band]
        temps = self.temps
        if len(temps) == 1:
            a2, a1, a0 = rows[0]
        else:
            i = min(max(bisect.bisect_left(temps, temp) - 1, 0), len(temps) - 2)
            w = (temp - temps[i]) / (temps[i + 1] - temps[i])
            a2, a1, a0 = [(1 - w) * x + w * y for x, y in zip(rows[i], rows[i + 1])]
        lo, hi = self.lo, self.hi
        self.a2, self.a1, self.a0 = a2, a1, a0
        self.f_lo = (a2 * lo + a1) * lo + a0
        self.f_hi = (a2 * hi + a1) * hi + a0
        self.slope_lo = 2 * a2 * lo + a1
        self.slope_hi = 2 * a2 * hi + a1
        self._key = (band, temp)

    def f(self, v):
        if v < self.lo:
            f = self.f_lo + self.slope_lo * (v - self.lo)
        elif v > self.hi:
            f = self.f_hi + self.slope_hi * (v - self.hi)
        else:
            f = (self.a2 * v + self.a1) * v + self.a0
        # the end slope can take f below zero far under the table; the ring never stops
        return f if f > F_FLOOR else F_FLOOR


class Plant:
    """The analog loop around the logic: PFD, pump, filter, hold buffer, ring, dividers,
    comparators and sampler, advanced one reference period a call by period(controls).

    The filter is solved exactly for piecewise-constant current. The pump's currents are taken at
    vctrl at the period's start, and neither drives vctrl past its rail. The ring's cycles over
    a segment are f at the segment's mean vctrl times its length, which is exact where f is
    linear in vctrl. The divider counts by the ratio on nsel; n is the ratio that start_phase
    sets the count for. A period's phase_error is NaN where the PFD was held at its ref edge or
    there was no ref edge.

    temp is a number or a function of time (C). The reference runs at f_ref (default
    parts.f_ref) with Gaussian edge jitter of rms `jitter` from a seeded generator; ref_stuck =
    ("high" or "low", t) stops its edges from t on, after which periods go on at 1/parts.f_ref
    with no edge. hold_settle is the buffer's settling time to 1 % of a hold step. In hold, C1
    follows vctrl through R1, and through R1 beside r_shunt while the logic closes the shunt;
    the logic never closes it with the pump on, and a period that asks for that is refused.
    offset_above and offset_below default to parts.comparator_offset. vctrl starts at 0 V
    (power-up) unless given, with C1 and the branch at the same voltage.
    """

    def __init__(self, parts, n, temp=None, f_ref=None, jitter=0.0, seed=1, ref_stuck=None,
                 hold_settle=18e-9, offset_above=None, offset_below=None, vctrl=0.0, t_start=0.0,
                 r_shunt=SHUNT_R):
        if n not in N_OF_NSEL.values():
            raise ValueError(f"N = {n} is not one of {sorted(N_OF_NSEL.values())}")
        if ref_stuck is not None and ref_stuck[0] not in ("high", "low"):
            raise ValueError(f"ref_stuck {ref_stuck!r}: level must be 'high' or 'low'")
        self.parts = parts
        self.n = n
        self.filter = Filter(parts)
        self.osc = Oscillator(parts.tuning)
        self.temp = parts.temp if temp is None else temp
        self.t_ref = 1.0 / (parts.f_ref if f_ref is None else f_ref)
        self.t_nominal = 1.0 / parts.f_ref
        self.jitter = jitter
        self.rng = np.random.default_rng(seed)
        self.ref_stuck = ref_stuck
        self.hold_tau = hold_settle / SETTLE_DECADES
        if not r_shunt > 0:
            raise ValueError(f"shunt of {r_shunt} Ohm cannot be modelled")
        self.taus_open = list(self.filter.taus)
        self.taus_shunt = [parts.r1 * r_shunt / (parts.r1 + r_shunt) * parts.c1] + self.taus_open[1:]
        self.hold_taus = self.taus_open
        self.taps = {"vlo": parts.vlo, "vmid": parts.vmid, "vhi": parts.vhi}
        offset = parts.comparator_offset
        self.limit_above = parts.vhi + (offset if offset_above is None else offset_above)
        self.limit_below = parts.vlo - (offset if offset_below is None else offset_below)
        self.lam, self.gain, self.weight = self.filter.lam, self.filter.gain, self.filter.weight
        self.icp_table = ([float(v) for v in parts.icp_volts], [float(i) for i in parts.icp_up],
                          [float(i) for i in parts.icp_dn])

        # filter, held in modal form while the pump drives it and as node voltages in hold
        self.held = False
        self.z = self.filter.modes([vctrl] * len(self.filter.caps))
        self.x = None
        self.v = vctrl

        # reference
        self.edge_index = 0
        self.t = t_start
        self.t_first = t_start
        self.edge_now = self._edge_alive(t_start)

        # PFD, sampler, comparators
        self.state = IDLE
        self.since = 0.0
        self.reset_end = math.inf
        self.pfd_held = True
        self.sample = False
        self.above = False
        self.below = False

        # dividers: the counter's ring cycles to its next edge, edges on their way to the PFD
        self.div_held = True
        self.remaining = float(n)
        self.pending = []
        self.charge = 0.0

    # ---------------------------------------------------------------- state

    @property
    def vctrl(self):
        return self.v

    def _vctrl_of_state(self):
        if self.held:
            return self.x[0]
        v = 0.0
        for weight, z in zip(self.weight, self.z):
            v += weight * z
        return v

    def voltages(self):
        """Node voltages: vctrl, C1 and (where there is one) the branch capacitor."""
        return list(self.x) if self.held else self.filter.states(self.z)

    def set_voltages(self, vctrl, v_c1=None, v_branch=None):
        x = [vctrl, vctrl if v_c1 is None else v_c1]
        if len(self.filter.caps) == 3:
            x.append(vctrl if v_branch is None else v_branch)
        if self.held:
            self.x = x
        else:
            self.z = self.filter.modes(x)
        self.v = vctrl

    def start_phase(self, error, band):
        """Runs the divider so that its next edge reaches the PFD `error` seconds after the next
        ref edge (negative: before it, the PFD then waits in DN), with vctrl and band as they
        stand. The count is set from f at the present vctrl; the period that follows shows the
        small difference that the pump's first pulse makes."""
        n = self.n
        self.osc.select(band, self._temp_at(self.t))
        f = self.osc.f(self.vctrl)
        if not abs(error - self.parts.div_latency) * f < n:
            raise ValueError(f"start error {error} s is more than a divided period")
        lead = error - self.parts.div_latency
        self.div_held = False
        self.pfd_held = False
        self.pending = []
        self.reset_end = math.inf
        self.state = IDLE
        if lead > 0:
            self.remaining = lead * f
        else:
            self.remaining = n + lead * f
            if error >= 0:
                self.pending = [self.t + error]
        if error < 0:
            self.state, self.since = DN, self.t + error

    # ---------------------------------------------------------------- reference

    def _edge_alive(self, t):
        return self.ref_stuck is None or t < self.ref_stuck[1]

    def _next_boundary(self):
        """(time, edge) of the next period's start."""
        if self.edge_now:
            nominal = self.t_first + (self.edge_index + 1) * self.t_ref
            if self._edge_alive(nominal):
                jitter = self.rng.normal(0.0, self.jitter) if self.jitter > 0 else 0.0
                return nominal + jitter, True
        return self.t + self.t_nominal, False

    def _icp(self, v, boost):
        """parts.icp without numpy's overhead: linear between points, held beyond them."""
        volts, ups, dns = self.icp_table
        scale = self.parts.boost_ratio if boost else 1.0
        if v <= volts[0]:
            return scale * ups[0], scale * dns[0]
        if v >= volts[-1]:
            return scale * ups[-1], scale * dns[-1]
        k = bisect.bisect_right(volts, v) - 1
        w = (v - volts[k]) / (volts[k + 1] - volts[k])
        return (scale * (ups[k] + w * (ups[k + 1] - ups[k])),
                scale * (dns[k] + w * (dns[k + 1] - dns[k])))

    def _temp_at(self, t):
        return self.temp(t) if callable(self.temp) else self.temp

    # ---------------------------------------------------------------- filter segments

    def _advance(self, s, current):
        """(new state, vctrl at the end, integral of vctrl) after s seconds at `current`."""
        if self.held:
            return self._advance_held(s)
        z_new = []
        v_end = 0.0
        v_int = 0.0
        for lam, gain, weight, zm in zip(self.lam, self.gain, self.weight, self.z):
            drive = gain * current
            x = lam * s
            if -1e-4 < x < 1e-4:
                e = 1.0 + x + 0.5 * x * x
                p = s * (1.0 + 0.5 * x + x * x / 6.0)
                q = s * s * (0.5 + x / 6.0 + x * x / 24.0)
            else:
                em1 = expm1(x)
                e = em1 + 1.0
                p = em1 / lam
                q = (p - s) / lam
            zz = e * zm + p * drive
            z_new.append(zz)
            v_end += weight * zz
            v_int += weight * (p * zm + q * drive)
        return z_new, v_end, v_int

    def _advance_held(self, s):
        # The buffer sets vctrl as a first-order step to the tap; C1 and the branch follow it
        # through their own resistors.
        tap = self.hold_tap
        a = 1.0 / self.hold_tau
        u0 = self.x[0] - tap
        decay = math.exp(-a * s)
        x_new = [tap + u0 * decay]
        for k, tau in enumerate(self.hold_taus, start=1):
            b = 1.0 / tau
            uk = self.x[k] - tap
            decay_b = math.exp(-b * s)
            if abs(b - a) < 1e-6 * a:
                follow = u0 * b * s * decay
            else:
                follow = u0 * b / (b - a) * (decay - decay_b)
            x_new.append(tap + uk * decay_b + follow)
        return x_new, x_new[0], tap * s + u0 * (1.0 - decay) / a

    def _commit(self, state, v_end):
        if self.held:
            self.x = state
        else:
            self.z = state
        self.v = v_end

    # ---------------------------------------------------------------- PFD

    def _pulse_ends(self, t, start):
        """The single-state pulse that began at `start` ends at t: the sampler reads it."""
        self.sample = (t - start) > self.parts.sampler_threshold

    def _ref_edge(self, t):
        if self.pfd_held:
            return math.nan
        if self.state == IDLE:
            self.state, self.since = UP, t
            return None
        if self.state == DN:
            self._pulse_ends(t, self.since)
            error = self.since - t
            self.state, self.reset_end = BOTH, t + self.parts.pfd_reset
            return error
        if self.state == UP:
            self.slips += 1
            return None
        return math.nan          # lost in the reset pulse

    def _div_edge(self, t):
        if self.pfd_held:
            return
        if self.state == IDLE:
            self.state, self.since = DN, t
        elif self.state == UP:
            self._pulse_ends(t, self.since)
            if self.error is None:
                self.error = t - self.since
            self.state, self.reset_end = BOTH, t + self.parts.pfd_reset
        elif self.state == DN:
            self.slips += 1

    # ---------------------------------------------------------------- one period

    def period(self, controls: Controls) -> Period:
        t0 = self.t
        t1, edge_next = self._next_boundary()
        ref_edge = self.edge_now
        if controls.nsel not in N_OF_NSEL or controls.hsel not in TAP_NAMES:
            raise ValueError(f"nsel {controls.nsel} or hsel {controls.hsel} selects nothing")
        if controls.shunt and not controls.hold:
            raise ValueError("the shunt across R1 is closed with the buffer not holding")
        n = N_OF_NSEL[controls.nsel]
        self.slips = 0
        self.error = math.nan

        # the ref edge that opens the period meets the PFD before the logic's new outputs
        if ref_edge:
            self.error = self._ref_edge(t0)

        # the logic's outputs for this period
        if controls.pfd_rst:
            self.state, self.reset_end = IDLE, math.inf
            self.error = math.nan
        self.pfd_held = controls.pfd_rst
        if controls.div_rst:
            self.div_held = True
        elif self.div_held:
            self.div_held = False
            self.remaining = float(n)
        if controls.hold != self.held:
            if controls.hold:
                self.x = self.filter.states(self.z)
            else:
                self.z = self.filter.modes(self.x)
            self.held = controls.hold
            self.v = self._vctrl_of_state()
        if controls.hold:
            self.hold_tap = self.taps[TAP_NAMES[controls.hsel]]
            self.hold_taus = self.taus_shunt if controls.shunt else self.taus_open
        temp = self._temp_at(0.5 * (t0 + t1))
        self.osc.select(controls.band, temp)
        f_of = self.osc.f

        # pump currents at this period's vctrl
        v = self.vctrl
        if controls.cp_en and not controls.hold:
            up, dn = self._icp(v, controls.boost)
            # the pump cannot drive vctrl past a rail
            if v >= self.parts.vdd:
                up = 0.0
            if v <= 0.0:
                dn = 0.0
        else:
            up = dn = 0.0
        leakage = self.parts.leakage
        drive = {IDLE: 0.0, UP: up, DN: -dn, BOTH: up - dn}

        t_compare = t0 + 0.5 * self.t_ref if ref_edge else math.inf
        div_edges = []
        cycles_total = 0.0
        charge = 0.0
        t = t0
        while True:
            t_next = min(t1, t_compare, self.reset_end, self.pending[0] if self.pending else math.inf)
            pump = drive[self.state]
            current = pump - leakage
            s = t_next - t
            if s > 0:
                if self.div_held:
                    state, v_end, v_int = self._advance(s, current)
                    cycles, crossed = f_of(v_int / s) * s, False
                else:
                    s, state, v_end, cycles, crossed = self._segment(s, current, f_of)
                self._commit(state, v_end)
                cycles_total += cycles
                charge += pump * s
                if crossed:
                    t += s
                    self.remaining = float(n)
                    self.pending.append(t + self.parts.div_latency)
                    continue
                if not self.div_held:
                    self.remaining -= cycles
            t = t_next
            if t >= t1:
                break
            if t == t_compare:
                v = self.vctrl
                self.above = v > self.limit_above
                self.below = v < self.limit_below
                t_compare = math.inf
            elif t == self.reset_end:
                self.state, self.reset_end = IDLE, math.inf
            else:
                self.pending.pop(0)
                div_edges.append(t)
                self._div_edge(t)

        if self.state in (UP, DN) and t1 - self.since > self.parts.sampler_threshold:
            self.sample = True
        if self.error is None:
            self.error = t1 - self.since       # no divided edge this period: at least this late
        self.charge = charge
        self.t = t1
        self.edge_now = edge_next
        if edge_next:
            self.edge_index += 1
        return Period(t_start=t0, ref_edge=ref_edge, div_edges=tuple(div_edges), above=self.above,
                      below=self.below, lock_sample=self.sample, phase_error=self.error,
                      vctrl=self.vctrl, f_osc=cycles_total / (t1 - t0), slips=self.slips, temp=temp)

    def _segment(self, s_max, current, f_of):
        """A segment of at most s_max with the counter running: it ends early where the
        counter's remaining cycles run out. Returns (length, state, vctrl at its end, cycles,
        crossed)."""
        target = self.remaining
        s = target / f_of(self.vctrl)
        if s >= s_max:
            state, v_end, v_int = self._advance(s_max, current)
            cycles = f_of(v_int / s_max) * s_max
            if cycles < target:
                return s_max, state, v_end, cycles, False
            s = s_max
        else:
            state, v_end, v_int = self._advance(s, current)
            cycles = f_of(v_int / s) * s if s > 0 else 0.0
        for _ in range(8):
            error = cycles - target
            if s == s_max and error < 0:
                return s, state, v_end, cycles, False
            if -NEWTON_TOL < error < NEWTON_TOL:
                break
            step = error / f_of(v_end)
            s = min(max(s - step, 0.0), s_max)
            state, v_end, v_int = self._advance(s, current)
            cycles = f_of(v_int / s) * s if s > 0 else 0.0
            if -1e-4 < error < 1e-4 and s < s_max:
                # Newton converges quadratically: one step from here is well inside the tolerance
                break
        if s == s_max and cycles < target:
            return s, state, v_end, cycles, False
        return s, state, v_end, target, True


# ---------------------------------------------------------------- phase response

def phase_response(parts, band, n, v_start, v_c1, phase_start, cycles):
    """Phase error (s, divided edge late: > 0) at each of `cycles` ref edges, pump on, band fixed
    and no logic, from vctrl = v_start, C1 at v_c1, and a first error of phase_start.

    The divider's count is trimmed so that the first error is phase_start exactly, though the
    pump's first pulse moves the ring while it runs.
    """
    t_ref = 1.0 / parts.f_ref
    if not -0.9 * t_ref < phase_start < 0.9 * t_ref:
        raise ValueError(f"start phase {phase_start} s is not within a reference period")
    if cycles < 1:
        raise ValueError(f"cycles = {cycles}")
    controls = Controls(band=band, cp_en=True, hold=False, div_rst=False, pfd_rst=False,
                        nsel=NSEL[n])
    plant = Plant(parts, n, vctrl=v_start)
    plant.set_voltages(v_start, v_c1)

    aim = phase_start
    for _ in range(6):
        trial = copy.deepcopy(plant)
        trial.start_phase(aim, band)
        first = trial.period(controls).phase_error
        if abs(first - phase_start) < 1e-16:
            break
        aim += phase_start - first
    plant.start_phase(aim, band)
    return np.array([plant.period(controls).phase_error for _ in range(cycles)])
