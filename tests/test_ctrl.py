"""Known-answer tests of the logic's Python reference and of the logic bench's own checks."""

import math
import shutil
from pathlib import Path

import pytest

from dewfall import logic
from dewfall.model import ctrl
from dewfall.model.ctrl import CTRL, Controller, ctrl_word
from dewfall.model.signals import Period

T_REF = 4e-9
ROOT = Path(__file__).resolve().parents[1]


class FakeLoop:
    """Ideal analog side: while vctrl is held, the ring runs at freq(band, hsel) and the divider
    counts from its release; with the pump on, the divided edge trails each ref edge by
    `offset` (a locked loop). The comparators and the sampler read what the test sets."""

    def __init__(self, freq, n=20, offset=5e-12):
        self.freq = freq
        self.n = n
        self.offset = offset
        self.k = 0
        self.release = None
        self.above = self.below = self.sample = False
        self.ref = True
        self.drop = False

    def period(self, controls):
        t0 = self.k * T_REF
        self.k += 1
        edges = ()
        if controls.div_rst:
            self.release = None
        elif controls.hold:
            if self.release is None:
                self.release = t0
            step = self.n / self.freq(controls.band, controls.hsel)
            first = max(math.ceil((t0 - self.release) / step), 1)
            last = math.ceil((t0 + T_REF - self.release) / step)
            edges = tuple(self.release + m * step for m in range(first, last))
        elif not self.drop:
            edges = (t0 + self.offset,)
        return Period(t_start=t0, ref_edge=self.ref, div_edges=edges, above=self.above,
                      below=self.below, lock_sample=self.sample)

    def run(self, controller, controls, periods, ref_next=True):
        for _ in range(periods):
            controls = controller.clock(self.period(controls), ref_next=ref_next)
        return controls


def band_freq(target, n=20, step=0.06, kv=0.12):
    """f(band, hsel) with bands `step` apart and the window `kv` wide either side of vmid;
    band 8 at vmid divides down to `target`."""
    shift = {0: 0.0, 1: kv, 2: -kv}

    def freq(band, hsel):
        return target * n * (1 + step) ** (band - 8) * (1 + shift[hsel])

    return freq


def until(loop, controller, controls, condition, limit=2000):
    for k in range(limit):
        controls = controller.clock(loop.period(controls))
        if condition(controller, controls):
            return controls, k + 1
    raise AssertionError("condition never met")


def locked_controller(n=20, mode="search"):
    """A controller that has searched on a fake loop and locked; (controller, loop, outputs)."""
    f_ref = 1 / T_REF
    loop = FakeLoop(band_freq(f_ref / 1.03, n), n)
    controller = Controller(n=n, mode=mode)
    controls = controller.clock(None)
    controls, _ = until(loop, controller, controls, lambda c, o: o.lock)
    return controller, loop, controls


# ---------------------------------------------------------------- Gray code

def test_gray_round_trip_and_single_bit_steps():
    for value in range(16):
        assert ctrl.gray2bin(ctrl.bin2gray(value)) == value
        step = ctrl.bin2gray(value) ^ ctrl.bin2gray((value + 1) & 15)
        assert bin(step).count("1") == 1


# ---------------------------------------------------------------- search

@pytest.mark.parametrize("target_band, fraction", [(5, 0.3), (11, 0.7), (8, 0.5)])
def test_search_finds_the_band_that_holds_the_target(target_band, fraction):
    """The target sits `fraction` of a step above band target_band at vmid: the search keeps
    that band, and the verify at vhi (0.12 above vmid, more than a step of 0.06) keeps it."""
    f_ref = 1 / T_REF
    scale = (1.06 ** (8 - target_band)) / (1.06 ** fraction)
    loop = FakeLoop(band_freq(f_ref * scale), 20)
    controller = Controller(n=20)
    controls = controller.clock(None)
    controls, periods = until(loop, controller, controls, lambda c, o: c.state_name == "run")
    assert controls.band == target_band
    assert not controls.cal_fail
    # precharge 50, four bits of 11, verify 39 (settle 29, count 10), hand-over and run
    assert periods == 50 + 4 * 11 + 39 + 2


