"""Command bench `mismatch`: the pump, PFD, buffer, bias and comparators over 20 fixed seeds of threshold offsets.

Every FinFET gets its own `delvtrand`, drawn with sigma vt_sigma (the corner's) from numpy's
default_rng, seeded by the seed and the cell copy's name, after the groups written with `m` are expanded into separate
devices (dewfall/expand.py). The bench prints the worst seed of each figure.

How the figures follow. In lock the pump's net charge per reference period onto the filter is
zero. With ref leading div by d at the PFD (d > 0 lengthens UP by d, d < 0 lengthens DN by -d),

    Q(d) = Q0 + I_leak T + I_up d    (d > 0)
    Q(d) = Q0 + I_leak T + I_dn d    (d < 0)

where Q0 is the charge of one PFD event at d = 0 (up and dn both pulse for the reset time, the
switches inject, the dummy branch's offset shares charge) and I_leak the idle pump's net current
into vctrl. The static phase error is the |d| that makes Q(d) = 0. Q0 comes from a short transient
of the PFD driving the pump into the filter, from one pair of aligned edges, the charge read from
C1 and C2. That transient keeps the pump's source groups merged (each `m` line one device with no
offset: expanded, the groups made it three times slower); every other device carries its offset.
Operating points of the expanded pump, bias and buffer then give the true UP and DN currents at
vlo, vmid and vhi, and the charge is corrected by their difference from the transient's own
currents over the pulse widths:

    Q0(v) = Q_tran + (I_up(v) - I_up,tran) t_up - (I_dn(v) - I_dn,tran) t_dn

The pump's boost groups stay merged in those operating points, each with its units' mean offset,
because boost is off and they carry no current.

The ripple comes from the blocks bench's own ripple run with the seed's cells: every block on
vctrl (PFD, sampler, bias, pump, buffer, filter and both comparators) over one reference cycle at
the blocks bench's window tap, vctrl's component at f_ref read as that bench reads it, each seed's
run starting from the nominal run's first point as its first guess. The pump's groups stay
merged there too, so the charge that the seed's true currents add over the pulse,
(I_up - I_up,tran) t_up - (I_dn - I_dn,tran) t_dn, is put onto the run's vctrl at the pulse's
middle through R1, C1 and C2 before the component is read. The buffer's and the comparators'
groups are merged with their units' mean offset: at ff, -20 C seeds 5 and 17 read within 0.05 dB
of those groups expanded in 65 % of the time. With no offsets the run is the blocks bench's, and
the bench logs that spur beside the seeds'. The spur follows from the narrow-band FM sideband with
the ring's Kv in lock (dewfall.model.loopmodel), Kv from the preset band's tuning on transistors at this
point, at N = 24, the largest.

The comparators' offset is the input at which a decision flips, found by bisection on transistors
for both window comparators, each with its own offsets.
"""

import dataclasses
import math
import os
import re
import resource
import sys
import time
import zlib
from pathlib import Path

import numpy as np

from dewfall import blocks, loopparts, margin, measure, spice, stim, top
from dewfall import expand as expand_module
from dewfall.model import loopmodel
from dewfall.model.params import LoopParts

SEEDS = tuple(range(1, 21))
F_REF = 250e6
T_REF = 1 / F_REF
N_SPUR = max(loopmodel.NS)

# cells that carry offsets; lpf and ladder hold no FinFET
OFFSET_CELLS = ("pfd", "sampler", "bias", "cp", "ugb")
PLAIN_CELLS = ("lpf", "ladder")

# one PFD event
T_RELEASE = 20e-12
T_EDGE = 80e-12
T_STOP = 300e-12
MAX_STEP = 5e-12
# At 1e-17 a seed's charge moved by under 0.002 fC (0.02 ps of static error) against 1e-18, in two
# thirds of the time. At 1e-16 it moved by 0.016 fC.
EVENT_CHGTOL = 1e-17
EVENT_VECTORS = ("v(ref)", "v(div)", "v(xpll.up)", "v(xpll.dn)", "v(xpll.vctrl)", "v(xpll.xlpf.z)")

# the seeds' ripple runs: the blocks bench's taps, and the pump's pulses for the current correction
RIPPLE_VECTORS = ("v(xpll.vctrl)", "v(xpll.up)", "v(xpll.dn)")
RIPPLE_COMPARATORS = ("strongarm_above", "strongarm_below")

# The comparators run at ss alone: their offset's sensitivity to the pair and the latch is
# worst there (*dewfall-synth: the analog blocks*, "strongarm").
COMPARATOR_CORNERS = ("ss",)
BISECTION_SPAN = 0.024       # the search starts at +-24 mV, six sigma of the 4 mV design figure
BISECTION_STEPS = 6
CLOCK_FALL = 0.03e-9         # clk falls (evaluation) here; the operating point is the reset phase
DECISION_READ = 0.35e-9      # the latch resolves in about 100 ps one mV past the threshold
COMPARATOR_STEP = 5e-12
STATIC_CORNERS = ("ss",)

# The comparators and the nominal event find their operating points by source stepping alone.
# ngspice's plain Newton run never converged on them, and its gmin stepping took most of their
# time. Where source stepping fails, ngspice goes on to its transient operating point (minutes on
# the merged DC deck at ff, which keeps the defaults for that reason), and a deck that still has
# none runs again with the defaults.
FROM_SCRATCH = ".options noopiter gminsteps=0"


def say(text):
    print(f"mismatch: {text}", flush=True)


# ---------------------------------------------------------------- netlists with offsets

def subcircuits(text):
    """{name: (.subckt line, body lines)} of every subcircuit in a netlist."""
    found, name, body, head = {}, None, [], None
    for line in text.splitlines():
        words = line.split()
        lower = words[0].lower() if words else ""
        if lower == ".subckt":
            if name is not None:
                raise measure.MeasureError(f"subcircuit {words[1]} inside {name}")
            name, head, body = words[1].lower(), line, []
        elif lower.startswith(".ends"):
            if name is None:
                raise measure.MeasureError(f".ends with no .subckt: {line.strip()}")
            found[name] = (head, body)
            name = None
        elif name is not None:
            body.append(line)
    if name is not None:
        raise measure.MeasureError(f"subcircuit {name} has no .ends")
    return found


def is_finfet(line):
    stripped = line.strip()
    return bool(stripped) and stripped[0] in "nN"


# A merged group with the mean of its units' offsets: to first order the group's own offset, as
# its units are alike and in parallel.
MEAN = "mean"


def merged_count(line):
    """The m of a device line, 1 without one."""
    match = re.search(r"(?i)\bm\s*=\s*(\d+)", expand_module.split_comment(line.strip())[0])
    return int(match.group(1)) if match else 1


