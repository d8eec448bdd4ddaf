"""Band search on transistors: the counting binary search of the band plan, on the IP's blocks.

The buffer holds vctrl at vmid (hold = 1, hsel = 00) with the pump off, and the ring, the
divide-by-two and the counter run on transistors (analog/pll.sp less its idle blocks).
The pump, PFD, sampler and comparators are idle in search (pump off, PFD held in reset) and are
left out of these runs to keep them short (dewfall.top.derive_top); the pump's bias input is
kept as its input diode. For each bit from the MSB the bench's driver sets the bit, holds the dividers in reset, releases
them just after a ref edge and counts the divided edges up to the 8th ref edge after release:
8 or more divided edges (8N ring cycles in under 8 reference periods) mean the oscillator is
fast, and the bit is cleared (*dewfall-synth: architecture and budgets*, "Band plan", Search;
the seed papers: *A Digitally Controlled Phase-Locked Loop With a Digital Phase-Frequency
Detector for Fast Acquisition*, sections II-III; *Development of low-complexity all-digital
frequency locked loop*, section 2). Then one verify count with vctrl held at vhi keeps the code c
if it is fast there and else takes c + 1 (design review, R1). Here the decisions are the bench
driver's; the logic that makes them in the product comes next.
"""

from pathlib import Path

import numpy as np

from dewfall import measure, spice, stim, top


F_REF = 250e6
T_REF = 1 / F_REF
T_REF0 = 1e-9                 # first ref edge
K_RELEASE = 0                 # the dividers are released just after the first ref edge
T_LOGIC = 60e-12              # the logic's clock-to-output after a ref edge
WINDOW = 8                    # reference periods counted
MAX_STEP = 2e-12              # 50 steps a cycle up to 10 GHz
HSEL = {"vmid": (0, 0), "vhi": (1, 0), "vlo": (0, 1)}      # (hsel0, hsel1)
TAP = {"vlo": 5 / 14, "vmid": 7 / 14, "vhi": 9 / 14}
NSEL = {16: (0, 0), 20: (1, 0), 24: (0, 1)}                # (nsel0, nsel1)
VECTORS = ("v(ref)", "v(div)", "v(xpll.vctrl)")


def search_top():
    """The IP less the blocks that are idle in search (see the module's text)."""
    return top.derive_top(
        "pll_search", drop=("xpfd", "xsmp", "xcp", "xabove", "xbelow"),
        add=["* stand-ins for the idle blocks: the pump's input diode on the bias, open outputs",
             "Ncp_in icp icp vss vss nmos_lvt l=20n nfin=4",
             "Rlock_sample lock_sample vss 1meg",
             "Rabove above vss 1meg",
             "Rbelow below vss 1meg"])


def ref_edge(k):
    """Nominal time of ref edge k at the bench source (the driver adds a few ps)."""
    return T_REF0 + k * T_REF


def release_time():
    return ref_edge(K_RELEASE) + T_LOGIC


def trial_deck(corner, code, tap, n, name):
    """One count: band `code`, vctrl held at `tap`, dividers released after ref edge 1."""
    hsel0, hsel1 = HSEL[tap]
    nsel0, nsel1 = NSEL[n]
    t_stop = ref_edge(K_RELEASE + WINDOW) + 0.3e-9
    lines = [
        f"* dewfall band search count: band {code}, vctrl held at {tap}, N = {n}",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        search_top(),
        ".options method=trap chgtol=1e-18 rshunt=1e9",
        "* supplies at their level from the operating point (the V-to-I's bias filter has a time",
        "* constant of hundreds of ns); the ring starts from one stage held low at t = 0",
        "Vdd vdd 0 {vdd}",
        "Vdrv vdrv 0 {vdd}",
        *stim.clock("ref", T_REF, T_REF0),
    ]
    levels = {f"band{bit}": (code >> bit) & 1 for bit in range(4)}
    levels.update(boost=0, cp_en=0, hold=1, hsel0=hsel0, hsel1=hsel1, pfd_rst=1,
                  nsel0=nsel0, nsel1=nsel1, pre=0, shunt=1)
    for node, bit in levels.items():
        lines += stim.logic(node, [bit])
    lines += stim.logic("div_rst", [1, 0], [release_time()])
    lines += [
        "Xpll ref band0 band1 band2 band3 boost cp_en hold hsel0 hsel1 pfd_rst div_rst pre shunt",
        "+ nsel0 nsel1 clk_out div lock_sample above below vdd 0 pll_search",
        "Cload clk_out 0 20f",
        "* the logic's input on div (it counts divided edges in search)",
        *top.logic_load("div"),
        f".ic v(xpll.vctrl)={{vdd*{TAP[tap]:.6f}}} v(xpll.xlpf.z)={{vdd*{TAP[tap]:.6f}}} v(xpll.xring.n1)=0",
        *spice.transient(MAX_STEP, t_stop, MAX_STEP, f"{name}.dat", VECTORS),
    ]
    return spice.Deck("\n".join(lines) + "\n", corner.folder, name, (f"{name}.dat",), timeout=3600)


def count(data, vdd):
    """(divided edges counted, their margin): the edges after release up to the 8th ref edge
    after release, and the time by which the 8th divided edge beat (+) or missed (-) it."""
    t = data["time"]
    refs = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    divs = measure.crossings(t, data["v(div)"], vdd / 2, "rise")
    t_rel = release_time()
    refs = refs[refs > t_rel]
    if len(refs) < WINDOW:
        raise measure.MeasureError(f"{len(refs)} ref edges after release, need {WINDOW}")
    t_end = refs[WINDOW - 1]
    counted = divs[(divs > t_rel) & (divs <= t_end)]
    after = divs[divs > t_rel]
    margin = t_end - after[WINDOW - 1] if len(after) >= WINDOW else -np.inf
    return len(counted), margin


def trial(corner, code, tap, n, log):
    name = f"search_b{code:02d}_{tap}"
    deck = trial_deck(corner, code, tap, n, name)
    spice.run(deck)
    data = measure.read_wrdata(Path(deck.folder) / f"{name}.dat", VECTORS)
    edges, margin = count(data, corner.vdd)
    fast = edges >= WINDOW
    vctrl = float(np.mean(data["v(xpll.vctrl)"][data["time"] > release_time()]))
    if np.isfinite(margin):
        when = f"8th edge {'before' if margin >= 0 else 'after'} the 8th ref edge by {abs(margin) * 1e12:.0f} ps"
    else:
        when = "no 8th edge by the end of the run"
    log(f"search: band {code:2d}, vctrl held at {tap} ({vctrl:.4f} V): {edges} divided edges in "
        f"{WINDOW} ref periods, {when}: {'fast' if fast else 'slow'}")
    return fast


def search(corner, n=20, log=print):
    """The chosen band code for N = n at this corner: binary search at vmid, verify at vhi."""
    log(f"search: transistors (analog/pll.sp less the idle pump, PFD, sampler and comparators), corner {corner}, N = {n}; "
        f"pump off, buffer holding vctrl; counts over {WINDOW} ref periods")
    code = 0
    for bit in (8, 4, 2, 1):
        code |= bit
        if trial(corner, code, "vmid", n, log):
            code &= ~bit
    if trial(corner, code, "vhi", n, log):
        chosen = code
        log(f"search: verify: band {code} is fast at vhi: keep it")
    else:
        chosen = min(code + 1, 15)
        log(f"search: verify: band {code} is slow at vhi: take {chosen}")
    return chosen
