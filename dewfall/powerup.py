"""Command bench `powerup`: the IP's start-up from vdd = 0 at one corner (design review of the
first landing, L7).

The start run is the whole IP on transistors through most of the supply ramp, and shows that the
ring starts on its own. The slow run holds every block without a fast node (the
ring, the dividers and the output buffer are left out, the ring's supply stood in by a resistor)
for seven of the V-to-I's filter time constants, and gives the bias current, the buffer's precharge
of vctrl and C1 to vmid, and the V-to-I's current. The resistor is the ring's supply over its
current in the oscillator bench's tuning deck at the reset band with vctrl at vmid, the state that
the precharge aims at. Neither power-up run sets a node inside the IP (no .ic, no .nodeset).
"""

import os
import resource
import sys
from pathlib import Path

import numpy as np

from dewfall import measure, osc, spice, stim, top

ROOT = Path(__file__).resolve().parents[1]
PLL = ROOT / "analog" / "pll.sp"

# A supply switch or regulator inside a system on chip brings a domain up in tens of ns to a few
# us. We take 100 ns, the fast end, where the slow filters lag the supply the most, and we assume
# that the system's power-on reset releases the logic as the ramp ends.
RAMP = 100e-9
T_REF = 4e-9
PRECHARGE = 50 * T_REF                    # the sequencer's precharge, 50 reference periods
T_SEARCH = RAMP + PRECHARGE               # the search's first count starts here

# the logic's outputs in reset: band 8, pump off, buffer holding vmid, PFD and dividers held, N = 20
RESET = {"band0": 0, "band1": 0, "band2": 0, "band3": 1, "boost": 0, "cp_en": 0, "hold": 1,
         "hsel0": 0, "hsel1": 0, "pfd_rst": 1, "div_rst": 1, "nsel0": 1, "nsel1": 0, "pre": 1,
         "shunt": 1}
RESET_BAND = sum(RESET[f"band{bit}"] << bit for bit in range(4))

# The whole IP costs about 24 ms of ngspice a time point, and gear takes about 260 points a cycle
# at the ring's edges, so the start run stops at 95 % of the ramp: run to 2 ns past the ramp's end
# it took 297 s at ff against the bench's 240 s. Its largest step serves the ramp before the ring
# starts. At 150 ps the run took a quarter less time than at 100 ps (tt, ff) and the ring's start
# moved by under 0.01 ns; 200 ps once stopped at 55 ns (tt) and gained nothing at tt since.
START_STOP = 0.95 * RAMP
START_STEP = 150e-12
SLOW_STEP = 2e-9
# A slow run that stops with "timestep too small" (ff: at 134 ns, node ref, whole CI run of
# a4d021d; 1 ns ran through) runs again at the next step here.
SLOW_STEPS = (SLOW_STEP, 1e-9, 5e-10)
# The slow run lasts the ramp and this many of the slowest time constants: the fewest with which a
# single exponential of that time constant still passes the settling check (DRIFT_SHARE).
SLOW_TAUS = 7
# The slowest filters are the V-to-I's: 200 kOhm and 2 pF on its fixed current's gate and on its
# replica's mirror gate. The bias block's reference filter is 75 kOhm and 1 pF.
SLOW_TAU = 200e3 * 2e-12

CURRENT_TOLERANCE = 0.01                  # a current has settled within 1 % of its end value
VOLTAGE_TOLERANCE = 1e-3                  # vctrl and C1 within 1 mV of vmid, as in the buffer's deck
# Settled by the end: over the last slowest time constant the quantity moves less than this share
# of its tolerance. A single exponential of that time constant then has under 0.15 of the
# tolerance left to go.
DRIFT_SHARE = 0.25

RING_LOW, RING_HIGH = 0.2, 0.8            # a full-swing cycle goes below and above these shares of vdd
RING_CYCLES = 8                           # full-swing cycles the ring must show to the run's end
RING_GAP = 3                              # stopped: no edge in this many of its last periods