def test_verify_takes_the_next_band_when_the_code_is_slow_at_vhi():
    """Steps of 0.2 and a window of 0.12: a target 0.9 of a step above band 6 is out of band
    6's window, so the verify at vhi takes band 7."""
    f_ref = 1 / T_REF
    freq = lambda band, hsel: f_ref * 20 / 1.2 ** (6 + 0.9 - band) * (1 + {0: 0, 1: 0.12, 2: -0.12}[hsel])
    loop = FakeLoop(freq)
    controller = Controller(n=20)
    controls, _ = until(loop, controller, controller.clock(None), lambda c, o: c.state_name == "run")
    assert controls.band == 7


def test_eighth_edge_just_before_or_after_the_eighth_ref_edge():
    """A ring 0.1 % fast of N f_ref puts the 8th divided edge before the 8th ref edge (fast,
    bit cleared); 0.1 % slow puts it after (slow, bit kept). Only band 8's trial matters."""
    f_ref = 1 / T_REF
    for factor, expected in ((1.001, 0), (0.999, 8)):
        freq = lambda band, hsel: f_ref * 20 * (factor if band == 8 else (0.5 if band < 8 else 2.0))
        loop = FakeLoop(freq)
        controller = Controller(n=20)
        controls = controller.clock(None)
        controls, _ = until(loop, controller, controls, lambda c, o: c.state_name == "verify")
        assert controller.acc & 8 == expected


@pytest.mark.parametrize("scale, code", [(0.3, 0), (3.0, 15)])
def test_reference_outside_every_band_raises_cal_fail_and_parks(scale, code):
    """Far too fast a ring (the reference too slow) ends on code 0, fast even at vlo; far too
    slow ends on code 15, slow even at vhi. cal_fail parks the loop and stays."""
    f_ref = 1 / T_REF
    loop = FakeLoop(lambda band, hsel: f_ref * 20 / scale)
    controller = Controller(n=20)
    controls, _ = until(loop, controller, controller.clock(None), lambda c, o: o.cal_fail)
    assert controls.band == code
    assert (controls.cp_en, controls.hold, controls.hsel) == (False, True, 0)
    after = loop.run(controller, controls, 500)
    assert after == controls
    controller.write(CTRL, ctrl_word("search"))
    assert not controller.clock(loop.period(after)).cal_fail


def test_code_0_is_judged_at_vlo_not_vmid():
    """Design review R2: band 0 is fast at vmid but slow at vlo: no cal_fail, band 0."""
    f_ref = 1 / T_REF
    freq = lambda band, hsel: f_ref * 20 * (1.05 ** band) * {0: 1.02, 1: 1.1, 2: 0.97}[hsel]
    loop = FakeLoop(freq)
    controller = Controller(n=20)
    controls, _ = until(loop, controller, controller.clock(None), lambda c, o: c.state_name == "run")
    assert controls.band == 0 and not controls.cal_fail


# ---------------------------------------------------------------- pre and shunt

def history(loop, controller, controls, periods):
    outputs = []
    for _ in range(periods):
        controls = controller.clock(loop.period(controls))
        outputs.append(controls)
    return outputs


@pytest.mark.parametrize("mode", ["search", "preset"])
def test_pre_stands_through_the_precharge_and_the_shunt_opens_one_period_before_the_hand_over(mode):
    """pre from reset for exactly the 50 periods of the precharge; the shunt with hold until the
    period before the hand-over, where hold still stands and the pump is still off."""
    f_ref = 1 / T_REF
    loop = FakeLoop(band_freq(f_ref / 1.03), 20)
    controller = Controller(n=20, mode=mode)
    first = controller.clock(None)
    outputs = [first] + history(loop, controller, first, 300)
    pre = [o.pre for o in outputs]
    assert pre[:ctrl.PRECHARGE_CYCLES] == [True] * ctrl.PRECHARGE_CYCLES and not any(pre[ctrl.PRECHARGE_CYCLES:])
    handover = next(k for k, o in enumerate(outputs) if not o.hold)
    assert handover == (ctrl.PRECHARGE_CYCLES + 1 if mode == "preset" else 50 + 4 * 11 + 39 + 2)
    assert all(o.shunt and o.hold for o in outputs[:handover - 1])
    opened = outputs[handover - 1]
    assert opened.hold and not opened.shunt and not opened.cp_en
    assert all(o.cp_en and not o.shunt and not o.hold for o in outputs[handover:])


