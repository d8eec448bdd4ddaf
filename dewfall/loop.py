"""The loop bench: band search, settling run, and ten reference cycles on transistors alone.

Printed figures (architecture, "Benches and sign-off"), each naming its run in the log:
- preset_band: the band of every loop run, from PRESET_BAND for the corner. The oscillator's fit
  must put the lock voltage inside the comparators' window (vlo to vhi), else the bench fails.
  With DEWFALL_SEARCH=1 the counting search on transistors (dewfall.search) runs first and
  search_code is printed; it must equal the preset band.
- settled, start_error_ps, lock_error_ps, static_phase_error_ps: from the settling run. The whole
  transistor loop would take hours of ngspice to settle, so, as the specification allows, the
  settling run has a behavioural oscillator and dividers (benches/behav/vcodiv_behav.sp: an
  analog quadrature oscillator at f(vctrl) / N, f a cubic fitted to this corner's V-to-I and
  ring tuning of the preset band, simulated here first, delayed by the dividers' latency
  measured on transistors) and every other block on transistors, the V-to-I included (its
  output into a stand-in of the ring's supply load). It starts from the preset code with vctrl
  and C1 off their lock value and the divided edge off ref, and runs SETTLE_PERIODS reference
  periods. The lock figures are printed only once it has settled.
- count_error, correction_ok, power_mw: from two runs of ten reference cycles of the whole IP on
  transistors alone, with a phase offset of each sign. A short run of the whole IP with the PFD
  held in reset goes first: it measures the IP's own ring at the fit's lock voltage, the first
  divided edge, and the dividers' latency. The ten-cycle runs start from that run's state just
  before its first divided edge (every node, vctrl and C1 trimmed by the ring's error over the
  fit's Kv), beside the settling run, and their errors count from the settling run's settled
  error.
- handover_step_mv: vctrl's step at the hand-over from the buffer's hold to the pump, from a short
  run of the blocks on vctrl (dewfall.handover) beside the settling run.
- model_error_pct: the time model against the settling run's phase errors, with the pump's and
  vctrl's measurements (dewfall.loopparts) run beside the settling run.

A run that fails or stops fails the bench; no run is run again.
"""

import concurrent.futures
import dataclasses
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from dewfall import handover, loopparts, measure, osc, search, spice, stim, top
from dewfall.model import params, timemodel

ROOT = Path(__file__).resolve().parents[1]
PLL = ROOT / "analog" / "pll.sp"
BEHAV = ROOT / "benches" / "behav" / "vcodiv_behav.sp"

N = 20
F_REF = 250e6
T_REF = 1 / F_REF
NSEL = search.NSEL
# The band that the counting search on transistors chose at each corner for N = 20 (the whole
# sign-off run of commit 2fa1f58). `make search` runs that search again and checks it.
PRESET_BAND = {"tt": 10, "ss": 12, "ff": 7}
# vctrl = vdd * k / 14 for the oscillator's fit, the comparators' window (vlo = 5/14, vhi = 9/14).
# The loop runs keep vctrl within tens of mV of lock, which lies between 7/14 and 8/14 at every
# corner, so the lock voltage is the one that the taps 4/14 to 10/14 gave.
FIT_TAPS = (5, 6, 7, 8, 9)
JOBS = 3                      # parallel ngspice runs unless DEWFALL_JOBS says otherwise
# Largest steps by corner. Once a step's Newton iteration fails, ngspice with the kit's OSDI models
# fails every smaller step too, down to "timestep too small" (the matrix goes singular, so the
# node it names is only the first one, ref_mid). A step that jumps into a fast edge starts it, so
# each run keeps under the largest step that ran through it at the corner. The settling run
# stopped at 6 ps at tt (8.1 ns) and at 5 ps at ff (4.15 ns, the first divided edge).
SETTLE_STEP = {"tt": 5e-12, "ss": 5e-12, "ff": 4e-12}
# The whole IP on transistors, 50 steps a cycle of the ring at 5 GHz. At ff 4 ps stopped on edges
# of the ring's tap (1.0 and 9.3 ns) and 3 ps at a pump pulse (the +50 ps run, 8.3 ns); 2 ps
# has run through every ff run.
RING_STEP = {"tt": 4e-12, "ss": 4e-12, "ff": 2e-12}

# settling run
# vctrl and C1 start below the behavioural oscillator's own lock voltage (where its cubic gives
# N * f_ref) by the voltage that the phase step's own charge puts on C1, so that the slow R1*C1
# mode is not excited and the run settles within 30 reference periods. 0.3 mV off that start
# leaves a tail of about 2.5 ps that decays with R1*C1 (tt), and the run then needs three R1*C1.
START_OFFSET_V = {"tt": -0.00155, "ss": -0.00119, "ff": -0.0024}
START_LEAD = 150e-12          # and the first divided edge lags the first ref edge by about this much
T_SETTLE_RELEASE = 3e-9       # PFD released here
T_SETTLE_REF = 4e-9           # first ref edge at the bench source
SETTLE_PERIODS = 42           # the run's length after the first ref edge, in reference periods
LAST = 10                     # cycles over which lock is judged
SETTLED_PS = 0.5              # settled: mean of the last ten within this of the ten before
# Delay of the behavioural divider's two output inverters (diva to div at vdd/2, with the PFD's
# input and the logic's load on div), taken off the measured latency; the settling run measures
# the behavioural divider's whole latency again and fails beyond LATENCY_TOLERANCE.
BEHAV_INVERTERS = 8e-12
LATENCY_TOLERANCE = 4e-12

# Charge tolerances (ngspice's default is 1e-14). The settling run at 1e-16 took 936 s of CPU at tt
# against about 1500 s at 1e-18, its lock error 1.50 -> 1.60 ps, static error 1.41 -> 1.34 ps and
# start error 131.5 -> 132.1 ps; at the default and at 1e-15 it stopped at 4.07 ns, the first
# pump pulse. The whole-IP runs keep the default: there every step sits at the largest, and the
# runs that took more steps at an edge (1e-16) stopped sooner. The PFD-held run trims the
# ten-cycle runs, which go on from its state, so the three share their options and step.
SETTLE_OPTIONS = ".options method=trap chgtol=1e-16 rshunt=1e9"
RING_OPTIONS = ".options method=trap rshunt=1e9"