def draw_offsets(netlist, seed, sigma, copies):
    """{copy: {device name: offset (V)}} for every FinFET of each expanded cell copy; copies is
    [(cell, copy name)]. Each copy draws from its own stream, numpy default_rng([seed, crc32 of
    its name]), in the order of its devices: a seed always gives the same offsets, a change in
    one cell moves no other cell's draws, and a device keeps its offset in every form of the
    netlist."""
    if not (isinstance(sigma, float) and math.isfinite(sigma) and sigma > 0):
        raise measure.MeasureError(f"vt_sigma = {sigma!r}: no mismatch to draw")
    cells = subcircuits(expand_module.expand(netlist))
    drawn = {}
    for cell, name in copies:
        if cell.lower() not in cells:
            raise measure.MeasureError(f"the netlist has no subcircuit {cell}")
        devices = [line.split()[0].lower() for line in cells[cell.lower()][1] if is_finfet(line)]
        rng = np.random.default_rng([seed, zlib.crc32(name.encode())])
        drawn[name] = dict(zip(devices, rng.normal(0.0, sigma, len(devices))))
    return drawn


def kept_lines(head, body, pattern):
    """The lines of a merged cell body that stay merged where the rest is expanded: the groups
    whose device names pattern matches in full, and the wire loads of the nets that only those
    groups touch. Raises where pattern names no group."""
    ports = {word.lower() for word in head.split()[2:]}
    devices, kept_nets, other_nets = set(), set(), set()
    for line in body:
        stripped = expand_module.split_comment(line.strip())[0]
        if not stripped or stripped[0] in "*.+":
            continue
        device = expand_module.Device(0, stripped, "")
        nets = {node.lower() for node in device.nodes}
        if is_finfet(line) and merged_count(line) > 1 and re.fullmatch(pattern, device.name, re.I):
            devices.add(device.name.lower())
            kept_nets |= nets
        elif stripped[0] not in "cC":
            other_nets |= nets
    if not devices:
        raise measure.MeasureError(f"no group of {pattern} to keep merged")
    inner = kept_nets - other_nets - ports - expand_module.GROUND
    found = []
    for line in body:
        stripped = expand_module.split_comment(line.strip())[0]
        if not stripped or stripped[0] in "*.+":
            continue
        device = expand_module.Device(0, stripped, "")
        nets = {node.lower() for node in device.nodes} - expand_module.GROUND
        if device.name.lower() in devices or (stripped[0] in "cC" and nets and nets <= inner):
            found.append(line)
    return found


def cell_text(netlist, cell, name, offsets, merged=False, kept=None):
    """One copy of a cell, its subcircuit renamed, every FinFET carrying its offset. With merged,
    devices written with m stay one line and carry none (the event transient's form), or with
    merged = MEAN the mean of their expanded copies' offsets; otherwise the cell is expanded
    first, but for the groups that the pattern kept names, which stay one line with their units'
    mean offset. A FinFET with no drawn offset raises."""
    source = netlist if merged else expand_module.expand(netlist)
    cells = subcircuits(source)
    if cell.lower() not in cells:
        raise measure.MeasureError(f"the netlist has no subcircuit {cell}")
    head, body = cells[cell.lower()]
    if kept and not merged:
        whole = kept_lines(*subcircuits(netlist)[cell.lower()], kept)
        copies = re.compile(r"(?i)(" + "|".join(re.escape(line.split()[0]) for line in whole) + r")_\d+")
        body = [line for line in body if not (line.split() and copies.fullmatch(line.split()[0]))] + whole
    words = head.split()
    lines = [" ".join([words[0], name, *words[2:]])]
    for line in body:
        count = merged_count(line) if is_finfet(line) else 1
        if not is_finfet(line) or (merged is True and count > 1):
            lines.append(line)
            continue
        device, comment = expand_module.split_comment(line.strip())
        key = device.split()[0].lower()
        if re.search(r"(?i)\bdelvtrand\s*=", device):
            raise measure.MeasureError(f"{cell}: {key} already carries a delvtrand")
        copies = [f"{key}_{index}" for index in range(1, count + 1)] if count > 1 else [key]
        missing = [copy for copy in copies if copy not in offsets]
        if missing:
            raise measure.MeasureError(f"{cell}: no offset drawn for {missing[0]}")
        offset = float(np.mean([offsets[copy] for copy in copies]))
        lines.append(f"{device} delvtrand={offset:.9e}" + (f" {comment}" if comment else ""))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def plain_cells(netlist, cells=PLAIN_CELLS):
    found = subcircuits(netlist)
    missing = [cell for cell in cells if cell not in found]
    if missing:
        raise measure.MeasureError(f"the netlist has no subcircuit {', '.join(missing)}")
    return "".join("\n".join([found[cell][0], *found[cell][1], f".ends {cell}"]) + "\n" for cell in cells)


def zero_offsets(netlist, copies):
    """The offsets of draw_offsets, all zero: the nominal netlist in the same form."""
    cells = subcircuits(expand_module.expand(netlist))
    return {name: {line.split()[0].lower(): 0.0 for line in cells[cell][1] if is_finfet(line)}
            for cell, name in copies}


# ---------------------------------------------------------------- operating points as first guesses

def node_voltages(path):
    """{node: volts} from an ngspice `print all` file; branch currents and device nodes left out."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no operating point written")
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if not match or "#" in match[1] or "(" in match[1] or match[1].startswith("@"):
            continue
        try:
            found[match[1].lower()] = float(match[2])
        except ValueError:
            raise measure.MeasureError(f"{path}: not a number in {line.strip()!r}") from None
    if not found:
        raise measure.MeasureError(f"{path}: no node voltage")
    return found


def raw_start(path):
    """{node: volts} at the first point of an ngspice ASCII raw file (the transient's start,
    .ic included, where a plain operating point would leave vctrl floating)."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no raw file written")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line.split(":", 1)[1] for line in lines if line.startswith("No. Variables:")))
        first = lines.index("Variables:") + 1
        names = [lines[first + k].split()[1] for k in range(count)]
        values = lines.index("Values:") + 1
        numbers = [float(lines[values].split()[1])] + [float(lines[values + k].split()[0]) for k in range(1, count)]
    except (StopIteration, ValueError, IndexError) as error:
        raise measure.MeasureError(f"{path}: not an ASCII raw file with a first point ({error})") from None
    found = {}
    for name, value in zip(names, numbers):
        match = re.fullmatch(r"v\((.+)\)", name)
        if match and "#" not in match[1]:
            found[match[1].lower()] = value
    if not found:
        raise measure.MeasureError(f"{path}: no node voltage")
    return found


def cell_nets(cells_text):
    """{subcircuit: set of its nets} of a cells file."""
    found = {}
    for name, (_, body) in subcircuits(cells_text).items():
        nets = set()
        for line in body:
            stripped = line.strip()
            if not stripped or stripped[0] in "*.+" or stripped[0] in "xX":
                continue
            nets.update(node.lower() for node in expand_module.Device(0, *expand_module.split_comment(stripped)).nodes)
        found[name] = nets
    return found


def expanded_voltages(voltages, deck_text, cells_text):
    """Node voltages of a deck whose cells were merged, carried over to the same deck with its
    cells expanded: every copy of an inner net (net_1 .. net_K) takes the merged net's voltage.
    Only top-level instances of leaf cells are followed; a deck with none of them raises, as its
    guesses would miss every expanded net."""
    instances = {}
    for line in deck_text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            instances[words[0].lower()] = words[-1].lower()
    nets = cell_nets(cells_text)
    if not any(cell in nets for cell in instances.values()):
        raise measure.MeasureError("the deck has no instance of the expanded cells: no first guess would reach them")
    found = {}
    for node, value in voltages.items():
        head, _, net = node.partition(".")
        if not net or "." in net or instances.get(head) not in nets:
            found[node] = value
            continue
        inside = nets[instances[head]]
        if net in inside:
            found[node] = value
            continue
        for other in inside:
            if re.fullmatch(re.escape(net) + r"_\d+", other):
                found[f"{head}.{other}"] = value
    return found


