"""Failing-input tests of the block decks' own measurements (design review of the first landing,
L9): each deck's own text runs against stand-ins of its blocks whose answer is known."""

import dataclasses
import math
from pathlib import Path

import pytest
import scipy.optimize

from dewfall import blocks, measure, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

HEADER = """* stand-in corner: the kit's typical models at 25 C
.include "{models}"
.option seed=1 method=trap
.temp 25
.param vdd=0.7
.param rscale=1.0
.param cscale=1.0
.param cwire=1.5e-16
.param vt_sigma=0.01
"""

# Every deck runs on the kit's FinFET drivers and loads at about 1 ms a time point on one core, so
# the pfd and div runs take 40 to 60 s each (the Makefile runs the tests beside the sign-off run).


@dataclasses.dataclass
class Run:
    """A deck's figures as its log printed them (None unless it printed all of them) and the
    run's error (None for a clean run)."""

    figures: dict | None
    error: Exception | None

    def clean(self):
        if self.error:
            raise self.error
        return self.figures


# one run for each deck and set of stand-in parameters, shared by the tests that read it
RUNS = {}


def build(deck, netlist_text, models, folder):
    """benches/DECK.sp as the blocks bench builds it: the corner's header and netlist after its
    title line, pfd in its short form."""
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text(HEADER.format(models=models))
    netlist.write_text(netlist_text)
    corner = spice.Corner("tt", "tt", 0.7, 25.0, {"cwire": 1.5e-16}, header, netlist, folder)
    return blocks.block_deck(corner, deck, folder / "run")


def deck_run(deck, case, params, models, folder, cells=()):
    """The deck with the stand-ins of tests/cases/CASE, their PARAMS and the project's
    CELLS as its netlist."""
    key = (deck, case, tuple(sorted(params.items())), tuple(cells))
    if key not in RUNS:
        text = "".join(f".param {name}={value}\n" for name, value in params.items())
        text += (CASES / case).read_text()
        text += "".join((ROOT / "analog" / f"{cell}.sp").read_text() for cell in cells)
        built = build(deck, text, models, folder)
        error = None
        try:
            spice.run(built)
        except spice.SpiceError as failed:
            error = failed
        try:
            log = (Path(built.folder) / f"{deck}.log").read_text(errors="replace")
            found = blocks.log_figures(log, blocks.deck_figure_names(deck, built.text))
            figures = {name: float(value) for name, value in found.items()}
        except (OSError, measure.MeasureError) as missing:
            figures, error = None, error or missing
        RUNS[key] = Run(figures, error)
    return RUNS[key]


# ---------------------------------------------------------------- ugb: hold settling and precharge

STEP = 0.1          # V, one tap step at vdd = 0.7
BAND = 1e-3         # V, settled
VMID = 0.35
VDD = 0.7
R1, C1 = 1.9e3, 45e-12   # at tt
WINDOW_NS = 600     # each tap is held this long


def ugb(models, folder, up, down, gain=1.0, tail=0.0, track=0.0):
    params = {"standin_tau_up": up, "standin_tau_down": down, "standin_gain": gain, "standin_tail": tail,
              "standin_track": track}
    return deck_run("ugb", "ugb_standin.sp", params, models, folder, cells=("lpf", "ladder"))


def settle_ns(tau, start=STEP):
    return tau * math.log(start / BAND) * 1e9


def c1_settle_ns(tau, path, start=STEP):
    """C1 behind R1 and the shunt's path (R1 || path, C1 at tt) from a vctrl that settles with
    tau: the time its error falls to BAND for good."""
    tau_c1 = 1 / (1 / R1 + 1 / path) * C1

    def error(t):
        return start * (tau * math.exp(-t / tau) - tau_c1 * math.exp(-t / tau_c1)) / (tau - tau_c1) - BAND
    return scipy.optimize.brentq(error, settle_ns(tau, start) * 1e-9, 20 * tau) * 1e9


