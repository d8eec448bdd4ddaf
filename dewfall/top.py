"""Bench tops derived from the IP's top level, analog/pll.sp.

A bench that simulates part of the IP on transistors (the band search, the loop's settling run)
takes the IP's own connection list and drops the instances that it replaces or does not need,
so that the IP's wiring has one source. Wire loads of nets that no kept instance touches go too.
"""

import re
from pathlib import Path

PLL = Path(__file__).resolve().parents[1] / "analog" / "pll.sp"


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