def nodesets(voltages):
    """.nodeset lines from node voltages. The seeds' operating points start from the nominal
    one: without it each expanded deck needed gmin stepping (7 s of a 0.3 s operating point)."""
    return [f".nodeset v({node})={value:.8g}" for node, value in sorted(voltages.items())]


# ---------------------------------------------------------------- DC: the pump's currents and the buffer's offset

DC_STATES = {"up": (1, 0), "dn": (0, 1), "idle": (0, 0)}
# One deck a state of the expanded pump, one for the transient form: where an operating point
# needs gmin stepping, a deck of all five took three minutes (tt, seed 5), one pump a few seconds.
# Each deck starts from the nominal first guesses of its own nodes. At ss, seed 1, they took the
# DN deck from 6.2 s to 0.5 s and the transient form's from 3.8 s to 0.2 s.
DC_DECKS = {"dc_up": (("x", "up"),), "dc_dn": (("x", "dn"),), "dc_idle": (("x", "idle"),),
            "dc_t": (("t", "up"), ("t", "dn"))}
ALL_GROUPS = tuple(group for groups in DC_DECKS.values() for group in groups)


def dc_vectors(groups):
    vectors = [f"i(vm_{form}_{state})" for form, state in groups]
    if ("x", "idle") in groups:
        vectors += ["v(vdum_x_idle)", "v(vctrl_x_idle)"]
    return vectors


def dc_deck(corner, folder, cells_file, name, groups, nodeset_file=None, record=None):
    """The pump with its bias and buffer in each (form, state) of groups, side by side: form `x`
    fully expanded (the seed's true currents), `t` the event transient's form; states UP on, DN
    on, idle. Every vctrl is held by one source through its own ammeter, swept over vlo, vmid,
    vhi. With record, the operating point at vlo is printed to that file first."""
    vlo, vmid, vhi = loopparts.tap_volts(corner.vdd)
    step = vmid - vlo
    lines = [
        f"* dewfall mismatch: pump currents and buffer offset at the window taps ({name})",
        f'.include "{corner.header}"',
        f'.include "{cells_file}"',
        ".options method=trap",
        "Vdd vdd 0 {vdd}",
        "Vdrv vdrv 0 {vdd}",
        "Xlad vlo vmid vhi vdd 0 ladder",
        "Vset vset 0 dc {vdd*5/14}",
    ]
    for form, state in groups:
        up, dn = DC_STATES[state]
        tag = f"{form}_{state}"
        for node, bit in (("up", up), ("upb", 1 - up), ("dn", dn), ("dnb", 1 - dn), ("en", 1), ("boost", 0),
                          ("hold", 0), ("hsel0", 0), ("hsel1", 0)):
            lines += stim.logic(f"{node}_{tag}", [bit])
        lines += [
            f"Xbias_{tag} icp_{tag} iugb_{tag} iv2i_{tag} vdd 0 bias_{form}",
            f"Nv2i_{tag} iv2i_{tag} iv2i_{tag} 0 0 nmos_lvt l=20n nfin=4",
            f"Xcp_{tag} up_{tag} upb_{tag} dn_{tag} dnb_{tag} boost_{tag} vctrl_{tag} vdum_{tag} icp_{tag} "
            f"en_{tag} vdd 0 cp_{form}",
            f"Xugb_{tag} vctrl_{tag} vdum_{tag} iugb_{tag} hold_{tag} hsel0_{tag} hsel1_{tag} vlo vmid vhi "
            f"vctrl_{tag} vdd 0 ugb_{form}",
            f"Vm_{tag} vset vctrl_{tag} 0",
            *(f"Cw_{net}_{tag} {net}_{tag} 0 {{cwire}}" for net in ("icp", "iugb", "iv2i", "vctrl", "vdum")),
        ]
    if nodeset_file:
        lines.append(f'.include "{nodeset_file}"')
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
    if record:
        lines += ["op", f"print all > {record}"]
    lines += [f"dc vset {vlo:.6f} {vhi + step / 2:.6f} {step:.6f}", f"wrdata {name}.dat " + " ".join(dc_vectors(groups)),
              ".endc", ".end"]
    return spice.Deck("\n".join(lines) + "\n", folder, name, (f"{name}.dat",), timeout=1800)


def group_voltages(voltages, groups):
    """The node voltages that belong to a deck of these groups: its own and the shared ones."""
    own = {f"{form}_{state}" for form, state in groups}
    others = {f"{form}_{state}" for form, state in ALL_GROUPS} - own
    return {node: value for node, value in voltages.items()
            if not any(re.search(rf"_{tag}(\b|_|\.|$)", node) for tag in others)}


def dc_result(folder, vdd, decks=None):
    """{'volts', 'up', 'dn', 'leak', 'offset' (each at vlo, vmid, vhi, of the expanded pump),
    'up_t', 'dn_t' (the transient form's at vmid), 'up_t_taps', 'dn_t_taps' (the transient form's
    at vlo, vmid, vhi)} from the runs of dc_deck, {name: groups} (by
    default DC_DECKS). Currents are into vctrl (UP, leak) and out of it (DN); offset is
    vdum - vctrl with the pump idle."""
    volts = np.array(loopparts.tap_volts(vdd))
    column = {}
    for name, groups in (decks or DC_DECKS).items():
        vectors = dc_vectors(groups)
        data = loopparts.read_table(Path(folder) / f"{name}.dat")
        if data.ndim != 2 or data.shape != (3, 1 + len(vectors)) or not np.all(np.isfinite(data)):
            raise measure.MeasureError(f"{name}.dat: expected 3 rows of the sweep and {len(vectors)} vectors")
        if np.max(np.abs(data[:, 0] - volts)) > 1e-6:
            raise measure.MeasureError(f"{name}.dat: the sweep is not at vlo, vmid, vhi")
        column.update({vector: data[:, 1 + k] for k, vector in enumerate(vectors)})
    missing = [vector for vector in dc_vectors(ALL_GROUPS) if vector not in column]
    if missing:
        raise measure.MeasureError(f"pump operating points: no {', '.join(missing)}")
    # each ammeter runs from the source to its vctrl: its current is the pump's current out of vctrl
    up, dn = -column["i(vm_x_up)"], column["i(vm_x_dn)"]
    up_taps, dn_taps = -column["i(vm_t_up)"], column["i(vm_t_dn)"]
    if np.any(up <= 0) or np.any(dn <= 0) or np.any(up_taps <= 0) or np.any(dn_taps <= 0):
        raise measure.MeasureError(f"pump currents have the wrong sign: UP {up}, DN {dn}")
    return {"volts": volts, "up": up, "dn": dn, "leak": -column["i(vm_x_idle)"],
            "offset": column["v(vdum_x_idle)"] - column["v(vctrl_x_idle)"], "up_t": up_taps[1], "dn_t": dn_taps[1],
            "up_t_taps": up_taps, "dn_t_taps": dn_taps}