START_VECTORS = ("v(vdd)", "v(xpll.rout)", "v(xpll.vring)", "v(xpll.vctrl)", "v(xpll.vmid)")
SLOW_VECTORS = ("v(vdd)", "v(xpll.vctrl)", "v(xpll.xlpf.z)", "v(xpll.vmid)", "v(xpll.vring)",
                "i(v.xpll.vring_i)", "i(v.xpll.vicp_i)", "i(v.xpll.viugb_i)", "i(v.xpll.viv2i_i)")
CURRENTS = {"pump bias": "i(v.xpll.vicp_i)", "buffer bias": "i(v.xpll.viugb_i)",
            "V-to-I bias": "i(v.xpll.viv2i_i)", "V-to-I output": "i(v.xpll.vring_i)"}


# Gear with a tight charge tolerance in both runs. Trap stopped with a time step too small as the
# ring started (tt, 81.9 ns, largest steps of 20 and 50 ps, with and without rshunt) and as the
# bias woke in the slow run (tt, 246.6 ns, 2 ns steps). Gear stopped too with the default chgtol,
# with 200 ps steps, or with trtol 20.
GEAR = [".options method=gear chgtol=1e-18"]


def slow_tau(corner):
    return SLOW_TAU * corner.params.get("rscale", 1.0) * corner.params.get("cscale", 1.0)


# ---------------------------------------------------------------- decks

def slow_top():
    """The IP less its fast blocks, with ammeters on the bias outputs and the ring's supply."""
    return top.derive_top(
        "pll_slow", drop=("xbias", "xring", "xdiv2", "xcount", "xout"),
        add=["* bias outputs through ammeters",
             "xbias icp_m iugb_m iv2i_m vdd vss bias",
             "Vicp_i icp_m icp 0",
             "Viugb_i iugb_m iugb 0",
             "Viv2i_i iv2i_m iv2i 0",
             "* stand-in of the ring's supply load, through an ammeter",
             "Vring_i vring vring_r 0",
             "Rring vring_r vss {rring}",
             "* the dividers hold div low in reset; clk_out open",
             "Rdiv div vss 1meg",
             "Rclk_out clk_out vss 1meg"])


def reset_drivers():
    """The logic's outputs at their reset values. Each driver's input sits on a rail of the
    logic's supply, so the outputs ramp with it."""
    lines = []
    for node, bit in RESET.items():
        lines += stim.inverter(f"d_{node}", node, "0" if bit else "vdrv")
    return lines


def stopped_reference():
    # A reference that starts after the supply is the usual case. In reset it would clock only
    # the PFD, held clear, and the comparators.
    return ["* reference not running yet", *stim.inverter("d_ref", "ref", "vdrv")]


def supplies():
    ramp = f"pwl(0 0 {RAMP:.6g} {{vdd}})"
    return [f"Vdd vdd 0 {ramp}", f"Vdrv vdrv 0 {ramp}"]


def start_deck(corner, name="start"):
    lines = [
        "* dewfall power-up: the whole IP on transistors from vdd = 0",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        f'.include "{PLL}"',
        *GEAR,
        *supplies(),
        *stopped_reference(),
        *reset_drivers(),
        "Xpll ref band0 band1 band2 band3 boost cp_en hold hsel0 hsel1 pfd_rst div_rst pre shunt",
        "+ nsel0 nsel1 clk_out div lock_sample above below vdd 0 pll",
        "Cload clk_out 0 20f",
        *top.logic_loads(),
        *spice.transient(1e-12, START_STOP, START_STEP, f"{name}.dat", START_VECTORS),
    ]
    return spice.Deck("\n".join(lines) + "\n", corner.folder, name, (f"{name}.dat",))


