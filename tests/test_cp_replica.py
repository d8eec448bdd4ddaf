"""Tests of the pump's replica amplifier: its matched devices as unit groups (design review of the
plan, R9)."""

import re
from pathlib import Path

import pytest

from dewfall import mismatch, spice
from dewfall.expand import expand

ROOT = Path(__file__).resolve().parent.parent
PAIR = ("nri1", "nri2")
MIRROR = ("nrm1", "nrm2", "nrm3", "nrm4")


def pump_text():
    return (ROOT / "analog" / "cp.sp").read_text()


def expanded_devices(text):
    """{device name: its words} of the expanded pump's FinFETs."""
    body = mismatch.subcircuits(expand(text))["cp"][1]
    return {line.split()[0].lower(): line.split("$")[0].split() for line in body if mismatch.is_finfet(line)}


def units(devices, name):
    return {key: words for key, words in devices.items() if re.fullmatch(rf"{name}(_\d+)?", key)}


# ---------------------------------------------------------------- the groups as written

def test_pair_and_mirror_sides_match_unit_for_unit():
    devices = expanded_devices(pump_text())
    plus, minus = units(devices, "nri1"), units(devices, "nri2")
    assert len(plus) == len(minus) >= 16
    fins = {word for words in [*plus.values(), *minus.values()] for word in words if word.startswith("nfin=")}
    assert fins == {"nfin=1"}
    for diode, output in (("nrm1", "nrm3"), ("nrm2", "nrm4")):
        assert len(units(devices, diode)) == len(units(devices, output)) >= 8


def test_every_unit_draws_its_own_offset():
    text = pump_text()
    drawn = mismatch.draw_offsets(text, 3, 0.01, [("cp", "cp")])["cp"]
    for name in PAIR + MIRROR:
        values = [value for key, value in drawn.items() if re.fullmatch(rf"{name}_\d+", key)]
        assert len(values) >= 8, name
        assert len(set(values)) == len(values), name


def test_mirror_diode_net_is_shared_and_each_stack_has_its_own_middle():
    devices = expanded_devices(pump_text())
    # the pair's drains and every mirror gate stay on one net ad; the stacks' middles split
    gates = {words[2] for name in MIRROR for words in units(devices, name).values()}
    assert gates == {"ad"}
    assert {words[1] for words in units(devices, "nri1").values()} == {"ad"}
    middles = {words[3] for words in units(devices, "nrm1").values()}
    assert middles == {words[1] for words in units(devices, "nrm2").values()}
    assert len(middles) == len(units(devices, "nrm1")) and "rm1" not in middles


# ---------------------------------------------------------------- ngspice: offsets average over the units

BENCH = """* replica amplifier offset at tt, its units written out
.include {models}
.temp 25
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f vt_sigma=0.01
.options method=trap
{cells}
vdd vdd 0 0.7
Xlad vlo vmid vhi vdd 0 ladder
vlow lowsrc 0 0
vhigh highsrc 0 0.7
Rlow lowsrc low 50
Rhigh highsrc high 50
{pumps}
.control
set num_threads=1
op
{prints}
.endc
.end
"""

# one pump idle with its own bias and buffer, vctrl held at vmid
PUMP = """Xbias_{s} ib_{s} iu_{s} iv_{s} vdd 0 bias
Nv2i_{s} iv_{s} iv_{s} 0 0 nmos_lvt l=20n nfin=8
Xcp_{s} low high low high low vc_{s} vdum_{s} ib_{s} high vdd 0 cp_{s}
Xugb_{s} vc_{s} vdum_{s} iu_{s} 0 0 0 vlo vmid vhi vc_{s} vdd 0 ugb
vset_{s} vc_{s} 0 0.35
"""

# (copy, devices shifted by +10 mV of delvtrand, which lowers their threshold)
CASES = {
    "none": (),
    "plus_all": ("nri1_",),
    "plus_one": ("nri1_1",),
    "minus_all": ("nri2_",),
}


def amplifier_expanded(text, name, shifted):
    """The pump as subcircuit `name` with its groups merged but the replica amplifier's units
    written out, the units whose names start with one of `shifted` carrying +10 mV of delvtrand
    (the merged groups keep the run short)."""
    amplifier = re.compile(r"(?i)^(nr[im]\d|cw_rm\d)")
    head, body = mismatch.subcircuits(text)["cp"]
    units_text = [line for line in mismatch.subcircuits(expand(text))["cp"][1] if amplifier.match(line.strip())]
    lines = [" ".join([head.split()[0], name, *head.split()[2:]])]
    lines += [line for line in body if not amplifier.match(line.strip())]
    for line in units_text:
        device = line.split("$")[0].strip()
        key = device.split()[0].lower()
        if mismatch.is_finfet(device) and any(key == s or (s.endswith("_") and key.startswith(s)) for s in shifted):
            device += " delvtrand=0.01"
        lines.append(device)
    return "\n".join(lines + [f".ends {name}"]) + "\n"


def test_pair_offset_moves_r_by_all_units_or_a_sixteenth(tmp_path, kit_models):
    text = pump_text()
    cells = [(ROOT / "analog" / f"{name}.sp").read_text() for name in ("bias", "ugb", "ladder")]
    cells += [amplifier_expanded(text, f"cp_{case}", shifted) for case, shifted in CASES.items()]
    prints = [f'echo "r_{case} = $&v(xcp_{case}.r)"' for case in CASES]
    deck = BENCH.format(models=kit_models, cells="\n".join(cells), prints="\n".join(prints),
                        pumps="".join(PUMP.format(s=case) for case in CASES))
    log = spice.run(spice.Deck(deck, tmp_path, "replica", timeout=300))

    found = dict(re.findall(r"^r_(\w+) = (\S+)$", log, re.M))
    assert set(found) == set(CASES), log[-500:]
    shift = {case: float(found[case]) - float(found["none"]) for case in CASES}
    # a lower threshold on the + input makes r settle lower by the whole offset, on the - input higher
    assert shift["plus_all"] == pytest.approx(-0.010, rel=0.1)
    assert shift["minus_all"] == pytest.approx(0.010, rel=0.1)
    # one unit of 16 in weak inversion: n Ut ln(1 + (exp(10 mV / n Ut) - 1) / 16), about 0.7 mV
    assert -1.0e-3 < shift["plus_one"] < -0.45e-3