def guessed_dc_deck(corner, folder, cells_file, name, voltages):
    """The DC deck `name` of DC_DECKS with the nominal first guesses of its own nodes."""
    groups = DC_DECKS[name]
    guesses = Path(folder) / f"nodeset_{name}.spice"
    guesses.write_text("\n".join(nodesets(group_voltages(voltages, groups))) + "\n")
    return dc_deck(corner, folder, cells_file, name, groups, guesses)


def dc_decks(corner, folder, cells_file, voltages):
    """The seed's operating-point decks, each with the nominal first guesses of its own nodes."""
    return [guessed_dc_deck(corner, folder, cells_file, name, voltages) for name in DC_DECKS]


def run_again(decks, workers, second, log=say):
    """Run the decks; a deck whose operating point failed runs once more as second(deck) gives it,
    where that gives one. Any other failure, and a second that fails, raises. Returns the logs."""
    results = spice.run_many(decks, workers, keep_going=True)
    again = {}
    for index, (deck, result) in enumerate(zip(decks, results)):
        if not isinstance(result, spice.SpiceError):
            continue
        other = second(deck) if result.op_failed else None
        if other is None:
            raise result
        log(f"{deck.folder}/{deck.name}: operating point not found; running it again {other[1]}")
        again[index] = other[0]
    if again:
        for index, text in zip(again, spice.run_many(list(again.values()), workers)):
            results[index] = text
    return results


def run_with_retry(decks, workers, corner, voltages, log=say):
    """Run the decks; a deck whose operating point failed from the nominal first guesses runs
    again from none, with ngspice's defaults (gmin stepping, then source stepping). Any other
    failure raises."""
    def second(deck):
        if deck.name in DC_DECKS:
            return (dc_deck(corner, deck.folder, Path(deck.folder) / "cells_dc.spice", deck.name, DC_DECKS[deck.name]),
                    "from no first guess")
        other = without_guesses(deck)
        return None if other is None else (other, "from no first guess")
    return run_again(decks, workers, second, log)


def from_scratch(deck):
    """A FROM_SCRATCH deck once more with ngspice's defaults, for run_again."""
    if FROM_SCRATCH not in deck.text:
        return None
    return dataclasses.replace(deck, text=deck.text.replace(FROM_SCRATCH + "\n", "")), "with ngspice's defaults"


# ---------------------------------------------------------------- one PFD event

def event_top():
    """The IP less its oscillator, dividers and comparators: the bench drives div."""
    return top.derive_top("pll_event", drop=("xv2i", "xring", "xdiv2", "xcount", "xout", "xabove", "xbelow"), add=[
        "* stand-ins: the V-to-I's input diode on the bias; clk_out left open",
        "Nv2i_in iv2i iv2i vss vss nmos_lvt l=20n nfin=4",
        "Rclk_out clk_out vss 1meg",
    ])


def event_deck(corner, folder, cells_file, name, nodeset_file=None, record=None, options=()):
    """PFD, sampler, bias, pump, buffer, filter and ladder from vctrl at vmid: the PFD held in
    reset, released, then one pair of aligned ref and div edges. With record, the whole run is also
    written to that file (ASCII raw) for its first point. Each of options is a line put after the
    deck's own options."""
    levels = {f"band{bit}": 0 for bit in range(4)}
    levels.update(boost=0, cp_en=1, hold=0, hsel0=0, hsel1=0, div_rst=0, nsel0=1, nsel1=0, pre=0, shunt=0)
    lines = [
        f"* dewfall mismatch: one PFD event into the pump and filter at vmid ({name})",
        f'.include "{corner.header}"',
        f'.include "{cells_file}"',
        event_top(),
        f".options method=trap chgtol={EVENT_CHGTOL:g} rshunt=1e9",
        *options,
        "Vdd vdd 0 {vdd}",
        "Vdrv vdrv 0 {vdd}",
        "* ref and div with their rising edges together: zero phase error",
        *stim.clock("ref", T_REF, T_EDGE),
        *stim.clock("div", T_REF, T_EDGE),
    ]
    for node, bit in levels.items():
        lines += stim.logic(node, [bit])
    lines += stim.logic("pfd_rst", [1, 0], [T_RELEASE])
    lines += [
        "Xpll ref band0 band1 band2 band3 boost cp_en hold hsel0 hsel1 pfd_rst div_rst pre shunt",
        "+ nsel0 nsel1 clk_out div lock_sample above below vdd 0 pll_event",
        *top.logic_load("lock_sample"),
        ".ic v(xpll.vctrl)={vdd*7/14} v(xpll.xlpf.z)={vdd*7/14}",
        ".nodeset v(xpll.xsmp.s)=0",
    ]
    if nodeset_file:
        lines.append(f'.include "{nodeset_file}"')
    control = spice.transient(1e-12, T_STOP, MAX_STEP, f"{name}.dat", EVENT_VECTORS)
    if record:
        control.insert(control.index(".endc"), f"set filetype=ascii\nwrite {record}")
    lines += control
    return spice.Deck("\n".join(lines) + "\n", folder, name, (f"{name}.dat",), timeout=1800)


def pulses(t, data, vdd):
    """({side: width}, {side: rise}) of the one up and the one dn pulse at vdd/2 in the data."""
    widths, rises = {}, {}
    for side in ("up", "dn"):
        v = data[f"v(xpll.{side})"]
        rise, fall = measure.crossings(t, v, vdd / 2, "rise"), measure.crossings(t, v, vdd / 2, "fall")
        if len(rise) != 1 or len(fall) != 1 or not fall[0] > rise[0]:
            raise measure.MeasureError(f"{side}: {len(rise)} rises and {len(fall)} falls, expected one pulse")
        widths[side], rises[side] = fall[0] - rise[0], rise[0]
    return widths, rises


def event_charge(data, vdd, c1, c2):
    """(Q, t_up, t_dn) of one PFD event: the charge onto the filter (C1 on z, C2 on vctrl) over
    the run, and the widths of up and dn at vdd/2."""
    t = np.asarray(data["time"], float)
    q = c1 * (data["v(xpll.xlpf.z)"] - data["v(xpll.xlpf.z)"][0]) + c2 * (data["v(xpll.vctrl)"] - data["v(xpll.vctrl)"][0])
    widths, rises = pulses(t, data, vdd)
    if t[-1] - max(rises.values()) < 150e-12:
        raise measure.MeasureError("the run ends too soon after the pulses")
    return float(q[-1]), widths["up"], widths["dn"]


# ---------------------------------------------------------------- from the runs to the figures

def lock_offset(q_cycle, up, dn):
    """The ref lead d (s) at which a period's charge q_cycle + (I_up or I_dn) d is zero."""
    if not (up > 0 and dn > 0):
        raise measure.MeasureError(f"pump currents UP {up!r}, DN {dn!r}: both must be positive")
    return -q_cycle / up if q_cycle < 0 else -q_cycle / dn


