"""Command bench `powerup`: the IP's start-up from vdd = 0 at one corner (design review of the
first landing, L7; of the second landing, S3 and S4).

The start run is the whole IP on transistors through the fast supply ramp, and shows that the
ring starts on its own. The slow runs, one for each ramp, hold every block without a fast node
(the ring, the dividers and the output buffer are left out, the ring's supply stood in by a
resistor) until the figures are decided, and give the bias current, the buffer's precharge of
vctrl and C1 to vmid, and the V-to-I's current. The resistor is the ring's supply over its current
in the oscillator bench's tuning deck at the reset band with vctrl at vmid, the state that the
precharge aims at. The logic's outputs follow its own timing: reset to the ramp's end, then the
precharge, which ends with pre, then the search with vctrl held at vmid and the shunt closed.
Neither power-up run sets a node inside the IP (no .ic, no .nodeset). Every run starts once, and a
run that stops short fails the bench.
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
# us. The fast end, 100 ns, is where the slow filters lag the supply the most, and 1 us outlasts a
# bypass timed from the bias (design review of the second landing, S4). We assume that the
# system's power-on reset releases the logic as the ramp ends.
RAMPS = (100e-9, 1e-6)
RAMP = RAMPS[0]                           # the start run's
T_REF = 4e-9
PRECHARGE = 50 * T_REF                    # the sequencer's precharge, 50 reference periods
T_SEARCH = RAMP + PRECHARGE               # the search's first count starts here
# The bias and V-to-I rows give 300 ns from the start of the fast ramp to the search's first
# count. On a slower ramp the same 300 ns are counted back from its first count.
BUDGET = T_SEARCH

# the logic's outputs in reset: band 8, pump off, buffer holding vmid with the shunt closed, PFD
# and dividers held, N = 20, the V-to-I's filter bypass closed
RESET = {"band0": 0, "band1": 0, "band2": 0, "band3": 1, "boost": 0, "cp_en": 0, "hold": 1,
         "hsel0": 0, "hsel1": 0, "pfd_rst": 1, "div_rst": 1, "nsel0": 1, "nsel1": 0, "pre": 1,
         "shunt": 1}
RESET_BAND = sum(RESET[f"band{bit}"] << bit for bit in range(4))

# The whole IP costs about 24 ms of ngspice a time point, and gear takes about 260 points a cycle
# at the ring's edges, so cycles, not time, cost. The start run pauses for good once the ring has
# shown START_SWINGS full swings (below RING_LOW of vdd, then above RING_HIGH), and runs no longer
# than START_LIMIT, 30 ns past the rows' 300 ns.

# The start run stopped with "timestep too small" as the ring and the divide-by-two started (tt:
# 87.3 ns at a largest step of 150 ps, 78.9 ns at 150 ps with chgtol 1e-17, 87.3 ns at 50 ps with
# chgtol 1e-16). The log names node ref, but with ngdebug every node is NaN: a Newton iterate
# blew up across the divider's first edge, and each retry at an eighth of the step starts from
# it. Steps of at most 50 ps at chgtol 1e-18 ran through at tt, ss and ff.
START_STEP = 50e-12
# The slow run of the 100 ns ramp stopped the same way at 2 ns (ss: 13.1 ns into the ramp; 1 ns
# ran through). At 3 ns every slow run ran through, and the figures moved by under 0.4 ns.
SLOW_STEP = 3e-9

# The slow run lasts to the search's first count and two of the slowest time constants, so that
# the bypass's opening has one to decay before the settling check's window.
SLOW_TAUS = 2
# The slowest filters are the V-to-I's: 400 kOhm and 4 pF on its fixed current's gate and on its
# replica's mirror gate. The bias block's reference filter is 75 kOhm and 1 pF.
SLOW_TAU = 400e3 * 4e-12

CURRENT_TOLERANCE = 0.01                  # a current has settled within 1 % of its end value
VOLTAGE_TOLERANCE = 1e-3                  # vctrl and C1 within 1 mV of vmid, as in the buffer's deck
# Settled by the end: over the last slowest time constant the quantity moves less than this share
# of its tolerance. A single exponential of that time constant then has under 0.15 of the
# tolerance left to go.
DRIFT_SHARE = 0.25

RING_LOW, RING_HIGH = 0.2, 0.8            # a full-swing cycle goes below and above these shares of vdd
RING_CYCLES = 8                           # full-swing cycles the ring must show to the run's end
RING_GAP = 3                              # stopped: no edge in this many of its last periods
# Three swings over RING_CYCLES: the output's first rise with the supply can count as one, and
# ring_start drops a first cycle that is too long.
START_SWINGS = RING_CYCLES + 3
START_LIMIT = T_SEARCH + 30e-9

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


def search_drivers(ramp):
    """The logic's outputs from reset to the search: pre falls as the precharge ends, 200 ns after
    the ramp, and the rest keep their reset values, which the search's counts at vmid share. The
    run keeps them to its end and leaves out the verify's step to vhi (176 ns later) and the
    hand-over, as every figure is due by the search's first count."""
    lines = []
    for node, bit in RESET.items():
        if node == "pre":
            lines += stim.logic(node, [1, 0], [t_search(ramp)])
        else:
            lines += stim.inverter(f"d_{node}", node, "0" if bit else "vdrv")
    return lines


