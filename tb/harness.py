"""The logic bench's closed loop: time model, RTL and Python reference."""

from cocotb.triggers import ReadOnly, Timer

from dewfall.model.ctrl import CTRL, STATUS
from dewfall.model.signals import Controls

FS = 1e15
START_FS = 10_000_000          # plant time 0 is 10 ns into the simulation
RESET_FS = 2_000_000
FIELDS = ("band", "boost", "cp_en", "hold", "shunt", "pre", "hsel", "div_rst", "pfd_rst", "nsel",
          "lock", "lol", "cal_fail")


def fs(t):
    return START_FS + int(round(t * FS))


class Unknown(ValueError):
    pass


def read(signal):
    value = signal.value
    if not value.is_resolvable:
        raise Unknown(f"{signal._name} = {value}")
    return int(value)


class Loop:
    """Plant, RTL and reference in one loop; step() runs one reference period.

    The plant runs on the RTL's outputs, and its Period is played into the RTL as edges:
    div_clk's rising edges at the period's div_edges (falling half a divided period later),
    ref's falling edge half a reference period after the opening edge, the comparators and the
    sampler after that, and the rising ref edge that opens the next period (none while the
    reference is stuck). The reference model plays the same Period, and a period after which
    any output or the status word differs from the RTL's is counted as a mismatch.
    """

    def __init__(self, dut, plant, controller, log, stuck_level=None):
        self.dut = dut
        self.plant = plant
        self.ctrl = controller
        self.log = log
        self.stuck_level = stuck_level
        self.half = 0.5 * plant.t_ref
        self.n = plant.n
        self.now = 0
        self.mismatches = 0
        self.periods = 0
        self.controls = None
        self.expected = None
        self.div_fall = None
        self.release_write = False

    # ---------------------------------------------------------------- simulation time

    async def _at(self, when):
        if when > self.now:
            await Timer(when - self.now, unit="fs")
            self.now = when
        elif when < self.now:
            raise RuntimeError(f"event at {when} fs is behind the simulation ({self.now} fs)")

    def _bus(self, address, value=0, write=False):
        self.dut.reg_wr.value = int(write)
        self.dut.reg_addr.value = address
        self.dut.reg_wdata.value = value

    async def start(self):
        """Reset, then the first rising edge with the settings written; outputs for period 0."""
        dut = self.dut
        dut.clk_ref.value = 0
        dut.div_clk.value = 0
        dut.rst_n.value = 0
        dut.above.value = 0
        dut.below.value = 0
        dut.lock_sample.value = 0
        self._bus(STATUS)
        await self._at(RESET_FS)
        dut.rst_n.value = 1
        self._bus(CTRL, self.ctrl.settings, write=True)
        self.expected = self.ctrl.clock(None)
        await self._at(START_FS)
        dut.clk_ref.value = 1
        self.release_write = True
        await self._compare(CTRL)
        return self.controls

    # ---------------------------------------------------------------- one period

    async def step(self, write=None, reset=False):
        """One reference period: returns (Period, the outputs that stand for the next one)."""
        dut = self.dut
        period = self.plant.period(self.controls)
        ref_next = self.plant.edge_now
        fall = period.ref_edge and not (self.stuck_level == "high" and not ref_next)
        if reset:
            self.ctrl.reset()
            write = (CTRL, self.ctrl.settings)
        if write is not None and not ref_next:
            raise RuntimeError("a register write needs a ref edge to close the period")
        if write is not None and not reset:
            self.ctrl.write(*write)
        self.expected = self.ctrl.clock(period, ref_next=ref_next, ref_fall=fall)

        start = fs(period.t_start)
        stop = fs(self.plant.t)
        t_fall = period.t_start + self.half
        fall_fs = fs(t_fall)
        events = []
        if self.release_write:
            events.append((start + 1, 0, "release"))
            self.release_write = False

        # divided clock: rising edges in the reference's order, falling half a divided period later
        rises = []
        for t in period.div_edges:
            d = fs(t)
            if t < t_fall:
                d = min(d, fall_fs - 1)
            else:
                d = max(d, fall_fs + 1)
            d = min(max(d, start + 2, rises[-1] + 2 if rises else 0), stop - 3)
            rises.append(d)
        half_div = max(2, int(round(0.5 * self.n / max(period.f_osc, 1e6) * FS)))
        if self.div_fall is not None:
            when = self.div_fall
            if rises:
                when = min(when, rises[0] - 1)
            if when < stop:
                events.append((max(when, start + 1), 1, "div_fall"))
                self.div_fall = None
            else:
                self.div_fall = when
        for k, d in enumerate(rises):
            events.append((d, 2, "div_rise"))
            when = d + half_div
            if k + 1 < len(rises):
                when = min(when, rises[k + 1] - 1)
            if when < stop:
                events.append((when, 1, "div_fall"))
            else:
                self.div_fall = when

        if fall:
            events.append((fall_fs, 0, "ref_fall"))
        events.append((min(fall_fs + 1, stop - 3), 3, "inputs"))
        if write is not None:
            events.append((min(fall_fs + 2, stop - 3), 4, "write"))
        if reset:
            last = max(when for when, _, _ in events)
            if last + 2 >= stop:
                raise RuntimeError("no room for the reset pulse before the ref edge")
            events.append((last + 1, 5, "reset"))
            events.append((last + 2, 6, "release_reset"))

        for when, _, what in sorted(events):
            await self._at(when)
            if what == "div_rise":
                dut.div_clk.value = 1
            elif what == "div_fall":
                dut.div_clk.value = 0
            elif what == "ref_fall":
                dut.clk_ref.value = 0
            elif what == "inputs":
                dut.above.value = int(period.above)
                dut.below.value = int(period.below)
                dut.lock_sample.value = int(period.lock_sample)
            elif what == "write":
                self._bus(write[0], write[1], write=True)
            elif what == "release":
                self._bus(STATUS)
            elif what == "reset":
                dut.rst_n.value = 0
            elif what == "release_reset":
                dut.rst_n.value = 1

        await self._at(stop)
        address = STATUS
        if ref_next:
            dut.clk_ref.value = 1
            if write is not None:
                address = write[0]
                self.release_write = True
        await self._compare(address)
        self.periods += 1
        return period, self.controls

    async def _compare(self, address):
        await ReadOnly()
        dut = self.dut
        try:
            got = Controls(band=read(dut.band), boost=bool(read(dut.boost)), cp_en=bool(read(dut.cp_en)),
                           hold=bool(read(dut.hold)), shunt=bool(read(dut.shunt)), pre=bool(read(dut.pre)),
                           hsel=read(dut.hsel), div_rst=bool(read(dut.div_rst)),
                           pfd_rst=bool(read(dut.pfd_rst)), nsel=read(dut.nsel), lock=bool(read(dut.lock)),
                           lol=bool(read(dut.lol)), cal_fail=bool(read(dut.cal_fail)))
            rdata = read(dut.reg_rdata)
        except Unknown as error:
            self.mismatches += 1
            self.log(f"period {self.periods}: unknown output {error}")
            self.controls = self.expected
            return
        self.controls = got
        wrong = [f"{name} rtl {getattr(got, name)} ref {getattr(self.expected, name)}"
                 for name in FIELDS if getattr(got, name) != getattr(self.expected, name)]
        expected_rdata = self.ctrl.read(address)
        if rdata != expected_rdata:
            wrong.append(f"reg_rdata[{address}] rtl {rdata:#06x} ref {expected_rdata:#06x}")
        if wrong:
            self.mismatches += 1
            if self.mismatches <= 5:
                self.log(f"period {self.periods} (t = {(self.now - START_FS) / FS * 1e9:.3f} ns): "
                         "RTL and reference differ: " + ", ".join(wrong))