def slow_deck(corner, r_ring, name="slow", max_step=SLOW_STEP):
    lines = [
        "* dewfall power-up: the IP less its fast blocks from vdd = 0",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        f'.include "{PLL}"',
        slow_top(),
        *GEAR,
        *supplies(),
        *stopped_reference(),
        *reset_drivers(),
        "Xpll ref band0 band1 band2 band3 boost cp_en hold hsel0 hsel1 pfd_rst div_rst pre shunt",
        "+ nsel0 nsel1 clk_out div lock_sample above below vdd 0 pll_slow",
        f".param rring={r_ring:.6g}",
        *[line for node in ("lock_sample", "above", "below") for line in top.logic_load(node)],
        *spice.transient(1e-12, RAMP + SLOW_TAUS * slow_tau(corner), max_step, f"{name}.dat", SLOW_VECTORS),
    ]
    return spice.Deck("\n".join(lines) + "\n", corner.folder, name, (f"{name}.dat",))


# ---------------------------------------------------------------- measurements

def check_settled(t, q, tolerance, window, what):
    """Raise MeasureError unless q moved less than DRIFT_SHARE of tolerance over the run's last
    `window` seconds. Returns the movement."""
    t, q = np.asarray(t, float), np.asarray(q, float)
    if t[-1] - t[0] < window:
        raise measure.MeasureError(f"{what}: the run ({t[-1] * 1e9:.0f} ns) is shorter than the settling "
                                   f"window ({window * 1e9:.0f} ns)")
    tail = q[t >= t[-1] - window]
    drift = float(np.max(tail) - np.min(tail))
    if drift > DRIFT_SHARE * tolerance:
        raise measure.MeasureError(f"{what} has not settled by the run's end: it moved {drift:.4g} over the "
                                   f"last {window * 1e9:.0f} ns, more than {DRIFT_SHARE:g} of its tolerance {tolerance:.4g}")
    return drift


def settle_time(t, q, target, tolerance, what):
    """The time after which q stays within tolerance of target to the run's end (where it
    crosses into that band, interpolated). Raises MeasureError where q ends outside it."""
    t, q = np.asarray(t, float), np.asarray(q, float)
    outside = np.abs(q - target) > tolerance
    if outside[-1]:
        raise measure.MeasureError(f"{what} ends {q[-1] - target:+.4g} from {target:.4g}, outside {tolerance:.4g}")
    if not outside.any():
        return float(t[0])
    i = int(np.nonzero(outside)[0][-1])
    edge = target + tolerance * np.sign(q[i] - target)
    return float(t[i] + (edge - q[i]) * (t[i + 1] - t[i]) / (q[i + 1] - q[i]))


def current_figures(t, current, window, t_at, what):
    """(end value, settling time, relative error at t_at) of a current that settles to its end
    value within CURRENT_TOLERANCE."""
    current = np.asarray(current, float)
    final = float(current[-1])
    if final == 0:
        raise measure.MeasureError(f"{what} ends at zero")
    tolerance = CURRENT_TOLERANCE * abs(final)
    check_settled(t, current, tolerance, window, what)
    settled = settle_time(t, current, final, tolerance, what)
    error = float(np.interp(t_at, t, current)) / final - 1
    return final, settled, error


def precharge_time(t, vctrl, c1, vmid, window, t_from):
    """Time from t_from until vctrl and C1 both stay within VOLTAGE_TOLERANCE of vmid, and the
    times at which each of them got there."""
    times = []
    for name, node in (("vctrl", vctrl), ("C1", c1)):
        error = np.asarray(node, float) - np.asarray(vmid, float)
        check_settled(t, error, VOLTAGE_TOLERANCE, window, f"{name} - vmid")
        times.append(settle_time(t, error, 0.0, VOLTAGE_TOLERANCE, f"{name} - vmid"))
    return max(times) - t_from, times


