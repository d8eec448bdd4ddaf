"""Python reference of the control logic, flop for flop with rtl/dewfall_ctrl.sv."""

from dewfall.model.signals import NSEL, Controls

# modes (CTRL[1:0])
PRESET, SEARCH, TRACK, HOLD = 0, 1, 2, 3
MODES = {"preset": PRESET, "search": SEARCH, "track": TRACK, "hold": HOLD}

# sequencer states
PRECHARGE, BITS, VERIFY, LOWCHECK, HANDOVER, RUN, PARK = range(7)
STATE_NAMES = ("precharge", "search", "verify", "lowcheck", "handover", "run", "park")

# ladder taps (hsel)
VMID, VHI, VLO = 0, 1, 2

# register addresses
CTRL, STATUS = 0, 1

# counts, in reference periods unless named otherwise
PRECHARGE_CYCLES = 50     # 200 ns: the buffer brings vctrl up from 0 V to vmid
SETTLE_CYCLES = 29        # 116 ns: the buffer moves vctrl to vhi or vlo
WINDOW = 8                # reference periods of a count
DECIDE = WINDOW + 2       # the count's flag crosses two flops
HOLD_CYCLES = 75          # 300 ns: lock held and loss of lock ignored after a band step
BLANK_CYCLES = 250        # 1 us: no tracking after a band step
TRACK_SAMPLES = 4
LOCK_CYCLES = 16
LOL_HIGH = 64
WATCHDOG = 4              # divided edges with clk_ref at one level

RESET_CTRL = SEARCH | NSEL[20] << 2 | 8 << 4


def bin2gray(value):
    return value ^ (value >> 1)


def gray2bin(value):
    value ^= value >> 2
    value ^= value >> 1
    return value


def ctrl_word(mode="search", n=20, preset_band=8, boost=False):
    """The CTRL register's value for these settings."""
    if not 0 <= preset_band <= 15:
        raise ValueError(f"preset band {preset_band} is not a 4-bit code")
    return MODES[mode] | NSEL[n] << 2 | preset_band << 4 | int(bool(boost)) << 8