# ten-cycle runs
CYCLES = 10                   # reference cycles after the start error
OFFSET = 50e-12               # phase offset added to the settled error, each sign; well above the
                              # static error and the trim's remainder
# Dividers released here in the PFD-held run. The ring runs from t = 0, but its band bank's
# switched-off branches float: each off switch's drain node charge-pumps through the switch as the
# ring swings, and the ring slows by 0.1-0.2 % over the first 10-20 ns (0.25 % at ss, PFD held,
# vctrl fixed: the design notes). Released at 2 ns, the PFD-held run read the ring 10 MHz fast at
# ss and the ten-cycle runs drifted 5 ps a cycle late. By 12 ns all but about 1 MHz of it has passed.
T_RELEASE_CYCLES = 12e-9
# The ring's supply, held for the operating point of a run that starts the ring: with vring free,
# its first guess decided whether gmin stepping reached an operating point (ss failed from
# {vdd*0.8}, tt from none). Held at {vdd*2/3}, tt failed from the lock voltage of 9521c60's fit
# (0.3824 V); at {vdd*0.55} the three corners' held runs reach it, and so did 8 of 9 starts 1 mV
# either side (tt failed 1 mV above). The whole IP's operating point stays this sensitive.
RING_SUPPLY = "{vdd*0.55}"
# The held run keeps its points from just before its first ref edge, and writes its whole state
# there too. Each ten-cycle run starts from the state SNAPSHOT_LEAD before the held run's first
# divided edge, with the ring settled, the dividers counting and ref low (a restart of the held
# run from its own state moved its ring edges by under 0.4 ps).
HELD_SAVE = 0.1e-9
HELD_STATE = "held_state.raw"
SNAPSHOT_LEAD = 0.3e-9
CORRECTION_SHARE = 0.5        # C1 must move by at least this share of Icp * sum|e| / C1
RESIDUE = 0.7                 # and the error must fall below this share of its start

# model agreement
# The model's oscillator is the settling run's own: the cubic, given to the model at the lock
# voltage and this far either side (the run stays within 10 mV of lock). The least-squares
# quadratic through the seven tuning points, which the model took before, sat 0.1-0.3 % off the
# cubic near lock: a drift of several ps a cycle that the model read as a weaker loop (design notes).
MODEL_SPAN = 0.03

SETTLE_VECTORS = ("v(ref)", "v(div)", "v(xpll.vctrl)", "v(xpll.xlpf.z)", "v(xpll.xvco.x)",
                  "v(xpll.xvco.y)", "v(xpll.vring)", "v(lock_sample)", "v(above)", "v(below)")
CYCLE_VECTORS = ("v(ref)", "v(div)", "v(xpll.rout)", "v(xpll.d2)", "v(xpll.vctrl)", "v(xpll.xlpf.z)",
                 "v(xpll.vring)", "i(vdd)")
PUMP_VECTORS = ("i(vhold_up)", "i(vhold_dn)")


def filter_at(corner):
    """(R1, C1, C2) at the corner's rscale and cscale."""
    r1, c1, c2 = top.filter_values()
    rscale, cscale = corner.params.get("rscale", 1.0), corner.params.get("cscale", 1.0)
    return r1 * rscale, c1 * cscale, c2 * cscale


# ---------------------------------------------------------------- the oscillator's fit

def fit_oscillator(corner, band, log):
    """(vctrl, f, vring, current, taps) of the preset band on transistors at this corner: the osc
    bench's tuning deck at vctrl = K/14 of vdd, each run once and measured over the osc bench's
    window with its settling check; vring and current are the ring's own supply and supply
    current, taps the ladder's taps."""
    # no first guess of vring: {vdd*0.8} gave NaN in gmin stepping at tt (taps 5 to 7 of 14) and
    # {vdd*2/3} at ss (tap 6)
    t_stop = osc.whole_ps(osc.T_START + osc.WINDOW)
    decks = [osc.tuning_deck(corner, band, f"{k}/14", t_stop, None) for k in FIT_TAPS]
    spice.run_many(decks)
    results = []
    for deck in decks:
        data = measure.read_wrdata(Path(deck.folder) / deck.outputs[0], osc.TUNE_VECTORS)
        try:
            results.append(osc.tuning_point(data, corner.vdd, osc.T_START))
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{deck.name}: {error}") from None
    volts = np.array([ends["vctrl"] for _, _, ends in results])
    freqs = np.array([f for f, _, _ in results])
    vring = np.array([ends["vring"] for _, _, ends in results])
    current = np.array([ends["iring"] for _, _, ends in results])
    if np.any(np.diff(freqs) <= 0):
        raise measure.MeasureError(f"band {band}'s tuning is not monotonic: {freqs / 1e9}")
    log("loop: oscillator fit, transistors (bias, v2i, ring, ladder, tspc2, outbuf), band "
        f"{band}: " + ", ".join(f"{v:.3f} V {f / 1e9:.3f} GHz" for v, f in zip(volts, freqs)))
    taps = {name: results[0][2][name] for name in ("vlo", "vmid", "vhi")}
    return volts, freqs, vring, current, taps


def lock_voltage(volts, freqs, f_target):
    if not freqs[0] <= f_target <= freqs[-1]:
        raise measure.MeasureError(f"{f_target / 1e9:.3f} GHz is outside the band's "
                                   f"{freqs[0] / 1e9:.3f} to {freqs[-1] / 1e9:.3f} GHz")
    return float(np.interp(f_target, freqs, volts))


def for_corner(table, corner, what):
    """table's entry for the corner; a corner the bench has no entry for raises."""
    if corner.name not in table:
        raise measure.MeasureError(f"no {what} for corner {corner.name!r} (have {', '.join(table)})")
    return table[corner.name]


def preset_band(corner):
    return for_corner(PRESET_BAND, corner, "preset band")