def ring_start(t, v, vdd, t_end=None):
    """(first edge, edges) of the ring's last unbroken run of full-swing cycles, which must reach
    the run's end.

    Edges are v's rising crossings of vdd(t)/2. A cycle from one edge to the next is full-swing
    when v goes below RING_LOW and above RING_HIGH of vdd within it and it is no longer than twice
    the cycle after it (a long first interval is the supply's own rise, not a cycle). The run must
    hold RING_CYCLES cycles, and a ring with no edge in its last RING_GAP periods has stopped."""
    t, v, vdd = np.asarray(t, float), np.asarray(v, float), np.asarray(vdd, float)
    t_end = t[-1] if t_end is None else t_end
    share = np.where(vdd > 0.05, v / np.maximum(vdd, 0.05), 0.0)
    edges = measure.crossings(t, share, 0.5, "rise")
    if len(edges) < RING_CYCLES + 1:
        raise measure.MeasureError(f"the ring shows {max(len(edges) - 1, 0)} cycles, need {RING_CYCLES}")
    periods = np.diff(edges)
    if t_end - edges[-1] > RING_GAP * periods[-1]:
        raise measure.MeasureError(f"the ring stopped: its last edge at {edges[-1] * 1e9:.2f} ns, "
                                   f"{(t_end - edges[-1]) * 1e9:.2f} ns before the run's end")
    bounds = np.searchsorted(t, edges)
    good = []
    for k, (a, b) in enumerate(zip(bounds[:-1], bounds[1:])):
        inside = share[a:b + 1]
        swing = inside.min() < RING_LOW and inside.max() > RING_HIGH
        following = periods[k + 1] if k + 1 < len(periods) else periods[k - 1]
        good.append(swing and periods[k] <= 2 * following)
    good = np.array(good)
    bad = np.nonzero(~good)[0]
    first = int(bad[-1]) + 1 if len(bad) else 0
    if len(good) - first < RING_CYCLES:
        raise measure.MeasureError(f"the ring's last run of full-swing cycles holds {len(good) - first}, "
                                   f"need {RING_CYCLES}")
    return float(edges[first]), edges[first:]


def supply_load(vring, iring):
    """The ring's supply over its current."""
    if not (vring > 0 and iring > 0):
        raise measure.MeasureError(f"ring supply {vring:.4g} V at {iring:.4g} A: no load to stand in")
    return vring / iring


# ---------------------------------------------------------------- the bench

def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def ring_load(corner, log):
    """The ring's supply load at the reset band with vctrl at vmid, from the oscillator bench's
    tuning deck (bias, V-to-I, ring, ladder, divide-by-two and output buffer, started from an
    operating point), and its frequency there."""
    point = (RESET_BAND, "vmid")
    f, _, ends, _ = osc.tune(corner, [point])[point]
    r_ring = supply_load(ends["vring"], ends["iring"])
    log(f"powerup: tuning run (the osc bench's deck, transistors) of band {RESET_BAND} at vmid: {f / 1e9:.3f} GHz, "
        f"the ring's supply {ends['vring']:.4f} V at {ends['iring'] * 1e3:.3f} mA, so {r_ring:.1f} Ohm, "
        f"the slow run's stand-in")
    return r_ring, ends["iring"]


def start_figures(corner, log):
    deck = start_deck(corner)
    cpu = children_cpu()
    spice.run(deck)
    data = measure.read_wrdata(Path(corner.folder) / deck.outputs[0], START_VECTORS)
    t = data["time"]
    t_start, edges = ring_start(t, data["v(xpll.rout)"], data["v(vdd)"])
    last = edges[-RING_CYCLES - 1:]
    log(f"powerup: start run (whole IP on transistors, {t[-1] * 1e9:.0f} ns, {children_cpu() - cpu:.0f} s of "
        f"ngspice CPU): the ring runs full-swing from {t_start * 1e9:.2f} ns, {len(edges) - 1} cycles to the run's "
        f"end, {RING_CYCLES / (last[-1] - last[0]) / 1e9:.3f} GHz over the last {RING_CYCLES} with its supply at "
        f"{data['v(xpll.vring)'][-1]:.4f} V (not settled: the V-to-I's filters are still moving); at the end vctrl "
        f"is {data['v(xpll.vctrl)'][-1]:.4f} V against vmid {data['v(xpll.vmid)'][-1]:.4f} V")
    return t_start