def t_search(ramp):
    """The search's first count: the reset ends with the ramp, then the precharge."""
    return ramp + PRECHARGE


def stopped_reference():
    # A reference that starts after the supply is the usual case. In reset it would clock only
    # the PFD, held clear, and the comparators.
    return ["* reference not running yet", *stim.inverter("d_ref", "ref", "vdrv")]


def supplies(ramp=RAMP):
    wave = f"pwl(0 0 {ramp:.6g} {{vdd}})"
    return [f"Vdd vdd 0 {wave}", f"Vdrv vdrv 0 {wave}"]


def start_control(name, limit=START_LIMIT, max_step=START_STEP, swings=START_SWINGS):
    """The start run's control block: the transient pauses at every swing of the ring's output
    to below RING_LOW and then above RING_HIGH of vdd (read on the swing node), and after
    `swings` of them it stays paused and its data is written. Breakpoints stay set once they
    have fired, so each is deleted before the next is set."""
    low, high = f"stop when v(swing) < {RING_LOW:g}", f"stop when v(swing) > {RING_HIGH:g}"
    control = spice.transient(1e-12, limit, max_step, f"{name}.dat", START_VECTORS)
    run = next(index for index, line in enumerate(control) if line.startswith("tran "))
    control[run:run + 1] = [low, control[run], "delete all", high, "resume", f"repeat {swings - 1}",
                            "  delete all", f"  {low}", "  resume", "  delete all", f"  {high}", "  resume", "end",
                            "delete all"]
    return control


def start_deck(corner, name="start", limit=START_LIMIT, max_step=START_STEP):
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
        "* the ring's output over vdd, for the run's pauses; it draws no current from the IP",
        "Bswing swing 0 v = v(xpll.rout) / max(v(vdd), 0.05)",
        *start_control(name, limit, max_step),
    ]
    return spice.Deck("\n".join(lines) + "\n", corner.folder, name, (f"{name}.dat",))


def slow_stop(corner, ramp):
    return t_search(ramp) + SLOW_TAUS * slow_tau(corner)