def static_errors(event, dc, f_ref=F_REF):
    """The static phase error (s, ref lead at lock) at each window position (vlo, vmid, vhi), from
    one event at vmid and the operating points (see the module's text)."""
    q_tran, t_up, t_dn = event
    errors = []
    for k in range(3):
        correction = (dc["up"][k] - dc["up_t"]) * t_up - (dc["dn"][k] - dc["dn_t"]) * t_dn
        errors.append(lock_offset(q_tran + correction + dc["leak"][k] / f_ref, dc["up"][k], dc["dn"][k]))
    return np.array(errors)


def charge_response(r1, c1, c2, charge, at):
    """vctrl's response (a function of time) to a charge put onto vctrl at `at`, with R1 + C1
    beside C2: Q / C2 at once, falling to Q / (C1 + C2) with R1 C1 C2 / (C1 + C2)."""
    total = c1 + c2
    tau = r1 * c1 * c2 / total

    def response(t):
        after = np.asarray(t, float) - at
        return np.where(after >= 0, charge / total + charge * c1 / (c2 * total) * np.exp(-np.clip(after, 0, None) / tau), 0.0)
    return response


def seed_ripple(path, dc, vdd, r1, c1, c2, tap="vlo"):
    """vctrl's component at f_ref (V) from one seed's ripple run at tap, the pump's true currents
    put in (see the module's text)."""
    data = measure.read_wrdata(Path(path), list(RIPPLE_VECTORS))
    t = np.asarray(data["time"], float)
    start, stop = blocks.ripple_window()
    inside = (t >= start) & (t <= stop)
    widths, rises = pulses(t[inside], {key: np.asarray(value)[inside] for key, value in data.items()}, vdd)
    k = loopmodel.WINDOW.index(tap)
    correction = (dc["up"][k] - dc["up_t_taps"][k]) * widths["up"] - (dc["dn"][k] - dc["dn_t_taps"][k]) * widths["dn"]
    middle = min(rises.values()) + max(widths.values()) / 2
    return blocks.ripple_amplitude(path, charge_response(r1, c1, c2, correction, middle), RIPPLE_VECTORS)


def seed_ripples(folder, dc, vdd, r1, c1, c2):
    """{tap: vctrl's component at f_ref} of the ripple runs in a seed's folder."""
    return {tap: seed_ripple(Path(folder) / f"ripple_{tap}.dat", dc, vdd, r1, c1, c2, tap) for tap in blocks.RIPPLE_TAPS}


def ripple_deck(corner, folder, cells_file, tap, nodeset_file=None, record=None):
    """The blocks bench's ripple run at tap with a seed's cells: both comparators with their own
    offsets, the pump's groups merged. nodeset_file gives the first guesses of its operating
    point. With record, its starting point is also written to that file (ASCII raw)."""
    deck = blocks.ripple_deck(corner, folder, tap, cells=cells_file, comparators=RIPPLE_COMPARATORS,
                              vectors=RIPPLE_VECTORS)
    lines = deck.text.splitlines()
    control = lines.index(".control")
    if nodeset_file:
        lines.insert(control, f'.include "{nodeset_file}"')
        control += 1
    if record:
        # The run stops after its first two points for the write and resumes: a write at its end
        # would hold every node at every step, and a separate one-step run solved the operating
        # point a second time.
        run = next(index for index, line in enumerate(lines) if line.startswith("tran "))
        lines[run:run + 1] = ["stop after 2", lines[run], "set filetype=ascii", f"write {record}", "resume"]
    return dataclasses.replace(deck, text="\n".join(lines) + "\n")


def without_guesses(deck):
    """A deck once more without the include of its first guesses, for run_again."""
    found = [line for line in deck.text.splitlines() if re.fullmatch(r'\.include "[^"]*nodeset[^"]*"', line)]
    if not found:
        return None
    return dataclasses.replace(deck, text="\n".join(line for line in deck.text.splitlines() if line not in found) + "\n")


def worst(values):
    """(index, value) of the largest size; ties go to the first."""
    sizes = np.abs(np.asarray(values, float))
    if sizes.size == 0 or not np.all(np.isfinite(sizes)):
        raise measure.MeasureError(f"no worst of {values!r}")
    index = int(np.argmax(sizes))
    return index, float(np.asarray(values, float)[index])


# ---------------------------------------------------------------- comparators

def comparator_deck(corner, folder, cells_file, name):
    """Both window comparators as in the IP (above: vctrl against vhi; below: vlo against vctrl),
    each input through its own 1 MOhm source and the filter's R1, C1, C2 as in the strongarm deck,
    clocked by ref through a 4-fin inverter. The threshold of each is found by bisection, one
    decision a run, and printed as the input difference that its gates saw."""
    lines = [
        f"* dewfall mismatch: window comparators' thresholds ({name})",
        f'.include "{corner.header}"',
        f'.include "{cells_file}"',
        ".options method=trap chgtol=1e-18 rshunt=1e9",
        FROM_SCRATCH,
        "Vdd vdd 0 {vdd}",
        "Xlad vlo vmid vhi vdd 0 ladder",
        f"Vref ref0 0 pulse(0 {{vdd}} {CLOCK_FALL:.3g} 20p 20p 1.98n 4n)",
        "Nrp clk ref0 vdd vdd pmos_lvt l=20n nfin=4",
        "Nrn clk ref0 0 0 nmos_lvt l=20n nfin=4",
        "Cw_clk clk 0 {cwire}",
    ]
    for side in ("a", "b"):
        lines += [
            f"Vset{side} set{side} 0 dc {{vdd*7/14}}",
            f"Rs{side} set{side} vc{side} {{1meg*rscale}}",
            f"R1{side} vc{side} vz{side} {{1.9k*rscale}}",
            f"C1{side} vz{side} 0 {{45p*cscale}}",
            f"C2{side} vc{side} 0 {{1.875p*cscale}}",
            f"Cw_vc{side} vc{side} 0 {{cwire}}",
            f"Cw_vz{side} vz{side} 0 {{cwire}}",
        ]
    lines += [
        "Xa vca vhi clk outpa outna vdd 0 strongarm_above",
        "Xb vlo vcb clk outpb outnb vdd 0 strongarm_below",
    ]
    for node in ("outpa", "outna", "outpb", "outnb"):
        lines += [f"Nl{node}p l{node} {node} vdd vdd pmos_lvt l=20n nfin=3",
                  f"Nl{node}n l{node} {node} 0 0 nmos_lvt l=20n nfin=3",
                  f"Cw_{node} {node} 0 {{cwire}}", f"Cw_l{node} l{node} 0 {{cwire}}"]
    lines += [
        ".ic v(outpa)=0 v(outna)={vdd} v(outpb)=0 v(outnb)={vdd}",
        ".control",
        "set num_threads=1",
        "* the taps as the comparators see them, from a first short run",
        "tran 1p 10p",
        "let vhalf = v(vdd)[0]/2",
        "set vhf = \"$&vhalf\"",
        "let vh0 = v(vhi)[0]",
        "let vl0 = v(vlo)[0]",
        "set vh = \"$&vh0\"",
        "set vl = \"$&vl0\"",
        "destroy all",
        f"set loa = -{BISECTION_SPAN}",
        f"set hia = {BISECTION_SPAN}",
        f"set lob = -{BISECTION_SPAN}",
        f"set hib = {BISECTION_SPAN}",
        f"set loax = -{BISECTION_SPAN}",
        f"set hiax = {BISECTION_SPAN}",
        f"set lobx = -{BISECTION_SPAN}",
        f"set hibx = {BISECTION_SPAN}",
        f"repeat {BISECTION_STEPS}",
        "  let ma = ($loa + $hia)/2",
        "  let mb = ($lob + $hib)/2",
        "  let va = $vh + ma",
        "  let vb = $vl - mb",
        "  set mas = \"$&ma\"",
        "  set mbs = \"$&mb\"",
        "  reset",
        "  alter vseta dc = $&va",
        "  alter vsetb dc = $&vb",
        f"  tran {COMPARATOR_STEP:.3g} {DECISION_READ:.4g} 0 {COMPARATOR_STEP:.3g}",
        "  let n = length(time) - 1",
        "  let da = v(outpa)[n]",
        "  let db = v(outpb)[n]",
        "  let xa = v(xa.gp)[0] - v(xa.gn)[0]",
        "  let xb = v(xb.gp)[0] - v(xb.gn)[0]",
        "  if da > $vhf",
        "    set hia = $mas",
        "    set hiax = \"$&xa\"",
        "  else",
        "    set loa = $mas",
        "    set loax = \"$&xa\"",
        "  end",
        "  if db > $vhf",
        "    set hib = $mbs",
        "    set hibx = \"$&xb\"",
        "  else",
        "    set lob = $mbs",
        "    set lobx = \"$&xb\"",
        "  end",
        "  destroy all",
        "end",
        "let threshold_above_mv = 1000*($loax + $hiax)/2",
        "let threshold_below_mv = 1000*($lobx + $hibx)/2",
        "echo threshold_above_mv = $&threshold_above_mv",
        "echo threshold_below_mv = $&threshold_below_mv",
        "echo bracket_above = $loa $hia",
        "echo bracket_below = $lob $hib",
        ".endc",
        ".end",
    ]
    return spice.Deck("\n".join(lines) + "\n", folder, name, (), timeout=1800)