def slow_figures(corner, r_ring, log):
    tau = slow_tau(corner)
    cpu = children_cpu()
    step = spice.run_stepped(lambda max_step: slow_deck(corner, r_ring, max_step=max_step), SLOW_STEPS, log,
                             "powerup: the slow run")
    deck = slow_deck(corner, r_ring, max_step=step)
    data = measure.read_wrdata(Path(corner.folder) / deck.outputs[0], SLOW_VECTORS)
    t = data["time"]
    log(f"powerup: slow run (bias, V-to-I, ladder, buffer in hold, filter, pump off, PFD, sampler and comparators "
        f"on transistors, the ring's supply into {r_ring:.1f} Ohm; {t[-1] * 1e9:.0f} ns, {children_cpu() - cpu:.0f} s "
        f"of ngspice CPU). Settled means moving less than {DRIFT_SHARE:g} of the tolerance over the last "
        f"{tau * 1e9:.0f} ns, the V-to-I's filter time constant at this corner")
    found = {}
    for what, vector in CURRENTS.items():
        found[what] = current_figures(t, data[vector], tau, T_SEARCH, what)
        final, settled, error = found[what]
        log(f"powerup: {what} current {final * 1e6:.3f} uA, within {100 * CURRENT_TOLERANCE:g} % of it from "
            f"{settled * 1e9:.1f} ns, {100 * error:+.2f} % at the search's start")
    precharge, (t_vctrl, t_c1) = precharge_time(t, data["v(xpll.vctrl)"], data["v(xpll.xlpf.z)"],
                                                data["v(xpll.vmid)"], tau, RAMP)
    log(f"powerup: vctrl within {VOLTAGE_TOLERANCE * 1e3:g} mV of vmid from {t_vctrl * 1e9:.1f} ns, C1 from "
        f"{t_c1 * 1e9:.1f} ns; at the end vctrl - vmid is "
        f"{1e3 * (data['v(xpll.vctrl)'][-1] - data['v(xpll.vmid)'][-1]):+.3f} mV")
    return found, precharge


def run_bench(corner, log=print):
    log(f"powerup: corner {corner}; vdd and the logic's supply ramp from 0 over {RAMP * 1e9:.0f} ns with the logic "
        f"in reset (band {RESET_BAND}, buffer holding vmid, pump off, PFD and dividers held, N = 20); the reset is "
        f"taken to end with the ramp, so the precharge ends and the search starts at {T_SEARCH * 1e9:.0f} ns")
    figures = {"ring_start_ns": start_figures(corner, log) * 1e9}
    r_ring, i_tuned = ring_load(corner, log)
    found, precharge = slow_figures(corner, r_ring, log)
    figures["bias_ua"] = found["pump bias"][0] * 1e6
    figures["bias_settle_ns"] = max(found[what][1] for what in ("pump bias", "buffer bias", "V-to-I bias")) * 1e9
    figures["v2i_settle_ns"] = found["V-to-I output"][1] * 1e9
    figures["v2i_error_pct"] = 100 * found["V-to-I output"][2]
    figures["precharge_ns"] = precharge * 1e9
    log(f"powerup: the slow run's V-to-I output ends {100 * (found['V-to-I output'][0] / i_tuned - 1):+.2f} % from "
        f"the tuning run's ring current")
    log("powerup: ring_start_ns (from the ramp's start) from the start run; bias_ua (the pump's bias), "
        "bias_settle_ns (the last of the three bias outputs, from the ramp's start), v2i_settle_ns (from the "
        "ramp's start), v2i_error_pct (the V-to-I's output at the search's start against its settled value) and "
        "precharge_ns (from the ramp's end) from the slow run")
    log(f"powerup: ngspice CPU time of the bench {children_cpu():.0f} s")
    return figures


def main():
    # its short chain of runs fills the machine's gaps (dewfall.cores)
    os.environ["DEWFALL_LAST"] = "1"
    try:
        corner = spice.corner_from_environment()
        figures = run_bench(corner)
    except (spice.SpiceError, measure.MeasureError) as error:
        print(f"powerup: failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