def c1_bracket(found, tau, start=STEP):
    """C1's settling time for the shunt's path at either end of what the deck measured."""
    return [c1_settle_ns(tau, found[f"shunt_path_ohm_{end}"], start) for end in ("min", "max")]


def within(value, bracket, rel=0.01):
    return min(bracket) * (1 - rel) <= value <= max(bracket) * (1 + rel)


@pytest.mark.parametrize("up, down", [
    pytest.param(20e-9, 40e-9, id="falling_slower"),
    pytest.param(40e-9, 20e-9, id="rising_slower"),
])
def test_ugb_settling_of_a_single_pole_hold(tmp_path, kit_models, up, down):
    """Each step of vctrl settles to 1 mV in tau * ln(100), the worst is the slower direction's,
    whichever it is, and C1 follows through R1 and the shunt as two poles in cascade."""
    found = ugb(kit_models, tmp_path, up, down).clean()
    rising, falling = settle_ns(up), settle_ns(down)
    assert found["settle_ns_mid_hi"] == pytest.approx(rising, rel=0.01)
    assert found["settle_ns_lo_mid"] == pytest.approx(rising, rel=0.01)
    assert found["settle_ns_hi_mid"] == pytest.approx(falling, rel=0.01)
    assert found["settle_ns_mid_lo"] == pytest.approx(falling, rel=0.01)
    assert found["settle_ns_worst"] == pytest.approx(max(rising, falling), rel=0.01)
    assert within(found["c1_settle_ns_mid_hi"], c1_bracket(found, up))
    assert within(found["c1_settle_ns_hi_mid"], c1_bracket(found, down))


@pytest.mark.parametrize("up, down", [
    pytest.param(20e-9, 40e-9, id="falling_slower"),
    pytest.param(40e-9, 20e-9, id="rising_slower"),
])
def test_ugb_precharge_takes_the_slower_start(tmp_path, kit_models, up, down):
    """The precharge from 0 V rises with tau_up and the one from vdd falls with tau_down, each
    until C1 is within 1 mV as well; the row's figure is the slower of the two."""
    found = ugb(kit_models, tmp_path, up, down).clean()
    from_0 = c1_bracket(found, up, VMID)
    from_vdd = c1_bracket(found, down, VDD - VMID)
    assert within(found["precharge_ns_from_0"], from_0)
    assert within(found["precharge_ns_from_vdd"], from_vdd)
    assert found["precharge_ns"] == max(found["precharge_ns_from_0"], found["precharge_ns_from_vdd"])


def test_ugb_slower_precharge_reads_larger(tmp_path, kit_models):
    """Twice the hold's time constant, 1.65 times the precharge: C1's own lag does not double."""
    fast = ugb(kit_models, tmp_path, 20e-9, 20e-9).clean()
    slow = ugb(kit_models, tmp_path, 40e-9, 20e-9).clean()
    assert slow["precharge_ns_from_0"] > 1.5 * fast["precharge_ns_from_0"]
    assert slow["precharge_ns"] > 1.5 * fast["precharge_ns"]


def test_ugb_tracking_read_at_each_tap(tmp_path, kit_models):
    """A buffer whose output runs 0.1 % above its input is 0.25, 0.35 and 0.45 mV off at vlo, vmid
    and vhi: each figure is read at its own tap."""
    found = ugb(kit_models, tmp_path, 20e-9, 20e-9, track=1e-3).clean()
    assert found["track_mv_vlo"] == pytest.approx(0.25, abs=2e-3)
    assert found["track_mv_vmid"] == pytest.approx(0.35, abs=2e-3)
    assert found["track_mv_vhi"] == pytest.approx(0.45, abs=2e-3)
    assert found["track_mv_worst"] == pytest.approx(0.45, abs=2e-3)