def start_offset(corner):
    return for_corner(START_OFFSET_V, corner, "settling start")


def check_window(band, v_lock, vlo, vhi):
    """The preset band must hold N * f_ref with vctrl inside the comparators' window."""
    if not vlo < v_lock < vhi:
        raise measure.MeasureError(f"band {band} locks at {v_lock:.4f} V, outside the window "
                                   f"{vlo:.4f} to {vhi:.4f} V: the preset band is wrong at this corner")


def check_search(band, found):
    if found != band:
        raise measure.MeasureError(f"the search on transistors chose band {found}, the preset band is {band}")


def cubic_fit(volts, freqs):
    """f(v) = f0 + f1 v + f2 v^2 + f3 v^3 through the tuning points, least squares; the fit's
    largest error must stay under 0.5 % of f (else the stand-in is not the corner's ring)."""
    coefficients = np.polyfit(volts, freqs, 3)[::-1]
    error = np.max(np.abs(np.polyval(coefficients[::-1], volts) / freqs - 1))
    if error > 0.005:
        raise measure.MeasureError(f"the cubic misses the tuning by {100 * error:.2f} %")
    return coefficients, error


def cubic(coefficients, v):
    return float(np.polyval(coefficients[::-1], v))


def cubic_slope(coefficients, v):
    return float(np.polyval(np.polyder(coefficients[::-1]), v))


def cubic_lock(coefficients, f_target, v_near):
    """The voltage near v_near at which the cubic gives f_target (Newton's method)."""
    v = v_near
    for _ in range(20):
        slope = cubic_slope(coefficients, v)
        if slope <= 0:
            raise measure.MeasureError(f"the fit's Kv is {slope:g} Hz/V at {v:.4f} V")
        step = (cubic(coefficients, v) - f_target) / slope
        v -= step
        if abs(step) < 1e-9:
            return v
    raise measure.MeasureError(f"no voltage near {v_near:.4f} V gives {f_target / 1e9:.4f} GHz on the fit")


# ---------------------------------------------------------------- decks

def settle_top():
    """analog/pll.sp with its ring, dividers and output buffer replaced by the fitted
    behavioural oscillator and dividers; every other block as it is in the IP, the V-to-I
    included, so that vctrl carries its input devices."""
    return top.derive_top(
        "pll_settle", drop=("xring", "xdiv2", "xcount", "xout"),
        add=["* behavioural oscillator and dividers, fitted at this corner",
             "xvco vctrl div vdd vss vcodiv_behav f0={f0} f1={f1} f2={f2} f3={f3} n={ndiv} delay={delay}",
             "* stand-in of the ring's supply load: the ring's supply over the ring's own supply current",
             "* at the lock voltage (tuning runs), so the V-to-I's output device sits where it does in the IP",
             "Rring vring vss {rring}",
             "* clk_out left open",
             "Rclk_out clk_out vss 1meg"])


def logic_inputs(band, n, extra):
    nsel0, nsel1 = NSEL[n]
    levels = {f"band{bit}": [(band >> bit) & 1] for bit in range(4)}
    levels.update(boost=[0], cp_en=[1], hold=[0], hsel0=[0], hsel1=[0], nsel0=[nsel0], nsel1=[nsel1],
                  pre=[0], shunt=[0])
    lines = []
    for node, bits in levels.items():
        lines += stim.logic(node, bits)
    for node, (bits, times) in extra.items():
        lines += stim.logic(node, bits, times)
    return lines


@dataclasses.dataclass(frozen=True)
class SettleStart:
    """The settling run's start: vctrl, C1, the behavioural oscillator's state (x, y) and the
    first rising edge of ref's bench source."""

    v_ctrl: float
    v_c1: float
    x: float
    y: float
    ref_delay: float


def settle_deck(corner, band, coefficients, delay, r_ring, start, t_pfd, t_stop, name="settle"):
    f0, f1, f2, f3 = coefficients
    lines = [
        f"* dewfall loop settling run: band {band}, N = {N}; behavioural oscillator and dividers",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        f'.include "{BEHAV}"',
        settle_top(),

        SETTLE_OPTIONS,
        top.LATCH_NODESET,
        "Vdd vdd 0 {vdd}",
        "Vdrv vdrv 0 {vdd}",
        *stim.clock("ref", T_REF, start.ref_delay),
        *logic_inputs(band, N, {"pfd_rst": ([1, 0], [t_pfd]), "div_rst": ([0], [])}),
        "Xpll ref band0 band1 band2 band3 boost cp_en hold hsel0 hsel1 pfd_rst div_rst pre shunt",
        "+ nsel0 nsel1 clk_out div lock_sample above below vdd 0 pll_settle",
        "* the logic's inputs",
        *top.logic_loads(),
        f".param f0={f0:.8g} f1={f1:.8g} f2={f2:.8g} f3={f3:.8g} ndiv={N} delay={delay:.6g} rring={r_ring:.6g}",
        f".ic v(xpll.vctrl)={start.v_ctrl:.6f} v(xpll.xlpf.z)={start.v_c1:.6f} "
        f"v(xpll.xvco.x)={start.x:.9f} v(xpll.xvco.y)={start.y:.9f} {top.COMPARATOR_START}",
        *spice.transient(1e-12, t_stop, for_corner(SETTLE_STEP, corner, "settling run's step"), f"{name}.dat",
                         SETTLE_VECTORS),
    ]
    return spice.Deck("\n".join(lines) + "\n", corner.folder, name, (f"{name}.dat",), timeout=7200)