def comparator_thresholds(log_text, name="comparators"):
    """(above, below) in V: each comparator's threshold as printed by comparator_deck. A bracket
    that stayed at the search's edge means the threshold lies outside it, and raises."""
    found = {}
    for key in ("threshold_above_mv", "threshold_below_mv"):
        values = re.findall(rf"^{key} = (\S+)\s*$", log_text, re.M)
        if len(values) != 1:
            raise measure.MeasureError(f"{name}: {len(values)} lines of {key}, expected one")
        try:
            found[key] = float(values[0]) * 1e-3
        except ValueError:
            raise measure.MeasureError(f"{name}: {key} = {values[0]!r} is not a number") from None
    for side in ("above", "below"):
        bracket = re.findall(rf"^bracket_{side} = (\S+) (\S+)\s*$", log_text, re.M)
        if len(bracket) != 1:
            raise measure.MeasureError(f"{name}: no bracket of {side}")
        low, high = (float(value) for value in bracket[0])
        if low <= -BISECTION_SPAN + 1e-9 or high >= BISECTION_SPAN - 1e-9:
            raise measure.MeasureError(f"{name}: the threshold of {side} lies outside +-{BISECTION_SPAN * 1e3:g} mV")
    return found["threshold_above_mv"], found["threshold_below_mv"]


# ---------------------------------------------------------------- the bench

def write_cells(path, netlist, offsets, forms):
    """A cells file: for each (cell, copy name, merged) of forms, the copy with its offsets; then
    the cells without FinFETs."""
    text = "".join(cell_text(netlist, cell, name, offsets[name], merged, KEPT_MERGED.get(cell))
                   for cell, name, merged in forms)
    Path(path).write_text(f"* cells with threshold offsets\n{text}{plain_cells(netlist)}")
    return Path(path)


# The pump's boost groups stay one line each with their units' mean offset where the pump is
# otherwise expanded. Boost is off in every deck of this bench, so their drains are open and they
# carry no current, and their offsets move no figure. Expanded, their 960 devices slowed two
# seeds' operating points at ff from about 2 s to 70 s.
KEPT_MERGED = {"cp": r"n(eb|bb)\d+"}

# (cell, copy, merged): the DC deck's expanded and transient forms, the event's, the comparators'
DC_FORMS = [(cell, f"{cell}_{form}", form == "t" and cell == "cp") for cell in ("bias", "cp", "ugb") for form in ("x", "t")]
EVENT_FORMS = [(cell, cell, cell == "cp") for cell in OFFSET_CELLS]
COMPARATOR_FORMS = [("strongarm", "strongarm_above", False), ("strongarm", "strongarm_below", False)]
# the ripple runs' cells: the pump merged as in the event, the buffer's and the comparators' groups
# with their units' mean offsets (expanded, those groups doubled the run's time)
RIPPLE_FORMS = [(cell, name, True if cell == "cp" else MEAN) for cell, name, _ in EVENT_FORMS + COMPARATOR_FORMS]


def seed_offsets(netlist, seed, sigma):
    """Every copy's offsets for one seed: the event's cells, the DC deck's two forms of each
    (both the event's draws) and the two comparators."""
    drawn = draw_offsets(netlist, seed, sigma, [(cell, cell) for cell in OFFSET_CELLS + ("strongarm",)]
                         + [("strongarm", "strongarm_below")])
    offsets = {cell: drawn[cell] for cell in OFFSET_CELLS}
    for cell, name, _ in DC_FORMS:
        offsets[name] = drawn[cell]
    offsets["strongarm_above"] = drawn["strongarm"]
    offsets["strongarm_below"] = drawn["strongarm_below"]
    return offsets


def nominal_offsets(netlist):
    """seed_offsets' copies of the pump's cells and of the comparators, every offset zero."""
    drawn = zero_offsets(netlist, [(cell, cell) for cell in OFFSET_CELLS]
                         + [(cell, name) for cell, name, _ in COMPARATOR_FORMS])
    offsets = dict(drawn)
    for cell, name, _ in DC_FORMS:
        offsets[name] = drawn[cell]
    return offsets


def kv_in_lock(corner, parts_args, log=say):
    """The largest Kv (Hz/V) in lock at N_SPUR over vlo, vmid and vhi of the preset band, from
    its tuning at this point on transistors."""
    band = margin.preset_band(corner.name)
    tuning = margin.band_tuning(corner, band, log)
    parts = LoopParts(tuning=tuning, **parts_args)
    values = {position: loopmodel.lock_kv(parts, band, loopmodel.window_voltage(parts, position), N_SPUR)
              for position in loopmodel.WINDOW}
    log(f"Kv in lock at N = {N_SPUR}, band {band} (model's lock_kv on the transistor tuning): "
        + ", ".join(f"{position} {value / 1e9:.3f} GHz/V" for position, value in values.items()))
    return max(values.values()), band