def test_ugb_hold_that_stops_short_of_the_tap_fails(tmp_path, kit_models):
    """A hold at 0.99 of the tap ends 2.5 to 4.5 mV below it: the rising steps never come within
    1 mV, and the deck prints no figures."""
    run = ugb(kit_models, tmp_path, 20e-9, 20e-9, gain=0.99)
    assert run.error is not None and run.figures is None


def test_ugb_hold_with_a_slow_tail_fails(tmp_path, kit_models):
    """The hold overshoots by a fifth of the step and comes back with 300 ns, so vctrl is still
    outside 1 mV when the next step comes: no settling time below the window is right."""
    run = ugb(kit_models, tmp_path, 20e-9, 20e-9, tail=0.2)
    assert run.error is not None or run.figures["settle_ns_worst"] >= WINDOW_NS


def test_ugb_without_the_buffer_fails(tmp_path, kit_models):
    params = ".param standin_tau_up=20n standin_tau_down=20n standin_gain=1 standin_tail=0 standin_track=0\n"
    text = (CASES / "ugb_standin.sp").read_text()
    built = build("ugb", params + text[:text.index(".subckt ugb ")], kit_models, tmp_path)
    with pytest.raises(spice.SpiceError):
        spice.run(built)


# ---------------------------------------------------------------- strongarm: kickback

C2_DECK = 1.9e-12   # F, C2 of each vctrl copy in the deck
KICK = 1.9e-15      # C, on each input at each clock edge


def strongarm(models, folder, kick, offset=0.0):
    params = {"standin_kick": kick, "standin_offset": offset}
    return deck_run("strongarm", "strongarm_standin.sp", params, models, folder)


def test_strongarm_kickback_of_a_known_charge(tmp_path, kit_models):
    """Each instance kicks its vctrl copy by KICK onto C2 (R1 * C2 = 3.6 ns is far longer than
    the kick), and the figure adds the two."""
    found = strongarm(kit_models, tmp_path, KICK).clean()
    assert found["kickback_mv"] == pytest.approx(2 * KICK / C2_DECK * 1e3, rel=0.02)


def test_strongarm_kickback_doubles_with_the_charge(tmp_path, kit_models):
    single = strongarm(kit_models, tmp_path, KICK).clean()
    double = strongarm(kit_models, tmp_path, 2 * KICK).clean()
    assert double["kickback_mv"] / single["kickback_mv"] == pytest.approx(2.0, rel=0.01)


# The threshold search starts within +-3 mV and goes to +-48 mV where the threshold lies outside;
# the figure is within half a grid step (0.375 mV) of the offset either way.
@pytest.mark.parametrize("offset", [pytest.param(1e-3, id="near_zero"), pytest.param(10e-3, id="outside_the_first_bracket")])
def test_strongarm_threshold_of_a_known_offset(tmp_path, kit_models, offset):
    found = strongarm(kit_models, tmp_path, 0.0, offset).clean()
    assert found["threshold_above_mv"] == pytest.approx(offset * 1e3, abs=0.2)
    assert found["threshold_below_mv"] == pytest.approx(offset * 1e3, abs=0.2)


# ---------------------------------------------------------------- pfd: lock sampler's threshold

BRACKET = (15.0, 60.0)                                 # ps, the bisection's ends (Delta/2, 2 Delta)
RESOLUTION = (BRACKET[1] - BRACKET[0]) / 2 ** 5 / 2    # the midpoint of its last interval
APERTURE = 0.1                                         # ps, the ideal sampler's own


def pfd(models, folder, up, down):
    return deck_run("pfd", "pfd_standin.sp", {"standin_delay_up": up, "standin_delay_dn": down}, models, folder)


def test_pfd_threshold_of_a_known_sampler_on_each_sign(tmp_path, kit_models):
    """lkd is lk delayed 50 ps when UP leads and 30 ps when DN leads: the positive threshold (div
    late, UP) reads 50 ps and the negative 30 ps."""
    found = pfd(kit_models, tmp_path, 50e-12, 30e-12).clean()
    assert found["measure_failures"] == 0
    assert found["lock_threshold_pos_ps"] == pytest.approx(50.0, abs=RESOLUTION + APERTURE)
    assert found["lock_threshold_neg_ps"] == pytest.approx(30.0, abs=RESOLUTION + APERTURE)