def transistor_deck(corner, band, v_ctrl, v_c1, t_release, ring_supply=RING_SUPPLY, name="cycles",
                    t_stop=None, t_pfd=None, ref_delay=None, max_step=None, state=None, save_from=0.0,
                    state_file=None):
    """The whole IP on transistors. From the operating point, the ring starts from one stage held
    low at t = 0 with its supply held at ring_supply (None: free) for the operating point; with
    state ({node: volts}, every node of an earlier run of this deck but those its sources drive),
    the run goes on from that state with vctrl and C1 at v_ctrl and v_c1. The dividers are
    released at t_release (None: running from t = 0); ref's source has its first rising edge at
    ref_delay (default: the logic's clock-to-output before the release). With t_pfd None the PFD
    stays in reset, so the pump gives no pulse and vctrl stays where it starts (the pump stays
    enabled: the same operating point as the runs that follow). The largest step is the corner's
    RING_STEP unless max_step says otherwise."""
    ref_delay = t_release - search.T_LOGIC if ref_delay is None else ref_delay
    pfd = ([1], []) if t_pfd is None else ([1, 0], [t_pfd])
    divider = ([0], []) if t_release is None else ([1, 0], [t_release])
    max_step = for_corner(RING_STEP, corner, "whole-IP step") if max_step is None else max_step
    if state is None:
        start = [f".ic v(xpll.vctrl)={v_ctrl:.6f} v(xpll.xlpf.z)={v_c1:.6f} {top.COMPARATOR_START} "
                 + " ".join(f"v(xpll.xring.{node})={value}" for node, value in osc.RING_START)
                 + (f" v(xpll.vring)={ring_supply}" if ring_supply else "")]
    else:
        levels = dict(state, **{"xpll.vctrl": v_ctrl, "xpll.xlpf.z": v_c1})
        entries = [f"v({node})={value:.9g}" for node, value in sorted(levels.items())]
        start = ["* every node from the PFD-held run's state"]
        start += [(".ic " if k == 0 else "+ ") + " ".join(entries[k:k + 6]) for k in range(0, len(entries), 6)]
    lines = [
        f"* dewfall loop on transistors alone: band {band}, N = {N}",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        f'.include "{PLL}"',
        RING_OPTIONS,
        top.LATCH_NODESET,
        "* supplies at their level from the operating point (the V-to-I's bias filter has a time",
        "* constant of hundreds of ns)",
        "Vdd vdd 0 {vdd}",
        "Vdrv vdrv 0 {vdd}",
        *stim.clock("ref", T_REF, ref_delay),
        *logic_inputs(band, N, {"pfd_rst": pfd, "div_rst": divider}),
        "Xpll ref band0 band1 band2 band3 boost cp_en hold hsel0 hsel1 pfd_rst div_rst pre shunt",
        "+ nsel0 nsel1 clk_out div lock_sample above below vdd 0 pll",
        "Cload clk_out 0 20f",
        "* the logic's inputs",
        *top.logic_loads(),
        *start,
        *spice.transient(1e-12, t_stop, max_step, f"{name}.dat", CYCLE_VECTORS, save_from, state_file),
    ]
    return spice.Deck("\n".join(lines) + "\n", corner.folder, name, (f"{name}.dat",), timeout=5400)


def source_nodes(text):
    """The nodes that a deck's voltage sources drive (their first node)."""
    return {line.split()[1].lower() for line in text.splitlines() if line[:1] in "Vv" and len(line.split()) > 2}


def held_state(deck, t):
    """(time, {node: volts}) of the held run at its last point at or before t: every node of its
    state file but the device-internal ones and those its sources drive."""
    when, point = measure.read_raw_point(Path(deck.folder) / HELD_STATE, t)
    driven = source_nodes(deck.text)
    state = {name[2:-1]: value for name, value in point.items()
             if name.startswith("v(") and "#" not in name and name[2:-1] not in driven}
    if not {"xpll.vctrl", "xpll.xlpf.z", "xpll.xring.n1"} <= state.keys():
        raise measure.MeasureError(f"{deck.name}'s state holds no vctrl, C1 or ring node")
    return when, state


def pump_deck(corner, v_ctrl, name="pump"):
    """The pump's UP and DN currents at vctrl = v_ctrl: two pumps, each with its own bias block,
    one with UP held on and one with DN, their vctrl and dummy outputs held by sources at
    v_ctrl (the buffer holds vdum at vctrl in the IP); the operating point only."""
    lines = [
        f"* dewfall loop: pump currents at vctrl = {v_ctrl:.4f} V",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        ".options method=trap rshunt=1e9",
        "Vdd vdd 0 {vdd}",
        "Vdrv vdrv 0 {vdd}",
    ]
    for pump, (up, dn) in (("up", (1, 0)), ("dn", (0, 1))):
        for node, bit in ((f"{pump}_up", up), (f"{pump}_upb", 1 - up), (f"{pump}_dn", dn),
                          (f"{pump}_dnb", 1 - dn), (f"{pump}_en", 1), (f"{pump}_boost", 0)):
            lines += stim.logic(node, [bit])
        lines += [
            f"Xbias_{pump} icp_{pump} iugb_{pump} iv2i_{pump} vdd 0 bias",
            f"Nugb_{pump} iugb_{pump} iugb_{pump} 0 0 nmos_lvt l=20n nfin=4",
            f"Nv2i_{pump} iv2i_{pump} iv2i_{pump} 0 0 nmos_lvt l=20n nfin=4",
            f"Xcp_{pump} {pump}_up {pump}_upb {pump}_dn {pump}_dnb {pump}_boost vctrl_{pump} vdum_{pump} "
            f"icp_{pump} {pump}_en vdd 0 cp",
            f"Vhold_{pump} vctrl_{pump} 0 {v_ctrl:.6f}",
            f"Vdum_{pump} vdum_{pump} 0 {v_ctrl:.6f}",
        ]
    lines += spice.transient(1e-12, 3e-12, 1e-12, f"{name}.dat", PUMP_VECTORS)
    return spice.Deck("\n".join(lines) + "\n", corner.folder, name, (f"{name}.dat",), timeout=3600)


def pump_currents(data):
    """(UP, DN) in A from the pump deck: UP flows into the holding source, DN out of it."""
    up, dn = float(data["i(vhold_up)"][-1]), -float(data["i(vhold_dn)"][-1])
    if not (up > 0 and dn > 0):
        raise measure.MeasureError(f"pump currents UP {up * 1e6:.2f} uA, DN {dn * 1e6:.2f} uA: not both into and out of vctrl")
    return up, dn


# ---------------------------------------------------------------- the PFD-held run