def run_bench(corner, workers, seeds=SEEDS, log=say):
    sigma = corner.params.get("vt_sigma")
    rscale, cscale = corner.params.get("rscale"), corner.params.get("cscale")
    if sigma is None or rscale is None or cscale is None:
        raise spice.SpiceError("the corner gives no vt_sigma, rscale or cscale")
    log(f"corner {corner}, temperature {corner.temp:g} C; seeds {seeds[0]} to {seeds[-1]} "
        f"(numpy default_rng([seed, crc32 of the cell copy's name])), delvtrand sigma {sigma * 1e3:g} mV on every FinFET; {workers} parallel ngspice runs")
    netlist = Path(corner.netlist).read_text()
    r1_drawn, c1_drawn, c2_drawn = top.filter_values()
    r1, c1, c2 = r1_drawn * rscale, c1_drawn * cscale, c2_drawn * cscale
    folder = Path(corner.folder)
    folder.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()

    # nominal operating points, the first guesses of every seed's: the DC deck's cells merged
    # (its expanded form took 70 s at ss to find its operating point alone)
    nominal = nominal_offsets(netlist)
    dc_cells = write_cells(folder / "cells_dc_nominal.spice", netlist, nominal,
                           [(cell, name, True) for cell, name, _ in DC_FORMS])
    event_cells = write_cells(folder / "cells_event_nominal.spice", netlist, nominal, EVENT_FORMS)
    ripple_cells = write_cells(folder / "cells_ripple_nominal.spice", netlist, nominal, RIPPLE_FORMS)
    dc_nominal = dc_deck(corner, folder / "nominal", dc_cells, "dc_nominal", ALL_GROUPS, record="dc_op.txt")
    decks = [*(ripple_deck(corner, folder / "nominal", ripple_cells, tap, record=f"ripple_start_{tap}.raw")
               for tap in blocks.RIPPLE_TAPS), dc_nominal,
             event_deck(corner, folder / "nominal", event_cells, "event_nominal", record="event_start.raw",
                        options=[FROM_SCRATCH])]
    run_again(decks, workers, from_scratch, log)
    expanded_cells = "".join(cell_text(netlist, cell, name, nominal[name], merged, KEPT_MERGED.get(cell))
                             for cell, name, merged in DC_FORMS)
    dc_voltages = expanded_voltages(node_voltages(folder / "nominal" / "dc_op.txt"), dc_nominal.text, expanded_cells)
    event_nodes = folder / "nodeset_event.spice"
    event_nodes.write_text("\n".join(nodesets(raw_start(folder / "nominal" / "event_start.raw"))) + "\n")
    ripple_nodes = {}
    for tap in blocks.RIPPLE_TAPS:
        ripple_nodes[tap] = folder / f"nodeset_ripple_{tap}.spice"
        ripple_nodes[tap].write_text("\n".join(nodesets(raw_start(folder / "nominal" / f"ripple_start_{tap}.raw"))) + "\n")
    nominal_dc = dc_result(folder / "nominal", corner.vdd, {"dc_nominal": ALL_GROUPS})
    nominal_event = event_charge(measure.read_wrdata(folder / "nominal" / "event_nominal.dat", EVENT_VECTORS),
                                 corner.vdd, c1, c2)
    nominal_ripple = seed_ripples(folder / "nominal", nominal_dc, corner.vdd, r1, c1, c2)
    log(f"nominal runs took {time.monotonic() - start:.0f} s")

    # the ring's gain
    start = time.monotonic()
    vlo, vmid, vhi = loopparts.tap_volts(corner.vdd)
    parts_args = dict(corner=corner.name, vdd=corner.vdd, temp=corner.temp, vlo=vlo, vmid=vmid, vhi=vhi,
                      icp_volts=tuple(nominal_dc["volts"]), icp_up=tuple(nominal_dc["up"]),
                      icp_dn=tuple(nominal_dc["dn"]), r1=r1, c1=c1, c2=c2, f_ref=F_REF)
    kv, band = kv_in_lock(corner, parts_args, log)
    log(f"tuning runs took {time.monotonic() - start:.0f} s")

    # every seed
    start = time.monotonic()
    decks, per_seed = [], {}
    for seed in seeds:
        offsets = seed_offsets(netlist, seed, sigma)
        seed_folder = folder / f"seed{seed:02d}"
        seed_folder.mkdir(parents=True, exist_ok=True)
        dc_file = write_cells(seed_folder / "cells_dc.spice", netlist, offsets, DC_FORMS)
        event_file = write_cells(seed_folder / "cells_event.spice", netlist, offsets, EVENT_FORMS)
        ripple_file = write_cells(seed_folder / "cells_ripple.spice", netlist, offsets, RIPPLE_FORMS)
        decks += [*(ripple_deck(corner, seed_folder, ripple_file, tap, ripple_nodes[tap]) for tap in blocks.RIPPLE_TAPS),
                  event_deck(corner, seed_folder, event_file, "event", event_nodes),
                  *dc_decks(corner, seed_folder, dc_file, dc_voltages)]
        per_seed[seed] = seed_folder
    run_with_retry(decks, workers, corner, dc_voltages, log)
    log(f"{len(decks)} seed runs took {time.monotonic() - start:.0f} s")

    results = {}
    for seed, seed_folder in per_seed.items():
        dc = dc_result(seed_folder, corner.vdd)
        event = event_charge(measure.read_wrdata(seed_folder / "event.dat", EVENT_VECTORS), corner.vdd, c1, c2)
        results[seed] = (dc, event, static_errors(event, dc), seed_ripples(seed_folder, dc, corner.vdd, r1, c1, c2))

    figures = report(corner, results, nominal_dc, nominal_event, nominal_ripple, kv, band, r1, c1, c2, log)

    if corner.name in STATIC_CORNERS:
        # the buffer's share (design review of the first landing, L3): its worst seed again
        # with the buffer's offsets taken out
        start = time.monotonic()
        seed = max(results, key=lambda s: np.max(np.abs(results[s][0]["offset"])))
        quiet = without_buffer(seed_offsets(netlist, seed, sigma))
        share_folder = folder / f"seed{seed:02d}_no_buffer_offsets"
        share_folder.mkdir(parents=True, exist_ok=True)
        dc_file = write_cells(share_folder / "cells_dc.spice", netlist, quiet, DC_FORMS)
        event_file = write_cells(share_folder / "cells_event.spice", netlist, quiet, EVENT_FORMS)
        run_with_retry([event_deck(corner, share_folder, event_file, "event", event_nodes),
                        *dc_decks(corner, share_folder, dc_file, dc_voltages)], workers, corner, dc_voltages, log)
        dc = dc_result(share_folder, corner.vdd)
        event = event_charge(measure.read_wrdata(share_folder / "event.dat", EVENT_VECTORS), corner.vdd, c1, c2)
        errors = static_errors(event, dc)
        share = results[seed][2] - errors
        index, value = worst(share)
        log(f"buffer_static_share_ps: seed {seed} (largest buffer offset, "
            f"{np.max(np.abs(results[seed][0]['offset'])) * 1e3:.3f} mV) with and without the buffer's offsets: static error "
            + ", ".join(f"{p} {a * 1e12:+.3f} / {b * 1e12:+.3f} ps" for p, a, b in zip(loopmodel.WINDOW, results[seed][2], errors))
            + f"; took {time.monotonic() - start:.0f} s")
        figures["buffer_static_share_ps"] = (abs(value) * 1e12, seed)
        blocks.figure("buffer_static_share_ps", abs(value) * 1e12)

    if corner.name in COMPARATOR_CORNERS:
        start = time.monotonic()
        found = comparator_offsets(corner, netlist, seeds, sigma, workers, log)
        for seed, (above, below) in found.items():
            log(f"  seed {seed:2d}: comparator thresholds above {above * 1e3:+.3f} mV, below {below * 1e3:+.3f} mV")
        seed_list = list(found)
        index, _ = worst([max(abs(a), abs(b)) for a, b in found.values()])
        value = max(abs(found[seed_list[index]][0]), abs(found[seed_list[index]][1]))
        log(f"comparator_offset_mv: schematic (both window comparators, expanded, each its own offsets; bisection "
            f"of {BISECTION_STEPS} decisions from +-{BISECTION_SPAN * 1e3:g} mV, input seen at the gates), worst seed "
            f"{seed_list[index]}, larger of the two; took {time.monotonic() - start:.0f} s")
        figures["comparator_offset_mv"] = (value * 1e3, seed_list[index])
        blocks.figure("comparator_offset_mv", value * 1e3)
    return figures