def test_pfd_first_guess_changes_no_threshold(tmp_path, kit_models):
    """Thresholds a few ps above the reset pulse read the same from the first guess (the lock
    point and two runs of each sign) as from the whole grid."""
    guessed = pfd(kit_models, tmp_path, 21e-12, 22e-12).clean()
    log = (tmp_path / "run" / "pfd.log").read_text(errors="replace")
    assert log.count("Doing analysis at TEMP") == 5

    text = (CASES / "pfd_standin.sp").read_text()
    built = build("pfd", ".param standin_delay_up=21e-12\n.param standin_delay_dn=22e-12\n" + text, kit_models,
                  tmp_path / "whole")
    for guess in ('set guess = "$&guess_ps"', "set guess = $ths"):
        assert built.text.count(guess) == 1
        built = dataclasses.replace(built, text=built.text.replace(guess, "set guess = 0"))
    spice.run(built)
    whole = blocks.log_figures((Path(built.folder) / "pfd.log").read_text(errors="replace"), blocks.PFD_FIGURES)
    for name in ("lock_threshold_pos_ps", "lock_threshold_neg_ps", "measure_failures"):
        assert float(guessed[name]) == pytest.approx(float(whole[name]), abs=1e-3)


def test_pfd_threshold_beyond_two_delta_is_out_of_the_bracket(tmp_path, kit_models):
    found = pfd(kit_models, tmp_path, 80e-12, 10e-12).clean()
    assert found["lock_threshold_pos_ps"] >= BRACKET[1]


def test_pfd_threshold_below_half_delta_is_out_of_the_bracket(tmp_path, kit_models):
    found = pfd(kit_models, tmp_path, 80e-12, 10e-12).clean()
    assert found["lock_threshold_neg_ps"] <= BRACKET[0]


# ---------------------------------------------------------------- div: count at f_test

def div(models, folder, extra=0, late=0, swing=1):
    params = {"standin_extra": extra, "standin_late": late, "standin_swing": swing}
    return deck_run("div", "div_standin.sp", params, models, folder)


def test_div_right_count_passes(tmp_path, kit_models):
    found = div(kit_models, tmp_path).clean()
    assert (found["div_ratio_n16"], found["div_ratio_n20"], found["div_ratio_n24"]) == pytest.approx((16, 20, 24), abs=0.01)
    assert found["count_ok_fmax"] == 1


def test_div_count_of_n_plus_one_fails(tmp_path, kit_models):
    """At 5 GHz the deck's last edge of each N falls past its run's end (N + 1 a period), so
    ngspice reports failed measures, and the count at f_test reads 0."""
    run = div(kit_models, tmp_path, extra=1)
    assert run.error is not None
    assert run.figures["count_ok_fmax"] == 0


def test_div_count_starting_one_edge_late_fails(tmp_path, kit_models):
    found = div(kit_models, tmp_path, late=1).clean()
    assert found["div_offset_n20"] == pytest.approx(1, abs=0.2)
    assert found["count_ok_fmax"] == 0


def test_div_count_with_the_half_rate_clock_under_threshold_fails(tmp_path, kit_models):
    """The divide-by-two's output swings to 0.45 of vdd, under the deck's half-vdd threshold, and
    the counter still counts it: div is right, but the start check's edges of that clock never
    cross, so their measures fail and the count at f_test reads 0."""
    run = div(kit_models, tmp_path, swing=0.45)
    assert run.figures is not None, run.error
    assert (run.figures["div_ratio_n16"], run.figures["div_ratio_n20"]) == pytest.approx((16, 20), abs=0.01)
    assert run.figures["count_ok_fmax"] == 0
