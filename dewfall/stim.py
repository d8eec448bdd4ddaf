"""Bench stimuli on transistors: the logic's output drivers and the reference's driver.

Every digital input of the IP is driven the way the product drives it: by a CMOS inverter on
its own supply (`vdrv`, kept apart so that the IP's power is measured alone), whose input is
a bench source with real edges. The bench source sets the inverse of the wanted level.
"""

DRIVER_FINS = 4      # the logic's output inverter: 4 fins a side
EDGE = 10e-12        # edge of the bench sources in front of the drivers


def _pwl(levels, times, edge):
    """PWL text: levels[0] from t = 0, levels[i] from times[i - 1] on, each change one edge long."""
    if len(levels) != len(times) + 1:
        raise ValueError("one more level than switching times")
    points = [f"0 {levels[0]}"]
    for t, before, after in zip(times, levels, levels[1:]):
        if before != after:
            points += [f"{t:.6g} {before}", f"{t + edge:.6g} {after}"]
    return "pwl(" + " ".join(points) + ")" if len(points) > 1 else f"dc {levels[0]}"


def inverter(name, node, source_node, supply="vdrv"):
    """A driver inverter from source_node to node, with the node's wire load."""
    return [
        f"N{name}p {node} {source_node} {supply} {supply} pmos_lvt l=20n nfin={DRIVER_FINS}",
        f"N{name}n {node} {source_node} 0 0 nmos_lvt l=20n nfin={DRIVER_FINS}",
        f"Cw_{node} {node} 0 {{cwire}}",
    ]


def logic(node, bits, times=(), edge=EDGE):
    """A logic output: node takes bits[0] (0 or 1) from t = 0 and bits[i] from times[i - 1]."""
    levels = ["{vdd}" if not bit else "0" for bit in bits]      # the driver inverts
    lines = [f"V{node}_in {node}_in 0 {_pwl(levels, list(times), edge)}"]
    return lines + inverter(f"d_{node}", node, f"{node}_in")


def clock(node, period, delay, edge=20e-12):
    """A clock with rising edges at delay + k * period, through two driver inverters."""
    high = period / 2 - edge
    return [
        f"V{node}_in {node}_in 0 pulse(0 {{vdd}} {delay:.6g} {edge:.3g} {edge:.3g} {high:.6g} {period:.6g})",
        *inverter(f"d1_{node}", f"{node}_mid", f"{node}_in"),
        *inverter(f"d2_{node}", node, f"{node}_mid"),
    ]