def test_loss_of_lock_in_search_mode_precharges_with_pre():
    controller, loop, controls = locked_controller(mode="search")
    loop.sample = True
    controls = loop.run(controller, controls, 64)
    assert controls.lol and controls.pre and controls.shunt and controls.hold
    loop.sample = False
    outputs = history(loop, controller, controls, 60)
    assert [o.pre for o in outputs[:ctrl.PRECHARGE_CYCLES - 1]] == [True] * (ctrl.PRECHARGE_CYCLES - 1)
    assert not outputs[ctrl.PRECHARGE_CYCLES - 1].pre


@pytest.mark.parametrize("mode", ["preset", "hold"])
def test_loss_of_lock_that_parks_closes_the_shunt_without_pre(mode):
    controller, loop, controls = locked_controller(mode=mode)
    loop.sample = True
    controls = loop.run(controller, controls, 64)
    assert controller.state_name == "park"
    assert controls.hold and controls.shunt and not controls.pre and not controls.cp_en


def test_cal_fail_parks_with_the_shunt_closed():
    f_ref = 1 / T_REF
    loop = FakeLoop(lambda band, hsel: f_ref * 20 / 3.0)
    controller = Controller(n=20)
    controls, _ = until(loop, controller, controller.clock(None), lambda c, o: o.cal_fail)
    assert controls.hold and controls.shunt and not controls.pre


def test_lost_reference_closes_the_shunt_at_once():
    controller, loop, controls = locked_controller()
    assert not controls.shunt
    loop.ref = False
    for _ in range(4):
        controls = controller.clock(loop.period(controls), ref_next=False)
    assert controls.hold and controls.shunt and not controls.pre


def test_writes_that_keep_the_loop_leave_pre_and_the_shunt_alone():
    controller, loop, controls = locked_controller()
    for mode in ("hold", "track"):
        controller.set_mode(mode)
        outputs = history(loop, controller, controls, 20)
        assert all(o.lock and not o.pre and not o.shunt for o in outputs)
        controls = outputs[-1]
    controller.set_mode("preset", preset_band=3)
    controls = loop.run(controller, controls, 1)
    assert controls.pre and controls.shunt and controls.hold


def test_a_write_in_the_hand_over_period_closes_the_shunt_again():
    f_ref = 1 / T_REF
    loop = FakeLoop(band_freq(f_ref / 1.03), 20)
    controller = Controller(n=20, mode="preset")
    controls, _ = until(loop, controller, controller.clock(None), lambda c, o: o.hold and not o.shunt)
    assert controller.state_name == "handover"
    controller.set_mode("preset")
    controls = loop.run(controller, controls, 1)
    assert controller.state_name == "precharge"
    assert controls.hold and controls.shunt and controls.pre and not controls.cp_en


# ---------------------------------------------------------------- lock and loss of lock

def test_lock_after_exactly_16_good_cycles():
    f_ref = 1 / T_REF
    loop = FakeLoop(band_freq(f_ref), 20)
    controller = Controller(n=20)
    controls, _ = until(loop, controller, controller.clock(None), lambda c, o: c.state_name == "run")
    loop.sample = True
    controls = loop.run(controller, controls, 20)
    loop.sample = False
    controls = loop.run(controller, controls, 15)
    assert not controls.lock
    controls = loop.run(controller, controls, 1)
    assert controls.lock


@pytest.mark.parametrize("mode, after", [("search", "precharge"), ("preset", "park")])
def test_loss_of_lock_after_64_sampler_highs_not_63(mode, after):
    controller, loop, controls = locked_controller(mode=mode)
    loop.sample = True
    controls = loop.run(controller, controls, 63)
    assert controls.lock and not controls.lol
    controls = loop.run(controller, controls, 1)
    assert not controls.lock and controls.lol
    assert controller.state_name == after