@dataclasses.dataclass(frozen=True)
class Held:
    """What the PFD-held run of the whole IP shows: the ring's frequency between the dividers'
    release and the first divided edge, that edge, the dividers' latency (ring edge to divided
    edge at the PFD), the delay of ref's driver, and the ring's mean supply."""

    f_ring: float
    t_div: float
    latency: float
    driver: float
    vring: float


def last_before(edges, t):
    earlier = edges[edges < t]
    if len(earlier) == 0:
        raise measure.MeasureError(f"no edge before {t * 1e9:.4f} ns")
    return earlier[-1]


def divider_latency(ring, halves, divs):
    """Mean delay from the ring's rising edge to the divided edge that it makes, through the
    divide-by-two (halves: its rising edges, each made by a ring edge) and the counter (each
    divided edge made by an edge of halves). Each stage's delay must be under 3/4 of its input's
    period, else the edge that made it is not known."""
    if len(ring) < 3 or len(halves) < 2 or len(divs) == 0:
        raise measure.MeasureError("too few ring, half-rate or divided edges for the dividers' latency")
    t_ring, t_half = float(np.median(np.diff(ring))), float(np.median(np.diff(halves)))
    delays = []
    for t_div in divs:
        half = last_before(halves, t_div)
        edge = last_before(ring, half)
        if not (t_div - half < 0.75 * t_half and half - edge < 0.75 * t_ring):
            raise measure.MeasureError(f"divided edge at {t_div * 1e9:.4f} ns: stages of {(half - edge) * 1e12:.1f} "
                                       f"and {(t_div - half) * 1e12:.1f} ps against input periods of "
                                       f"{t_ring * 1e12:.1f} and {t_half * 1e12:.1f} ps")
        delays.append(t_div - edge)
    return float(np.mean(delays))


def held_figures(data, vdd, t_release, ref_delay):
    t = data["time"]
    refs = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    divs = measure.crossings(t, data["v(div)"], vdd / 2, "rise")
    ring = measure.crossings(t, data["v(xpll.rout)"], vdd / 2, "rise")
    halves = measure.crossings(t, data["v(xpll.d2)"], vdd / 2, "rise")
    divs = divs[divs > t_release]
    if len(refs) == 0 or len(divs) == 0:
        raise measure.MeasureError("the PFD-held run shows no ref edge or no divided edge after release")
    window = ring[(ring > t_release) & (ring <= divs[0])]
    if len(window) < N // 2:
        raise measure.MeasureError(f"{len(window)} ring edges between release and the first divided edge")
    f_ring = (len(window) - 1) / (window[-1] - window[0])
    latency = divider_latency(ring[ring > t_release], halves[halves > t_release], divs)
    vring = measure.time_average(t, data["v(xpll.vring)"], window[0], divs[0])
    return Held(f_ring, float(divs[0]), latency, float(refs[0] - ref_delay), vring)


@dataclasses.dataclass(frozen=True)
class CycleStart:
    """A ten-cycle run's start: vctrl and C1, the dividers' release, ref's first source edge, the
    PFD's release, the expected first divided edge and the run's end."""

    v_ctrl: float
    v_c1: float
    t_release: float
    ref_delay: float
    t_pfd: float
    t_div: float
    t_stop: float


def cycle_start(held, t_release, v_held, v_end, c1_end, start_error, coefficients, f_target=N * F_REF,
                t_origin=None):
    """The start of a ten-cycle run from vctrl v_end and C1 c1_end, trimmed by the IP's ring
    against the fit (held, measured at v_held), with the first divided edge start_error after its
    ref edge (positive: div lags).

    With t_origin None the trimmed ring runs from t = 0 as the PFD-held run's did, with every
    edge's time scaled by the two rings' frequency ratio (their start-up drift is common to both).
    The dividers are released at the held run's release time scaled the same way, so that they
    count from the same ring edge, and the first divided edge comes that edge's scaled time plus
    their latency later. (Released unscaled after 12 ns, the ss runs' first divided edge came
    26 ps before the edge expected, a shift that could also move the first counted edge by a
    whole ring period.) ref's source starts one period before its first counted edge, and the PFD
    is released just after that edge, as the logic releases it on a ref edge.

    With t_origin the run goes on from the held run's state at t_origin (its t = 0), the dividers
    counting since the held run's release (t_release is None) and its ref edges behind; the ring's
    edges from there on scale as above, ref's first source edge is the first counted one, and
    the PFD is released at the start."""
    kv = cubic_slope(coefficients, v_held)
    if kv <= 0:
        raise measure.MeasureError(f"the fit's Kv is {kv:g} Hz/V at {v_held:.4f} V")
    trim = (f_target - held.f_ring) / kv
    ratio = held.f_ring / cubic(coefficients, v_held)
    f_ring = ratio * cubic(coefficients, v_end + trim)
    scale = held.f_ring / f_ring
    origin = 0.0 if t_origin is None else t_origin
    t_div = (held.t_div - held.latency - origin) * scale + held.latency
    t_ref = t_div - start_error
    if t_origin is None:
        ref_delay, t_pfd, t_release = t_ref - held.driver - T_REF, t_ref - T_REF + search.T_LOGIC, t_release * scale
        earliest = 0.2e-9
    else:
        ref_delay, t_pfd, t_release = t_ref - held.driver, search.T_LOGIC, None
        earliest = 2 * search.T_LOGIC
    if ref_delay < earliest:
        raise measure.MeasureError(f"ref's first source edge would come at {ref_delay * 1e9:.3f} ns")
    t_stop = max(t_ref, t_div) + CYCLES * T_REF + 0.3e-9
    return CycleStart(v_end + trim, c1_end + trim, t_release, ref_delay, t_pfd, t_div, t_stop)


# ---------------------------------------------------------------- the settling run's figures

def segment_errors(data, vdd, t_from):
    """Phase errors (s, div lagging positive) at the ref edges after t_from."""
    t = data["time"]
    refs = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    divs = measure.crossings(t, data["v(div)"], vdd / 2, "rise")
    refs = refs[refs > t_from]
    if len(refs) == 0:
        raise measure.MeasureError(f"no ref edge after {t_from * 1e9:.3f} ns")
    return refs, measure.phase_errors(refs, divs)


