"""Bench tops derived from the IP's top level, analog/pll.sp.

A bench that simulates part of the IP on transistors (the band search, the loop's settling run)
takes the IP's own connection list and drops the instances that it replaces or does not need,
so that the IP's wiring has one source. Wire loads of nets that no kept instance touches go too.
"""

import re
from pathlib import Path

PLL = Path(__file__).resolve().parents[1] / "analog" / "pll.sp"
LPF = Path(__file__).resolve().parents[1] / "analog" / "lpf.sp"

# The logic's input stage on each output of the IP, sized as the kit's DFFHQNx1 flip-flop
# (asap7sc7p5t, R flavour): its clock pin is an inverter of 2 fins a side and its data pin
# drives 3-fin gates a side. The logic samples div as its clock (div_clk) and lock_sample,
# above and below as data.
LOGIC_INPUTS = {"div": 2, "lock_sample": 3, "above": 3, "below": 3}

# Bistable nodes with no preferred state at DC: the comparators' SR latches and the sampler's
# slave latch. The operating point is given a state, and 1 GOhm from every node (rshunt) keeps
# the matrix from going singular at the latches' metastable points. The loop bench's decks start
# the comparators from their decision (COMPARATOR_START); the blocks bench's ripple deck from
# their latches (LATCH_IC).
LATCH_IC = "v(above)=0 v(xpll.above_n)={vdd} v(below)=0 v(xpll.below_n)={vdd}"
LATCH_NODESET = ".nodeset v(xpll.xsmp.s)=0"
# Each StrongARM's decision with its input under its reference (xp high, xn low), as in lock, so
# that the SR latch behind it settles at 0 in the operating point. Setting the latch's outputs
# instead left its regenerative pair free, and the operating point could resolve it the other
# way: the latch then flipped in the first 10 ps and ngspice stopped there ("timestep too small",
# reported at the first node, ref_mid).
COMPARATOR_START = ("v(xpll.xabove.xp)={vdd} v(xpll.xabove.xn)=0 "
                    "v(xpll.xbelow.xp)={vdd} v(xpll.xbelow.xn)=0")


def _joined(text):
    """The netlist's lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def derive_top(name, drop, add, source=PLL):
    """The text of a subcircuit `name` with pll's ports, less the instances in `drop` (names,
    case-insensitive), plus the lines in `add`. Raises ValueError when an instance to drop is
    not in the source (the IP's top has changed and the bench must be looked at again)."""
    drop = {d.lower() for d in drop}
    lines = _joined(Path(source).read_text())
    found, kept, nets = set(), [], set()
    for line in lines:
        words = line.split()
        if not words or line.startswith("*"):
            kept.append(line)
            continue
        head = words[0].lower()
        if head == ".subckt":
            if words[1].lower() != "pll":
                raise ValueError(f"{source}: expected the subcircuit pll, found {words[1]}")
            kept.append(f".subckt {name} " + " ".join(words[2:]))
        elif head.startswith(".ends"):
            kept.append(f".ends {name}")
        elif head in drop:
            found.add(head)
        elif head.startswith("x"):
            nets.update(w.lower() for w in words[1:-1])
            kept.append(line)
        else:
            kept.append(line)
    missing = drop - found
    if missing:
        raise ValueError(f"{source}: no instance {', '.join(sorted(missing))} to replace")
    nets.update(w.lower() for line in add for w in line.split()[1:] if not line.startswith("*"))
    out = []
    for line in kept:
        words = line.split()
        # a wire load (Cw_NET NET 0 ...) stays only while something still drives or reads NET
        if words and re.match(r"cw_", words[0], re.I) and words[1].lower() not in nets:
            continue
        out.append(line)
    at = next(i for i, line in enumerate(out) if line.lower().startswith(".ends"))
    return "\n".join(out[:at] + list(add) + out[at:]) + "\n"


def logic_load(node, fins=None, supply="vdrv"):
    """The logic's input on an output of the IP: an inverter of `fins` a side (LOGIC_INPUTS by
    default) and the net's wire load, with the inverter's output loaded by one more wire. It
    runs on the logic's supply, so its current is not counted in the IP's power."""
    fins = LOGIC_INPUTS[node] if fins is None else fins
    return [
        f"Nload_{node}p load_{node} {node} {supply} {supply} pmos_lvt l=20n nfin={fins}",
        f"Nload_{node}n load_{node} {node} 0 0 nmos_lvt l=20n nfin={fins}",
        f"Cw_{node} {node} 0 {{cwire}}",
        f"Cw_load_{node} load_{node} 0 {{cwire}}",
    ]


def logic_loads(supply="vdrv"):
    """logic_load on every output of the IP that goes to the logic."""
    return [line for node in LOGIC_INPUTS for line in logic_load(node, supply=supply)]


_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def _number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * _SI.get(match.group(2), 1.0)


def filter_values(source=LPF):
    """(R1, C1, C2) as drawn (before the corner's rscale and cscale), from the defaults of the
    lpf subcircuit's line."""
    for line in _joined(Path(source).read_text()):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == "lpf":
            values = dict(word.lower().split("=", 1) for word in words[2:] if "=" in word)
            try:
                return tuple(_number(values[name]) for name in ("r1", "c1", "c2"))
            except KeyError as missing:
                raise ValueError(f"{source}: the lpf line has no default for {missing}") from None
    raise ValueError(f"{source}: no subcircuit lpf")