def slow_deck(corner, r_ring, ramp=RAMP, name="slow", max_step=SLOW_STEP, stop=None):
    stop = slow_stop(corner, ramp) if stop is None else stop
    lines = [
        "* dewfall power-up: the IP less its fast blocks from vdd = 0",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        f'.include "{PLL}"',
        slow_top(),
        *GEAR,
        *supplies(ramp),
        *stopped_reference(),
        *search_drivers(ramp),
        "Xpll ref band0 band1 band2 band3 boost cp_en hold hsel0 hsel1 pfd_rst div_rst pre shunt",
        "+ nsel0 nsel1 clk_out div lock_sample above below vdd 0 pll_slow",
        f".param rring={r_ring:.6g}",
        *[line for node in ("lock_sample", "above", "below") for line in top.logic_load(node)],
        *spice.transient(1e-12, stop, max_step, f"{name}.dat", SLOW_VECTORS),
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
    crosses into that band, interpolated). Raises MeasureError where q ends outside it, and
    where it never left it: a trace that shows no start-up has no settling time."""
    t, q = np.asarray(t, float), np.asarray(q, float)
    outside = np.abs(q - target) > tolerance
    if outside[-1]:
        raise measure.MeasureError(f"{what} ends {q[-1] - target:+.4g} from {target:.4g}, outside {tolerance:.4g}")
    if not outside.any():
        raise measure.MeasureError(f"{what} never leaves {tolerance:.4g} of {target:.4g}: no start-up to time")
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
    if len(edges) < 3:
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
    cpu = children_cpu()
    deck = start_deck(corner)
    spice.run(deck)
    data = measure.read_wrdata(Path(corner.folder) / deck.outputs[0], START_VECTORS)
    t = data["time"]
    t_start, edges = ring_start(t, data["v(xpll.rout)"], data["v(vdd)"])
    last = edges[-RING_CYCLES - 1:]
    log(f"powerup: start run (whole IP on transistors, paused for good after {START_SWINGS} full swings of the "
        f"ring, {t[-1] * 1e9:.1f} ns, {children_cpu() - cpu:.0f} s of "
        f"ngspice CPU): the ring runs full-swing from {t_start * 1e9:.2f} ns, {len(edges) - 1} cycles to the run's "
        f"end, {RING_CYCLES / (last[-1] - last[0]) / 1e9:.3f} GHz over the last {RING_CYCLES} with its supply at "
        f"{data['v(xpll.vring)'][-1]:.4f} V (not settled: the V-to-I's filters are still moving); at the end vctrl "
        f"is {data['v(xpll.vctrl)'][-1]:.4f} V against vmid {data['v(xpll.vmid)'][-1]:.4f} V")
    return t_start


def slow_run(corner, r_ring, ramp, name):
    deck = slow_deck(corner, r_ring, ramp, name)
    spice.run(deck)
    return measure.read_wrdata(Path(corner.folder) / deck.outputs[0], SLOW_VECTORS)


def slow_measure(data, tau, ramp):
    """(currents, precharge, (vctrl's time, C1's time)) of one slow run: each current's end value,
    settling time and error at the search's first count, and the precharge from the ramp's end."""
    t = data["time"]
    found = {what: current_figures(t, data[vector], tau, t_search(ramp), what) for what, vector in CURRENTS.items()}
    precharge, times = precharge_time(t, data["v(xpll.vctrl)"], data["v(xpll.xlpf.z)"], data["v(xpll.vmid)"],
                                      tau, ramp)
    return found, precharge, times


def slow_figures(corner, r_ring, ramp, log):
    tau = slow_tau(corner)
    name = f"slow_{ramp * 1e9:.0f}ns"
    cpu = children_cpu()
    data = slow_run(corner, r_ring, ramp, name)
    found, precharge, (t_vctrl, t_c1) = slow_measure(data, tau, ramp)
    t = data["time"]
    shift = t_search(ramp) - BUDGET
    log(f"powerup: slow run of the {ramp * 1e9:.0f} ns ramp (bias, V-to-I, ladder, buffer in hold with the shunt "
        f"closed, filter, pump off, PFD, sampler and comparators on transistors, the ring's supply into "
        f"{r_ring:.1f} Ohm; pre falls at {t_search(ramp) * 1e9:.0f} ns; {t[-1] * 1e9:.0f} ns, "
        f"{children_cpu() - cpu:.0f} s of ngspice CPU). Settled means moving less than {DRIFT_SHARE:g} of the "
        f"tolerance over the last {tau * 1e9:.0f} ns, the V-to-I's filter time constant at this corner")
    for what, (final, settled, error) in found.items():
        log(f"powerup: {ramp * 1e9:.0f} ns ramp: {what} current {final * 1e6:.3f} uA, within "
            f"{100 * CURRENT_TOLERANCE:g} % of it from {settled * 1e9:.1f} ns ({(settled - shift) * 1e9:.1f} ns on "
            f"the rows' count), {100 * error:+.2f} % at the search's first count")
    log(f"powerup: {ramp * 1e9:.0f} ns ramp: vctrl within {VOLTAGE_TOLERANCE * 1e3:g} mV of vmid from "
        f"{t_vctrl * 1e9:.1f} ns, C1 from {t_c1 * 1e9:.1f} ns, so {precharge * 1e9:.1f} ns after the ramp; at the "
        f"end vctrl - vmid is {1e3 * (data['v(xpll.vctrl)'][-1] - data['v(xpll.vmid)'][-1]):+.3f} mV")
    return found, precharge


def run_bench(corner, log=print):
    log(f"powerup: corner {corner}; vdd and the logic's supply ramp from 0 over "
        f"{' and '.join(f'{ramp * 1e9:.0f}' for ramp in RAMPS)} ns with the logic in reset (band {RESET_BAND}, "
        f"buffer holding vmid with the shunt closed, pump off, PFD and dividers held, N = 20, pre high) until the "
        f"ramp's end, then in the precharge for {PRECHARGE * 1e9:.0f} ns, after which pre falls and the search "
        f"starts. The bias and V-to-I settling times are counted from {BUDGET * 1e9:.0f} ns before the search's "
        f"first count (from vdd's start on the {RAMP * 1e9:.0f} ns ramp); the start run is of the "
        f"{RAMP * 1e9:.0f} ns ramp alone")
    figures = {"ring_start_ns": start_figures(corner, log) * 1e9}
    r_ring, i_tuned = ring_load(corner, log)
    bias = ("pump bias", "buffer bias", "V-to-I bias")
    worst = {"bias_settle_ns": -np.inf, "v2i_settle_ns": -np.inf, "precharge_ns": -np.inf}
    v2i_error = 0.0
    for ramp in RAMPS:
        found, precharge = slow_figures(corner, r_ring, ramp, log)
        shift = t_search(ramp) - BUDGET
        if ramp == RAMP:
            figures["bias_ua"] = found["pump bias"][0] * 1e6
            log(f"powerup: the slow run's V-to-I output ends {100 * (found['V-to-I output'][0] / i_tuned - 1):+.2f} % "
                f"from the tuning run's ring current")
        worst["bias_settle_ns"] = max(worst["bias_settle_ns"], (max(found[what][1] for what in bias) - shift) * 1e9)
        worst["v2i_settle_ns"] = max(worst["v2i_settle_ns"], (found["V-to-I output"][1] - shift) * 1e9)
        worst["precharge_ns"] = max(worst["precharge_ns"], precharge * 1e9)
        error = 100 * found["V-to-I output"][2]
        v2i_error = error if abs(error) > abs(v2i_error) else v2i_error
    figures.update(worst)
    figures["v2i_error_pct"] = v2i_error
    log("powerup: ring_start_ns (from the ramp's start) from the start run; bias_ua (the pump's bias) from the "
        "fast ramp's slow run; the worst of both ramps' slow runs for bias_settle_ns (the last of the three bias "
        "outputs) and v2i_settle_ns, both on the rows' count, v2i_error_pct (the V-to-I's output at the search's "
        "first count against its settled value) and precharge_ns (from the ramp's end)")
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