def lock_figures(errors):
    """settled (1 or 0) and, only where settled, the lock figures from a settling run's phase
    errors: settled when the mean of the last ten is within SETTLED_PS of the mean of the ten
    before."""
    errors = np.asarray(errors, float)
    if len(errors) < 2 * LAST + 1:
        raise measure.MeasureError(f"{len(errors)} phase errors, need {2 * LAST + 1}")
    last, before = errors[-LAST:], errors[-2 * LAST:-LAST]
    drift = abs(float(np.mean(last)) - float(np.mean(before)))
    figures = {"settled": int(drift <= SETTLED_PS * 1e-12), "start_error_ps": abs(float(errors[0])) * 1e12}
    if figures["settled"]:
        figures["lock_error_ps"] = float(np.max(np.abs(last))) * 1e12
        figures["static_phase_error_ps"] = abs(float(np.mean(last))) * 1e12
    return figures, drift


def behavioural_latency(data, vdd, t_from):
    """Mean delay from the behavioural oscillator's phase edge (y rising through 0) to div."""
    t = data["time"]
    phase = measure.crossings(t, data["v(xpll.xvco.y)"], 0.0, "rise")
    divs = measure.crossings(t, data["v(div)"], vdd / 2, "rise")
    phase, divs = phase[phase > t_from], divs[divs > t_from]
    delays = [d - last_before(phase, d) for d in divs if np.any(phase < d)]
    if not delays:
        raise measure.MeasureError("no divided edge after a phase edge in the settling run")
    return float(np.mean(delays))


def settle_stop(ref_delay, length):
    """A run end at least `length` after ref's first source edge, 3/4 of a period after a source
    edge, where ref is low and the PFD idle."""
    return ref_delay + (math.ceil(length / T_REF) + 0.75) * T_REF


# ---------------------------------------------------------------- the ten-cycle runs' figures

def cycle_figures(data, vdd, t_pfd, n, e_lock, icp, c1):
    """One ten-cycle run: ring cycles between successive divided edges, the phase errors, C1's
    move against the pump's charge, whether the offset was corrected, and the power.

    The error is counted from the settled error e_lock. The pump's pulses at the first CYCLES - 1
    ref edges have landed on C1 just before the last ref edge; they must move C1 with the sign
    of the start error (div lagging: UP, C1 rises) by at least CORRECTION_SHARE of
    icp * sum|e - e_lock| / c1, and the error after CYCLES cycles must be under RESIDUE of the
    start's. icp is the pump's current in the start error's direction."""
    t = data["time"]
    refs = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    divs = measure.crossings(t, data["v(div)"], vdd / 2, "rise")
    ring = measure.crossings(t, data["v(xpll.rout)"], vdd / 2, "rise")
    refs = refs[refs > t_pfd]
    divs = divs[divs > t_pfd - T_REF / 2]
    if len(refs) < CYCLES + 1 or len(divs) < CYCLES + 1:
        raise measure.MeasureError(f"{len(refs)} ref and {len(divs)} divided edges after the PFD's release, "
                                   f"need {CYCLES + 1}")
    counts = np.array([np.count_nonzero((ring >= a) & (ring < b)) for a, b in zip(divs[:CYCLES], divs[1:CYCLES + 1])])
    errors = measure.phase_errors(refs[:CYCLES + 1], divs) - e_lock
    start, end = refs[0] - T_REF / 2, refs[CYCLES - 1] - T_REF / 10
    c1_node = data["v(xpll.xlpf.z)"]
    moved = float(np.interp(end, t, c1_node) - np.interp(start, t, c1_node))
    expected = icp * float(np.sum(np.abs(errors[:CYCLES - 1]))) / c1
    right_sign = moved * errors[0] > 0
    enough = abs(moved) >= CORRECTION_SHARE * expected
    falls = abs(errors[CYCLES]) < RESIDUE * abs(errors[0])
    power = measure.average_power(t, -data["i(vdd)"], vdd, refs[1], refs[CYCLES])
    return {"counts": counts, "errors": errors, "moved": moved, "expected": expected,
            "count_error": int(np.count_nonzero(counts != n)),
            "corrected": bool(right_sign and enough and falls), "power": power}


# ---------------------------------------------------------------- the model

def model_agreement(parts, band, v_start, v_c1, errors):
    """(100 * max |model - transistors| over the settling run's phase errors after the start,
    over their peak; the model's errors)."""
    errors = np.asarray(errors, float)
    model = np.asarray(timemodel.phase_response(parts, band, N, v_start, v_c1, float(errors[0]), len(errors)), float)
    if model.shape != errors.shape or not np.all(np.isfinite(model)):
        raise measure.MeasureError(f"the time model gave {model.shape} phase errors for {errors.shape}")
    peak = float(np.max(np.abs(errors[1:])))
    return 100 * float(np.max(np.abs(model[1:] - errors[1:]))) / peak, model


def loop_parts(corner, band, coefficients, v_lock, taps, latency, log):
    """LoopParts at this corner from this bench's runs: the preset band's tuning as the settling
    run's own oscillator (the cubic, at MODEL_SPAN either side of the lock voltage), the filter at
    the corner's scales, the dividers' latency, and the pump's currents and the branches on vctrl
    (dewfall.loopparts, run here)."""
    r1, c1, c2 = filter_at(corner)
    volts = (v_lock - MODEL_SPAN, v_lock, v_lock + MODEL_SPAN)
    freqs = [cubic(coefficients, v) for v in volts]
    tuning = params.Tuning(temps=(corner.temp,), volts=volts, freq=np.asarray(freqs, float)[None, None, :],
                           bands=(band,))
    icp_volts, icp_up, icp_dn, boost_ratio, leakage = loopparts.pump_currents(corner, corner.folder, log)
    c_extra, r_branch, c_branch = loopparts.vctrl_branches(corner, corner.folder, log)
    return params.LoopParts(corner=corner.name, vdd=corner.vdd, temp=corner.temp,
                            vlo=taps["vlo"], vmid=taps["vmid"], vhi=taps["vhi"],
                            icp_volts=tuple(icp_volts), icp_up=tuple(icp_up), icp_dn=tuple(icp_dn),
                            r1=r1, c1=c1, c2=c2, tuning=tuning, c_extra=c_extra, r_branch=r_branch,
                            c_branch=c_branch, boost_ratio=boost_ratio, leakage=leakage, div_latency=latency)


