"""vctrl's step at the hand-over from the buffer's hold to the pump.

The blocks that sit on vctrl (bias, pump, buffer, filter with its shunt, ladder, the window
comparators, the V-to-I's input) run on transistors from the verify state, the buffer holding
vctrl and C1 at vhi through the shunt, as the sequencer drives them: the shunt opens one reference
cycle before the hand-over, and at the hand-over hold falls and the pump is enabled. The PFD stays
in reset, so the pump gives no pulse and what vctrl does is the switching's own doing. C1's lag
behind vctrl at the end of the verify is the ugb deck's figure (c1_settle_ns_mid_hi).
"""

from pathlib import Path

import numpy as np

from dewfall import measure, spice, stim, top

T_REF = 4e-9
LEAD = 3e-9                   # first ref edge at the bench source
OPEN_EDGE = 1                 # the shunt opens on this ref edge, hold falls on the next
# R1 shares the charge between C2 and C1 in a few ns; the step is read this many periods after hold falls
AFTER_PERIODS = 5
# Largest step by corner. The upper comparator decides with vctrl at vhi, its own reference, so
# it resolves from metastability on every falling ref edge; at ff 5 ps stopped there (5.03 ns,
# "timestep too small"), as 10 ps did at ss.
STEP = {"tt": 5e-12, "ss": 5e-12, "ff": 4e-12}
OPTIONS = ".options method=trap rshunt=1e9"
VECTORS = ("v(ref)", "v(shunt)", "v(hold)", "v(xpll.vctrl)", "v(xpll.xlpf.z)")
# the logic's flops switch this long after a ref edge at the bench source (driver and clock-to-output)
T_LOGIC = 60e-12


def handover_top():
    """analog/pll.sp without the ring, the dividers and the output buffer: the V-to-I drives a
    stand-in of the ring's supply load, as in the loop's settling run."""
    return top.derive_top(
        "pll_handover", drop=("xring", "xdiv2", "xcount", "xout"),
        add=["* stand-in of the ring's supply load",
             "Rring vring vss {rring}",
             "Rclk_out clk_out vss 1meg"])


def edge(k):
    """Time of the k-th ref rising edge at the IP's input, as the logic sees it."""
    return LEAD + k * T_REF


def deck(corner, r_ring, name="handover"):
    if corner.name not in STEP:
        raise measure.MeasureError(f"no hand-over step for corner {corner.name!r} (have {', '.join(STEP)})")
    t_open = edge(OPEN_EDGE) + T_LOGIC
    t_hand = edge(OPEN_EDGE + 1) + T_LOGIC
    t_stop = edge(OPEN_EDGE + 1 + AFTER_PERIODS) + 0.5e-9
    # the ring is not in the run: its band inputs are tied low
    levels = {f"band{bit}": ([0], []) for bit in range(4)}
    levels.update(boost=([0], []), pfd_rst=([1], []), div_rst=([1], []), nsel0=([0], []), nsel1=([0], []),
                  pre=([0], []), div=([0], []), hsel1=([0], []),
                  hsel0=([1], []), shunt=([1, 0], [t_open]),
                  hold=([1, 0], [t_hand]), cp_en=([0, 1], [t_hand]))
    lines = [
        "* dewfall hand-over: verify at vhi, shunt opening, hold to pump (vctrl's blocks on transistors)",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        handover_top(),
        OPTIONS,
        top.LATCH_NODESET,
        "Vdd vdd 0 {vdd}",
        "Vdrv vdrv 0 {vdd}",
        *stim.clock("ref", T_REF, LEAD),
    ]
    for node, (bits, times) in levels.items():
        lines += stim.logic(node, bits, times)
    lines += [
        "Xpll ref band0 band1 band2 band3 boost cp_en hold hsel0 hsel1 pfd_rst div_rst pre shunt",
        "+ nsel0 nsel1 clk_out div lock_sample above below vdd 0 pll_handover",
        "* the logic's inputs",
        *(line for node in ("lock_sample", "above", "below") for line in top.logic_load(node)),
        f".param rring={r_ring:.6g}",
        "* the operating point is the verify state: hold at vhi, C1 charged through the shunt",
        f".ic {top.COMPARATOR_START}",
        *spice.transient(1e-12, t_stop, STEP[corner.name], f"{name}.dat", VECTORS),
    ]
    made = spice.Deck("\n".join(lines) + "\n", corner.folder, name, (f"{name}.dat",), timeout=3600, first=False)
    return made, (t_open, t_hand)


def at(t, values, when):
    return float(np.interp(when, t, values))


def step_figures(data, t_open, t_hand):
    """{name: value} from the run: vctrl and C1 just before the shunt opens, at hold's fall and
    AFTER_PERIODS later; the step is the last less the first."""
    t = data["time"]
    vctrl, c1 = data["v(xpll.vctrl)"], data["v(xpll.xlpf.z)"]
    before = t_open - 0.1e-9
    after = t_hand + AFTER_PERIODS * T_REF
    if t[-1] < after:
        raise measure.MeasureError(f"the hand-over run ends at {t[-1] * 1e9:.2f} ns, before {after * 1e9:.2f} ns")
    found = {
        "vctrl_before": at(t, vctrl, before),
        "c1_before": at(t, c1, before),
        "vctrl_at_hold": at(t, vctrl, t_hand - 0.1e-9),
        "vctrl_after": at(t, vctrl, after),
        "c1_after": at(t, c1, after),
    }
    found["step_mv"] = (found["vctrl_after"] - found["vctrl_before"]) * 1e3
    found["c1_step_mv"] = (found["c1_after"] - found["c1_before"]) * 1e3
    found["c1_lag_mv"] = (found["c1_before"] - found["vctrl_before"]) * 1e3
    return found


def handover_step(corner, r_ring, log=print):
    """Run the hand-over at the corner; {"handover_step_mv": ...} for the loop bench's figures."""
    made, (t_open, t_hand) = deck(corner, r_ring)
    spice.run(made)
    found = step_figures(measure.read_wrdata(Path(corner.folder) / "handover.dat"), t_open, t_hand)
    log(f"loop: hand-over run (transistors: bias, cp, ugb, lpf, ladder, comparators, v2i into a stand-in "
        f"of the ring's load, PFD held; largest step {STEP[corner.name] * 1e12:g} ps): from the verify state at vhi the "
        f"shunt opens at {t_open * 1e9:.2f} ns, hold falls and the pump is enabled "
        f"{T_REF * 1e9:.0f} ns later. Before the shunt opens vctrl is {found['vctrl_before']:.5f} V and C1 "
        f"{found['c1_lag_mv']:+.3f} mV from it; at hold's fall vctrl is {found['vctrl_at_hold']:.5f} V; "
        f"{AFTER_PERIODS} periods after it {found['vctrl_after']:.5f} V (C1 moved {found['c1_step_mv']:+.3f} mV)")
    log(f"loop: handover_step_mv = vctrl {AFTER_PERIODS} periods after hold falls less vctrl before the shunt opens "
        f"(hand-over run, transistors, no pump pulse)")
    return {"handover_step_mv": found["step_mv"]}
