"""Tests of the hand-over run's deck and its step, on known inputs (no ngspice)."""

import re
import numpy as np
import pytest

from dewfall import handover, measure, spice


def corner(tmp_path):
    return spice.Corner("tt", "tt", 0.7, 25.0, {"rscale": 1.0, "cscale": 1.0, "cwire": 1.5e-16},
                        tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


def test_top_keeps_every_block_on_vctrl():
    text = handover.handover_top()
    instances = {line.split()[0].lower() for line in text.splitlines() if line[:1].lower() == "x"}
    assert {"xcp", "xugb", "xlpf", "xlad", "xabove", "xbelow", "xv2i", "xbias", "xpfd"} <= instances
    assert not instances & {"xring", "xdiv2", "xcount", "xout"}
    assert re.search(r"^xlpf vctrl shunt vdd vss lpf$", text, re.M)


def source_times(text, node):
    """The switching times of a logic output's bench source, in order."""
    line = next(line for line in text.splitlines() if line.startswith(f"V{node}_in "))
    if "pwl(" not in line:
        return []
    words = line.split("pwl(", 1)[1].rstrip(")").split()
    return [float(when) for when in words[2::4]]


def test_shunt_opens_one_reference_cycle_before_hold_falls(tmp_path):
    made, (t_open, t_hand) = handover.deck(corner(tmp_path), 400.0)
    assert t_hand - t_open == pytest.approx(handover.T_REF)
    assert source_times(made.text, "shunt") == pytest.approx([t_open])
    assert source_times(made.text, "hold") == pytest.approx([t_hand])
    assert source_times(made.text, "cp_en") == pytest.approx([t_hand])
    assert source_times(made.text, "pfd_rst") == []
    # the drivers invert: the PFD's reset is held high, the buffer holds vhi
    assert re.search(r"^Vpfd_rst_in pfd_rst_in 0 dc 0$", made.text, re.M)
    assert re.search(r"^Vhsel0_in hsel0_in 0 dc 0$", made.text, re.M)
    assert not made.first


def synthetic(t_open, t_hand, step, kick=0.0):
    """vctrl at 0.45 V, a kick at hold's fall that R1 shares with C1 in 5 ns, and a lasting step."""
    t = np.linspace(0, t_hand + (handover.AFTER_PERIODS + 1) * handover.T_REF, 20001)
    after = t > t_hand
    vctrl = 0.45 + after * (step + kick * np.exp(-(t - t_hand) / 5e-9))
    c1 = 0.45 + after * step * (1 - np.exp(-(t - t_hand) / 5e-9))
    return {"time": t, "v(xpll.vctrl)": vctrl, "v(xpll.xlpf.z)": c1}


def test_step_of_a_known_run():
    t_open, t_hand = 7e-9, 11e-9
    found = handover.step_figures(synthetic(t_open, t_hand, 0.5e-3, kick=2e-3), t_open, t_hand)
    assert found["step_mv"] == pytest.approx(0.5 + 2 * np.exp(-handover.AFTER_PERIODS * 4 / 5), abs=1e-3)
    assert found["c1_step_mv"] == pytest.approx(0.5, abs=0.01)
    assert found["c1_lag_mv"] == pytest.approx(0.0, abs=1e-9)


def test_run_that_ends_early_fails():
    t_open, t_hand = 7e-9, 11e-9
    data = synthetic(t_open, t_hand, 0.0)
    short = {name: values[data["time"] < t_hand + 2 * handover.T_REF] for name, values in data.items()}
    with pytest.raises(measure.MeasureError):
        handover.step_figures(short, t_open, t_hand)