# ---------------------------------------------------------------- the bench

def settling(corner, band, coefficients, v_lock, held, r_ring, log):
    """The settling run from the preset code off lock. Returns the figures, the phase errors and
    the start voltage."""
    delay = held.latency - BEHAV_INVERTERS
    offset = start_offset(corner)
    v_cubic = cubic_lock(coefficients, N * F_REF, v_lock)
    v_start = v_cubic + offset
    f_start = cubic(coefficients, v_start)
    theta = -2 * np.pi * f_start / N * (T_SETTLE_REF + START_LEAD - held.latency)
    start = SettleStart(v_start, v_start, float(np.cos(theta)), float(np.sin(theta)), T_SETTLE_REF)
    t_stop = settle_stop(T_SETTLE_REF, SETTLE_PERIODS * T_REF)
    deck = settle_deck(corner, band, coefficients, delay, r_ring, start, T_SETTLE_RELEASE, t_stop)
    log(f"loop: settling run (behavioural oscillator and dividers fitted above, delayed by the dividers' "
        f"latency; pfd, sampler, cp, ugb, lpf, bias, ladder, v2i, two strongarms on transistors; the ring's "
        f"supply load a resistor of {r_ring:.1f} Ohm, the tuning's vring over the ring's own current at the lock "
        f"voltage): vctrl and C1 start at {v_start:.5f} V, {-offset * 1e3:.2f} mV below the fit's lock "
        f"value {v_cubic:.5f} V (the tuning points': {v_lock:.5f} V; the ring {100 * (f_start / (N * F_REF) - 1):+.2f} %); "
        f"the first divided edge "
        f"about {START_LEAD * 1e12:.0f} ps behind the first ref edge; {t_stop * 1e9:.0f} ns, largest step "
        f"{for_corner(SETTLE_STEP, corner, 'settling run step') * 1e12:g} ps")
    spice.run(deck)
    data = measure.read_wrdata(Path(corner.folder) / deck.outputs[0])
    behaviour = behavioural_latency(data, corner.vdd, T_SETTLE_RELEASE)
    log(f"loop: settling run, behavioural dividers' latency {behaviour * 1e12:.1f} ps against "
        f"{held.latency * 1e12:.1f} ps on transistors; ring supply {np.mean(data['v(xpll.vring)']):.4f} V")
    if abs(behaviour - held.latency) > LATENCY_TOLERANCE:
        raise measure.MeasureError(f"the behavioural dividers' latency {behaviour * 1e12:.1f} ps is not the "
                                   f"transistors' {held.latency * 1e12:.1f} ps")
    _, errors = segment_errors(data, corner.vdd, T_SETTLE_RELEASE)
    found, drift = lock_figures(errors)
    log(f"loop: settling run, {len(errors)} ref edges; mean of the last ten moved {drift * 1e12:.2f} ps from the ten before")
    log("loop: settling run phase error (ps) every 10th ref edge: " + " ".join(f"{e * 1e12:.1f}" for e in errors[::10]))
    log("loop: settling run, last twenty (ps): " + " ".join(f"{e * 1e12:.2f}" for e in errors[-2 * LAST:]))
    if not found["settled"]:
        log("loop: settled = 0: the settling run has not settled; no lock figures")
    log(f"loop: settling run ends with vctrl {float(data['v(xpll.vctrl)'][-1]):.5f} V, C1 at "
        f"{float(data['v(xpll.xlpf.z)'][-1]):.5f} V, the mean of the last ten errors "
        f"{float(np.mean(errors[-LAST:])) * 1e12:.2f} ps")
    return found, errors, v_start