def test_slip_window_counts_a_missing_divided_edge():
    controller, loop, controls = locked_controller()
    controls = loop.run(controller, controls, 40)
    assert controls.lock
    loop.drop = True
    controls = loop.run(controller, controls, 1)
    loop.drop = False
    controls = loop.run(controller, controls, 12)
    assert controls.lol and not controls.lock


def test_divided_edges_on_either_side_of_the_ref_edge_are_no_slip():
    """Second plan review, case 1: each divided edge 10 ps before or after its ref edge, at
    random (fixed seed); an edge before ref edge k + 1 belongs to period k. The count sampled
    on ref's falling edge still reads 8 a window."""
    import random

    controller, loop, controls = locked_controller()
    rng = random.Random(3)
    early = [False] + [rng.random() < 0.5 for _ in range(401)]
    for k in range(400):
        t0 = (loop.k + k) * T_REF
        edges = ((t0 + 10e-12,) if not early[k] else ()) + ((t0 + T_REF - 10e-12,) if early[k + 1] else ())
        period = Period(t_start=t0, ref_edge=True, div_edges=edges, above=False, below=False,
                        lock_sample=False)
        controls = controller.clock(period)
    assert controls.lock and not controls.lol


# ---------------------------------------------------------------- tracking

def test_four_samples_step_the_band_then_hold_and_blank():
    controller, loop, controls = locked_controller()
    band = controls.band
    loop.above = True
    controls = loop.run(controller, controls, 3)
    assert controls.band == band
    controls = loop.run(controller, controls, 1)
    assert controls.band == band + 1
    loop.above = False
    # lock held and loss of lock ignored for the 300 ns hold
    loop.sample = True
    controls = loop.run(controller, controls, ctrl.HOLD_CYCLES - 1)
    assert controls.lock and not controls.lol
    loop.sample = False
    # no step while blanked for 1 us
    loop.above = True
    controls = loop.run(controller, controls, ctrl.BLANK_CYCLES - ctrl.HOLD_CYCLES - 1)
    assert controls.band == band + 1
    controls = loop.run(controller, controls, 8)
    assert controls.band == band + 2


def test_end_bands_neither_wrap_nor_block_lock():
    """Second plan review, case 4: band 15 with above read all the time, band 0 with below."""
    for band, side in ((15, "above"), (0, "below")):
        loop = FakeLoop(band_freq(1 / T_REF), 20)
        controller = Controller(n=20, mode="track", preset_band=band)
        setattr(loop, side, True)
        controls, _ = until(loop, controller, controller.clock(None), lambda c, o: o.lock)
        controls = loop.run(controller, controls, 600)
        assert controls.band == band and controls.lock


# ---------------------------------------------------------------- reference lost and modes

def test_watchdog_parks_without_ref_edges():
    controller, loop, controls = locked_controller()
    controls = controller.clock(loop.period(controls), ref_next=False)
    loop.ref = False
    for _ in range(3):
        controls = controller.clock(loop.period(controls), ref_next=False)
        assert controls.lock
    controls = controller.clock(loop.period(controls), ref_next=False)
    assert (controls.lock, controls.lol, controls.cp_en, controls.hold, controls.hsel) == (False, True, False, True, 0)


def test_hold_and_track_writes_keep_the_loop_preset_restarts_it():
    controller, loop, controls = locked_controller()
    for mode in ("hold", "track"):
        controller.set_mode(mode)
        controls = loop.run(controller, controls, 10)
        assert controls.lock and controller.state_name == "run"
    controller.set_mode("preset", preset_band=3)
    controls = loop.run(controller, controls, 1)
    assert not controls.lock and controller.state_name == "precharge" and controls.band == 3


@pytest.mark.parametrize("mode, after", [("search", "search"), ("track", "search"),
                                         ("preset", "handover"), ("hold", "handover")])