class Controller:
    """The logic's reference model: Controller(n, mode, preset_band, boost, f_ref).

    The settings are written to CTRL at the first rising edge after reset, as a system would
    do; the RTL's testbench makes the same write. clock(None) resets the logic and plays that
    first edge; clock(period) then plays the period that just ended and the edge that closes
    it, and returns the outputs that stand for the next period.
    """

    def __init__(self, n=20, mode="search", preset_band=8, boost=False, f_ref=250e6):
        self.settings = ctrl_word(mode, n, preset_band, boost)
        self.half = 0.5 / f_ref
        self._reset()

    # ---------------------------------------------------------------- bus

    def write(self, address, value):
        """A register write, made at the next rising ref edge."""
        self.pending = (address & 3, value & 0xFFFF)

    def set_mode(self, mode, n=None, preset_band=None, boost=None):
        """Writes CTRL with one or more fields changed."""
        word = self.ctrl
        if mode is not None:
            word = (word & ~3) | MODES[mode]
        if n is not None:
            word = (word & ~0xC) | NSEL[n] << 2
        if preset_band is not None:
            word = (word & ~0xF0) | (preset_band & 15) << 4
        if boost is not None:
            word = (word & ~0x100) | int(bool(boost)) << 8
        self.write(CTRL, word)
        return word

    def read(self, address):
        if address == CTRL:
            return self.ctrl
        if address == STATUS:
            lost = self.ref_lost
            return ((self.lock and not lost) | (self.lol or lost) << 1 | self.cal_fail << 2
                    | lost << 3 | self.state << 4 | self.band << 8)
        return 0

    def reset(self):
        """rst_n pulsed low before the next rising edge; the settings are written again at that
        edge."""
        self.reset_pending = True

    # ---------------------------------------------------------------- state

    def _reset(self):
        # regs
        self.ctrl = RESET_CTRL
        self.pending = (CTRL, self.settings)
        self.reset_pending = False
        # seq
        self.state = PRECHARGE
        self.tmr = 0
        self.do_search = True
        self.band = 8
        self.hold = True
        self.shunt = True
        self.pre = True
        self.hsel = VMID
        self.cp_en = False
        self.div_rst = True
        self.pfd_rst = True
        self.boost = False
        self.lol = False
        self.cal_fail = False
        # band_search: ref side
        self.acc = 0
        self.bit = 3
        self.sync1 = False
        self.sync2 = False
        # band_search: divided-clock side
        self.count = 0
        self.gray = 0
        self.fast = False
        # band_track
        self.up_cnt = 0
        self.dn_cnt = 0
        self.hold_tmr = 0
        self.blank_tmr = 0
        # lock_det: ref side
        self.lock = False
        self.lock_cnt = 0
        self.hi_cnt = 0
        self.arm = False
        self.lost1 = False
        self.lost2 = False
        # lock_det: falling-edge side
        self.g1 = 0
        self.g2 = 0
        self.base = 0
        self.wcnt = 0
        self.slip = False
        # lock_det: divided-clock side (watchdog)
        self.ref_high = False
        self.low_cnt = 0
        self.high_cnt = 0
        self.wd = False

    @property
    def mode(self):
        return self.ctrl & 3

    @property
    def nsel(self):
        return (self.ctrl >> 2) & 3

    @property
    def state_name(self):
        return STATE_NAMES[self.state]

    @property
    def ref_lost(self):
        return self.wd or self.lost2

    def controls(self):
        lost = self.ref_lost
        return Controls(band=self.band, boost=self.boost and not lost, cp_en=self.cp_en and not lost,
                        hold=self.hold or lost, hsel=VMID if lost else self.hsel,
                        shunt=self.shunt or lost, pre=self.pre,
                        div_rst=self.div_rst, pfd_rst=self.pfd_rst, nsel=self.nsel,
                        lock=self.lock and not lost, lol=self.lol or lost, cal_fail=self.cal_fail)

    # ---------------------------------------------------------------- one period

    def clock(self, period, ref_next=True, ref_fall=None):
        """Plays `period` (None: reset) and the rising edge that closes it, if ref_next; the
        falling edge is there when ref_fall, by default when the period opened with an edge.

        The events go in the order the RTL sees them: the divided edges, ref's falling edge half
        a reference period after the period opened, and the closing rising edge. Each edge
        updates every register from the values it had before the edge, as the RTL's
        non-blocking assignments do. With a reference other than 250 MHz, give the Controller
        its f_ref; with a reference that stops, pass ref_next (Plant.edge_now)."""
        if period is None:
            self._reset()
            self._rise(False, False, False)
            return self.controls()

        fall = period.ref_edge if ref_fall is None else ref_fall
        t_fall = period.t_start + self.half
        edges = period.div_edges
        if self.div_rst:
            edges = ()
        for t in edges:
            if fall and t >= t_fall:
                self._fall()
                fall = False
            self._div_edge()
        if fall:
            self._fall()
        if self.reset_pending:
            self._reset()
        if ref_next:
            self._rise(period.above, period.below, period.lock_sample)
        return self.controls()

    def _div_edge(self):
        # watchdog: divided edges counted at one ref level, the other count held clear
        if self.ref_high:
            self.low_cnt = 0
            self.high_cnt = min(self.high_cnt + 1, WATCHDOG)
        else:
            self.high_cnt = 0
            self.low_cnt = min(self.low_cnt + 1, WATCHDOG)
        self.wd = self.low_cnt == WATCHDOG or self.high_cnt == WATCHDOG

        # the search's count, Gray coded for the slip window
        self.fast = self.fast or self.count == WINDOW - 1
        self.count = (self.count + 1) & 15
        self.gray = bin2gray(self.count)

    def _fall(self):
        self.ref_high = False
        if not self.div_rst:
            self.high_cnt = 0
        current = gray2bin(self.g2)
        self.g1, self.g2 = self.gray, self.g1
        self.slip = False
        if not self.arm:
            self.wcnt = 0
        elif self.wcnt == 0:
            self.base = current
            self.wcnt = 1
        elif self.wcnt == WINDOW:
            self.slip = ((current - self.base) & 15) != WINDOW
            self.base = current
            self.wcnt = 1
        else:
            self.wcnt += 1

    def _rise(self, above, below, lock_sample):
        self.ref_high = True
        self.low_cnt = 0
        # ---- regs
        write = self.pending
        self.pending = None
        wr_ctrl = write is not None and write[0] == CTRL
        w_value = write[1] if wr_ctrl else self.ctrl
        w_mode, w_nsel, w_preset = w_value & 3, (w_value >> 2) & 3, (w_value >> 4) & 15
        running = self.state == RUN
        n_change = wr_ctrl and running and w_nsel != self.nsel
        restart = wr_ctrl and not (running and w_mode in (TRACK, HOLD) and not n_change)
        mode = self.mode
        tracking = mode in (SEARCH, TRACK)
        boost_en = bool(self.ctrl & 0x100)
        ref_lost = self.ref_lost
        band = self.band
        in_hold = self.hold_tmr != 0

        # ---- band_track
        up = above and band != 15
        dn = below and band != 0
        if not running:
            step_up = step_dn = False
            up_cnt = dn_cnt = hold_tmr = blank_tmr = 0
        else:
            armed = tracking and self.blank_tmr == 0
            step_up = armed and up and self.up_cnt == TRACK_SAMPLES - 1
            step_dn = armed and not step_up and dn and self.dn_cnt == TRACK_SAMPLES - 1
            step = step_up or step_dn
            hold_tmr = HOLD_CYCLES if step else max(self.hold_tmr - 1, 0)
            blank_tmr = BLANK_CYCLES if step else max(self.blank_tmr - 1, 0)
            if step or not armed:
                up_cnt = dn_cnt = 0
            else:
                up_cnt = self.up_cnt + 1 if up else 0
                dn_cnt = self.dn_cnt + 1 if dn else 0

        # ---- lock_det
        out_of_window = up or dn
        good = not out_of_window and not lock_sample
        lol_event = running and self.lock and not in_hold and (
            (lock_sample and self.hi_cnt == LOL_HIGH - 1) or self.slip)
        lock_set = running and not self.lock and not in_hold and good and self.lock_cnt == LOCK_CYCLES - 1
        if not running or restart or ref_lost or lol_event:
            lock = False
        else:
            lock = self.lock or lock_set
        lock_cnt = self.lock_cnt + 1 if running and not in_hold and not self.lock and good and not lock_set else 0
        hi_cnt = (self.hi_cnt + 1) % LOL_HIGH if running and self.lock and not in_hold and lock_sample else 0
        arm = running and self.lock and not in_hold
        if self.wd:
            lost1 = lost2 = True
        else:
            lost1, lost2 = False, self.lost1

        # ---- band_search: the flag through two flops, the code one bit at a time
        fast = self.sync2
        trial = self.acc | 1 << self.bit
        result = self.acc if fast else trial
        sync1, sync2 = self.fast, self.sync1
        acc, bit = self.acc, self.bit

        # ---- seq
        state, tmr, do_search = self.state, self.tmr, self.do_search
        hold, hsel, cp_en, div_rst, pfd_rst = self.hold, self.hsel, self.cp_en, self.div_rst, self.pfd_rst
        shunt, pre = self.shunt, self.pre
        lol, cal_fail = self.lol, self.cal_fail
        boost = self.boost
        if wr_ctrl:
            lol, cal_fail = n_change, False

        def precharge(search):
            return PRECHARGE, 0, search

        def parked():
            return PARK, True, VMID, False, True, True

        if restart:
            state, tmr, do_search = precharge(w_mode == SEARCH or (w_mode == TRACK and n_change))
            band = w_preset
            hold, hsel, cp_en, div_rst, pfd_rst, boost = True, VMID, False, True, True, False
            shunt, pre = True, True
        elif ref_lost or (running and lol_event):
            lol = True
            boost = False
            shunt, pre = True, tracking
            if tracking:
                state, tmr, do_search = precharge(True)
                hold, hsel, cp_en, div_rst, pfd_rst = True, VMID, False, True, True
            else:
                state, hold, hsel, cp_en, div_rst, pfd_rst = parked()
        elif state == PRECHARGE:
            if tmr == PRECHARGE_CYCLES - 1:
                tmr, pre = 0, False
                if do_search:
                    state, band, acc, bit = BITS, 8, 0, 3
                else:
                    state, shunt = HANDOVER, False
            else:
                tmr += 1
        elif state == BITS:
            if tmr == 0:
                div_rst = False
                tmr = 1
            elif tmr == DECIDE:
                div_rst, tmr = True, 0
                if bit == 0:
                    state, band, acc, hsel = VERIFY, result, result, VHI
                else:
                    band, acc, bit = result | 1 << (bit - 1), result, bit - 1
            else:
                tmr += 1
        elif state in (VERIFY, LOWCHECK):
            if tmr == SETTLE_CYCLES:
                div_rst = False
                tmr += 1
            elif tmr == SETTLE_CYCLES + DECIDE:
                tmr = 0
                div_rst = True
                if state == LOWCHECK:
                    if fast:
                        cal_fail = True
                        state, hold, hsel, cp_en, div_rst, pfd_rst = parked()
                    else:
                        state, shunt = HANDOVER, False
                elif fast and band == 0:
                    state, hsel = LOWCHECK, VLO
                elif fast:
                    state, shunt = HANDOVER, False
                elif band == 15:
                    cal_fail = True
                    state, hold, hsel, cp_en, div_rst, pfd_rst = parked()
                else:
                    state, band, shunt = HANDOVER, band + 1, False
            else:
                tmr += 1
        elif state == HANDOVER:
            state = RUN
            hold, hsel, cp_en, div_rst, pfd_rst = False, VMID, True, False, False
            shunt = False
        elif state == RUN:
            band += step_up - step_dn
            boost = boost_en and hold_tmr != 0

        # ---- commit
        if wr_ctrl:
            self.ctrl = w_value & 0x1FF
        self.state, self.tmr, self.do_search, self.band = state, tmr, do_search, band
        self.hold, self.hsel, self.cp_en, self.div_rst, self.pfd_rst = hold, hsel, cp_en, div_rst, pfd_rst
        self.shunt, self.pre = shunt, pre
        self.boost, self.lol, self.cal_fail = boost, lol, cal_fail
        self.acc, self.bit, self.sync1, self.sync2 = acc, bit, sync1, sync2
        self.up_cnt, self.dn_cnt, self.hold_tmr, self.blank_tmr = up_cnt, dn_cnt, hold_tmr, blank_tmr
        self.lock, self.lock_cnt, self.hi_cnt, self.arm = lock, lock_cnt, hi_cnt, arm
        self.lost1, self.lost2 = lost1, lost2

        # the divided-clock side is cleared while the divider is held
        if div_rst:
            self.count = self.gray = 0
            self.fast = False
            self.low_cnt = self.high_cnt = 0
            self.wd = False