def run_bench(corner, log=print):
    figures = {}
    r1, c1, _ = filter_at(corner)
    log(f"loop: corner {corner}, N = {N}, f_ref = {F_REF / 1e6:.0f} MHz; R1 {r1:.0f} Ohm, C1 {c1 * 1e12:.2f} pF, "
        f"R1*C1 {r1 * c1 * 1e9:.1f} ns")
    clock = time.monotonic()

    def lap(what):
        nonlocal clock
        now = time.monotonic()
        log(f"loop: wall time of the {what}: {now - clock:.0f} s")
        clock = now

    band = preset_band(corner)
    figures["preset_band"] = band
    log(f"loop: preset_band = {band}: the band that the search on transistors chose at {corner.name} "
        f"(sign-off run of 2fa1f58), the band of every loop run")
    if os.environ.get("DEWFALL_SEARCH") == "1":
        found = search.search(corner, N, log)
        figures["search_code"] = found
        lap("band search")
        log(f"loop: search_code = {found} (transistors, band search run)")
        check_search(band, found)

    volts, freqs, vrings, currents, taps = fit_oscillator(corner, band, log)
    coefficients, fit_error = cubic_fit(volts, freqs)
    log(f"loop: cubic through the tuning points, largest error {100 * fit_error:.3f} %")
    v_lock = lock_voltage(volts, freqs, N * F_REF)
    log(f"loop: band {band} locks at {v_lock:.4f} V (the fit's tuning points); the window is "
        f"{taps['vlo']:.4f} to {taps['vhi']:.4f} V (the ladder's taps in the fit's runs)")
    check_window(band, v_lock, taps["vlo"], taps["vhi"])
    lap("oscillator fit")

    # PFD-held run of the whole IP, and the pump's currents beside it
    t_release = T_RELEASE_CYCLES
    ref_held = t_release - search.T_LOGIC
    held_deck = transistor_deck(corner, band, v_lock, v_lock, t_release, name="held",
                                t_stop=t_release + T_REF + 0.3e-9, save_from=ref_held - HELD_SAVE,
                                state_file=HELD_STATE)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(spice.run, held_deck), pool.submit(spice.run, pump_deck(corner, v_lock))]
        for job in jobs:
            job.result()
    lap("PFD-held run and the pump run")
    held = held_figures(measure.read_wrdata(Path(corner.folder) / "held.dat"), corner.vdd, t_release, ref_held)
    icp_up, icp_dn = pump_currents(measure.read_wrdata(Path(corner.folder) / "pump.dat"))
    log(f"loop: PFD-held run (transistors alone, largest step {for_corner(RING_STEP, corner, 'step') * 1e12:g} ps): "
        f"the IP's ring runs at {held.f_ring / 1e9:.4f} GHz at {v_lock:.5f} V "
        f"({100 * (held.f_ring / cubic(coefficients, v_lock) - 1):+.3f} % from the fit), first divided edge at "
        f"{held.t_div * 1e9:.4f} ns, dividers' latency (ring edge to divided edge) {held.latency * 1e12:.1f} ps, "
        f"ring supply {held.vring:.4f} V")
    log(f"loop: pump run (transistors: bias and cp, vctrl held at {v_lock:.4f} V): UP {icp_up * 1e6:.2f} uA, "
        f"DN {icp_dn * 1e6:.2f} uA")
    t_snap, state = held_state(held_deck, held.t_div - SNAPSHOT_LEAD)
    if t_snap >= ref_held + T_REF:
        raise measure.MeasureError(f"the held run's state at {t_snap * 1e9:.3f} ns is not before its second ref edge")
    if not os.environ.get("DEWFALL_KEEP_DATA"):
        (Path(corner.folder) / HELD_STATE).unlink()

    # the settling run, and beside it the model's measurements, the hand-over run and the ten-cycle
    # runs, which go on from the PFD-held run's state: the bench's chain of runs is the held run
    # and the settling run alone. Every run's failure fails the bench.
    r_ring = float(np.interp(v_lock, volts, vrings)) / float(np.interp(v_lock, volts, currents))

    def cycles(sign):
        name = "cycles_plus" if sign > 0 else "cycles_minus"
        plan = cycle_start(held, None, v_lock, v_lock, v_lock, sign * OFFSET, coefficients, t_origin=t_snap)
        log(f"loop: ten-cycle run {name} (transistors alone) from the held run's state at {t_snap * 1e9:.4f} ns: "
            f"vctrl and C1 {plan.v_ctrl:.5f} V (the held run's {v_lock:.5f} V trimmed "
            f"{1e3 * (plan.v_ctrl - v_lock):+.3f} mV), first divided edge expected {sign * OFFSET * 1e12:+.1f} ps from ref")
        spice.run(dataclasses.replace(transistor_deck(
            corner, band, plan.v_ctrl, plan.v_c1, None, name=name, t_stop=plan.t_stop, t_pfd=plan.t_pfd,
            ref_delay=plan.ref_delay, state=state), first=False))
        return name, measure.read_wrdata(Path(corner.folder) / f"{name}.dat"), plan

    with concurrent.futures.ThreadPoolExecutor(max_workers=5) as pool:
        cycle_jobs = [pool.submit(cycles, sign) for sign in (+1, -1)]
        handover_job = pool.submit(handover.handover_step, corner, r_ring, log)
        parts_job = pool.submit(loop_parts, corner, band, coefficients, v_lock, taps, held.latency, log)
        settle_job = pool.submit(settling, corner, band, coefficients, v_lock, held, r_ring, log)
        found, errors, v_start = settle_job.result()
        cycle_data = [job.result() for job in cycle_jobs]
        figures_handover = handover_job.result()
        parts = parts_job.result()
    lap("settling run and the runs beside it")
    figures["settled"] = found["settled"]
    figures.update(figures_handover)
    for name, value in found.items():
        log(f"loop: {name} from the settling run (behavioural oscillator and dividers, rest transistors)")
        figures[name] = value
    e_lock = float(np.mean(errors[-LAST:]))

    figures["model_error_pct"], _ = model_agreement(parts, band, v_start, v_start, errors)
    log("loop: model_agreement: the time model (dewfall.model.timemodel; its oscillator the settling run's cubic, "
        "its pump, filter and branches on vctrl from this corner's runs) against the settling run's phase errors")

    # the ten-cycle runs' errors count from the settling run's settled error
    runs = []
    for (name, data, plan), sign in zip(cycle_data, (+1, -1)):
        runs.append((name, cycle_figures(data, corner.vdd, plan.t_pfd, N, e_lock, icp_up if sign > 0 else icp_dn, c1)))
    for name, run in runs:
        log(f"loop: {name}, ring cycles between divided edges: " + " ".join(str(c) for c in run["counts"]))
        log(f"loop: {name}, phase error from the settled error (ps): " + " ".join(f"{e * 1e12:.1f}" for e in run["errors"]))
        log(f"loop: {name}, C1 moved {run['moved'] * 1e3:+.4f} mV, Icp*sum|e|/C1 {run['expected'] * 1e3:.4f} mV; "
            f"corrected {int(run['corrected'])}; power {run['power'] * 1e3:.3f} mW")
    figures["count_error"] = sum(run["count_error"] for _, run in runs)
    figures["correction_ok"] = int(all(run["corrected"] for _, run in runs))
    figures["power_mw"] = float(np.mean([run["power"] for _, run in runs])) * 1e3
    for name in ("count_error", "correction_ok", "power_mw"):
        log(f"loop: {name} from the two ten-cycle runs (transistors alone)")
    return figures


def main():
    os.environ.setdefault("DEWFALL_JOBS", str(JOBS))
    # first call on the machine's pool of cores (dewfall.cores): this bench's chain of runs is the
    # longest of a whole sign-off run
    os.environ["DEWFALL_FIRST"] = "1"
    try:
        corner = spice.corner_from_environment()
        figures = run_bench(corner)
    except (spice.SpiceError, measure.MeasureError) as error:
        print(f"loop: failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