def test_change_of_n_in_the_run_restarts_and_sets_lol(mode, after):
    """Search and track modes search after the precharge, preset and hold modes hand over on
    the written band. The write's lol stands until the next write, which clears it as usual.
    Outside the run a change of N is an ordinary write: no lol, and track mode starts from its
    preset band."""
    controller, loop, controls = locked_controller(mode=mode)
    controller.set_mode(mode, n=24, preset_band=3)
    controls = loop.run(controller, controls, 1)
    assert controls.lol and not controls.lock and controls.nsel == 2 and controls.band == 3
    assert controller.state_name == "precharge"
    controls = loop.run(controller, controls, ctrl.PRECHARGE_CYCLES)
    assert controller.state_name == after and controls.lol
    controller.set_mode(mode, n=16)
    controls = loop.run(controller, controls, 1)
    assert not controls.lol and controller.state_name == "precharge" and controls.nsel == 0
    controls = loop.run(controller, controls, ctrl.PRECHARGE_CYCLES)
    assert controller.state_name == ("search" if mode == "search" else "handover")


# ---------------------------------------------------------------- the bench's own checks

def need_icarus():
    # a test that cannot run fails (design review of the second landing, S8)
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus (iverilog, vvp) is not on the path"


def test_reset_test_counts_zero_on_the_rtl(tmp_path):
    need_icarus()
    unknown, _ = logic.run_reset(tmp_path)
    assert unknown == 0


def test_reset_test_catches_a_flop_without_reset(tmp_path, monkeypatch):
    need_icarus()
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    for path in logic.RTL:
        text = path.read_text()
        if path.name == "seq.sv":
            text = text.replace("            band <= 4'd8;\n            hold <= 1'b1;\n",
                                "            hold <= 1'b1;\n", 1)
        (rtl / path.name).write_text(text)
    assert (rtl / "seq.sv").read_text() != (ROOT / "rtl" / "seq.sv").read_text()
    monkeypatch.setattr(logic, "RTL", [rtl / path.name for path in logic.RTL])
    unknown, _ = logic.run_reset(tmp_path)
    # band[3:0] at four looks, and its copy in STATUS at the three with STATUS addressed
    assert unknown == 4 * 4 + 4 * 3


def test_bench_fails_without_icarus(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None)
    assert logic.main([str(tmp_path)]) != 0
    assert "missing tool" in capsys.readouterr().err


def test_reset_test_without_its_line_fails(tmp_path, monkeypatch):
    need_icarus()
    broken = tmp_path / "reset_tb.sv"
    broken.write_text((logic.TB / "reset_tb.sv").read_text().replace("reset_unknown_outputs", "reset_other"))
    monkeypatch.setattr(logic, "TB", tmp_path)
    with pytest.raises(logic.BenchError):
        logic.run_reset(tmp_path)


def write_results(folder, records, tests):
    results, xml = folder / "cases.jsonl", folder / "results.xml"
    results.write_text("".join(f'{{"case": "{name}", "failures": 0}}\n' for name in records))
    xml.write_text("<testsuites><testsuite>" + "".join(f'<testcase name="{name}"/>' for name in tests)
                   + "</testsuite></testsuites>")
    return results, xml


def test_a_case_that_leaves_no_record_is_counted(tmp_path):
    records, broken = logic.collect(*write_results(tmp_path, ["a", "b"], ["a", "b", "c"]))
    assert (len(records), broken) == (2, 1)
    records, broken = logic.collect(*write_results(tmp_path, ["a", "b"], ["a", "b"]))
    assert (len(records), broken) == (2, 0)


def test_missing_or_garbled_results_fail(tmp_path):
    results, xml = write_results(tmp_path, ["a"], ["a"])
    xml.write_text("<testsuites><testsuite>")
    with pytest.raises(logic.BenchError):
        logic.collect(results, xml)
    xml.unlink()
    with pytest.raises(logic.BenchError):
        logic.collect(results, xml)
    results, xml = write_results(tmp_path, ["a"], [])
    with pytest.raises(logic.BenchError):
        logic.collect(results, xml)