def report(corner, results, nominal_dc, nominal_event, nominal_ripple, kv, band, r1, c1, c2, log=say):
    """Log every seed and print the worst seed's figures."""
    positions = loopmodel.WINDOW
    errors = static_errors(nominal_event, nominal_dc)
    taps = ", ".join(f"{tap} {value * 1e6:.2f} uV" for tap, value in nominal_ripple.items())
    log(f"no offsets: static phase error {', '.join(f'{p} {e * 1e12:+.3f} ps' for p, e in zip(positions, errors))}; "
        f"event at vmid: {nominal_event[0] * 1e15:+.4f} fC, up {nominal_event[1] * 1e12:.2f} ps, dn {nominal_event[2] * 1e12:.2f} ps")
    log(f"no offsets: ripple at f_ref {taps} (the blocks bench's ripple run in this bench's cells), spur "
        f"{loopmodel.ref_spur_dbc(max(nominal_ripple.values()), kv, F_REF):.2f} dBc with this bench's Kv; the blocks "
        f"bench's at this point must lie within 1 dB")
    log("per seed (schematic: expanded pump, bias and buffer operating points; PFD, sampler, pump, buffer, bias "
        "and filter event transient; the blocks bench's ripple run with every block on vctrl, the pump merged and "
        "its true currents put in), static error = ref lead at lock, + when ref leads:")
    rows = {}
    for seed, (dc, event, errors, ripples) in results.items():
        mismatch = 100 * (dc["up"] - dc["dn"]) / (0.5 * (dc["up"] + dc["dn"]))
        log(f"  seed {seed:2d}: event {event[0] * 1e15:+.4f} fC (up {event[1] * 1e12:.2f} ps, dn {event[2] * 1e12:.2f} ps); "
            "UP/DN mismatch " + " ".join(f"{m:+.2f}" for m in mismatch) + " %; leak "
            + " ".join(f"{x * 1e9:+.3f}" for x in dc["leak"]) + " nA; buffer offset "
            + " ".join(f"{x * 1e3:+.3f}" for x in dc["offset"]) + " mV; static error "
            + " ".join(f"{e * 1e12:+.3f}" for e in errors) + " ps (vlo vmid vhi); ripple "
            + ", ".join(f"{tap} {value * 1e6:.2f} uV" for tap, value in ripples.items()))
        rows[seed] = (np.max(np.abs(errors)), max(ripples.values()), np.max(np.abs(dc["offset"])), np.max(np.abs(mismatch)))
    seeds = list(rows)
    figures = {}
    index, _ = worst([rows[s][0] for s in seeds])
    figures["static_phase_error_ps"] = (rows[seeds[index]][0] * 1e12, seeds[index])
    index, _ = worst([rows[s][1] for s in seeds])
    ripple = rows[seeds[index]][1]
    figures["ref_spur_dbc"] = (loopmodel.ref_spur_dbc(ripple, kv, F_REF), seeds[index])
    index, _ = worst([rows[s][2] for s in seeds])
    figures["buffer_offset_mv"] = (rows[seeds[index]][2] * 1e3, seeds[index])
    index, _ = worst([rows[s][3] for s in seeds])
    figures["updn_mismatch_pct"] = (rows[seeds[index]][3], seeds[index])
    log(f"ref_spur_dbc: worst seed {figures['ref_spur_dbc'][1]}, ripple {ripple * 1e6:.2f} uV at f_ref on vctrl "
        f"(ripple run at {', '.join(blocks.RIPPLE_TAPS)}; the pump's current correction through R1 {r1:.1f} Ohm, "
        f"C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF as built at this corner) and Kv {kv / 1e9:.3f} GHz/V "
        f"in lock at N = {N_SPUR} (band {band}); model's narrow-band FM sideband")
    log(f"static_phase_error_ps: worst seed {figures['static_phase_error_ps'][1]}, largest over vlo, vmid, vhi")
    log(f"buffer_offset_mv: vdum - vctrl with the pump idle, worst seed {figures['buffer_offset_mv'][1]}")
    log(f"updn_mismatch_pct: (UP - DN) over their mean, worst seed {figures['updn_mismatch_pct'][1]}")
    for name, (value, _) in figures.items():
        if name == "static_phase_error_ps" and corner.name not in STATIC_CORNERS:
            log(f"static_phase_error_ps at {corner.name} (its row holds at ss only): {value:.4g}")
        blocks.figure(name, value)
    return figures


def without_buffer(offsets):
    """A seed's offsets with the buffer's set to zero."""
    quiet = dict(offsets)
    for name in ("ugb", "ugb_x", "ugb_t"):
        quiet[name] = {device: 0.0 for device in offsets[name]}
    return quiet


def comparator_offsets(corner, netlist, seeds, sigma, workers, log=say):
    """{seed: (above, below)} thresholds in V, both comparators on transistors with offsets."""
    folder = Path(corner.folder)
    decks = []
    for seed in seeds:
        seed_folder = folder / f"seed{seed:02d}"
        seed_folder.mkdir(parents=True, exist_ok=True)
        cells = write_cells(seed_folder / "cells_comparators.spice", netlist, seed_offsets(netlist, seed, sigma),
                            COMPARATOR_FORMS)
        decks.append(comparator_deck(corner, seed_folder, cells, "comparators"))
    logs = run_again(decks, workers, from_scratch, log)
    return {seed: comparator_thresholds(text, f"seed {seed}") for seed, text in zip(seeds, logs)}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m dewfall.mismatch", file=sys.stderr)
        return 2
    try:
        corner = spice.corner_from_environment()
        # its short chain of runs fills the machine's gaps (dewfall.cores)
        os.environ["DEWFALL_LAST"] = "1"
        os.nice(19)
        run_bench(corner, spice.jobs())
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        say(f"CPU time of this point's ngspice runs: {used.ru_utime + used.ru_stime:.0f} s")
    except (spice.SpiceError, ValueError) as error:
        print(f"mismatch: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
