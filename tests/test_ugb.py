"""Tests of the unity-gain buffer's and the hold shunt's own sizes on the kit's transistors."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from dewfall import blocks, spice

ROOT = Path(__file__).resolve().parent.parent

# process, vdd and the passive spread of each corner
CORNERS = {"tt": ("TT", 0.70, 1.0), "ss": ("SS", 0.665, 1.15), "ff": ("FF", 0.735, 0.85)}
POINTS = [(corner, temp) for corner in CORNERS for temp in (-20, 110)]

PATH_OHMS = (400.0, 800.0)
LEAK_LIMIT = 1e-9
CHARGE_LIMIT = 5e-15
R1, C1 = 1.9e3, 45e-12


def header(models, corner, temp):
    process, vdd, spread = CORNERS[corner]
    return (f'.include "{models.parent / f"7nm_{process}.pm"}"\n.option method=trap\n.temp {temp}\n'
            f".param vdd={vdd} rscale={spread} cscale={spread} cwire=0.15f\n")


def cells(*names):
    return "\n".join((ROOT / "analog" / f"{name}.sp").read_text() for name in names)


def window(corner):
    vdd = CORNERS[corner][1]
    return [vdd * (5 + k / 2) / 14 for k in range(9)]


def run(tmp_path, name, text, figures):
    log = spice.run(spice.Deck(text, tmp_path, name, timeout=300))
    return {key: float(value) for key, value in blocks.log_figures(log, figures).items()}


# ---------------------------------------------------------------- the hold shunt

# the filter alone on an ideal vctrl; C1's node reached through a probe source
SHUNT_DC = """* hold shunt on an ideal vctrl
{header}
{cells}
vdd vdd 0 {{vdd}}
vshunt shunt 0 {shunt}
vctrl vctrl 0 0.35
vprobe probe vctrl 0
Rprobe probe xlpf.z 1m
Xlpf vctrl shunt vdd 0 lpf
* the gate inverter's state: without it a nested sweep at ss, -20 C found a false operating point
* with the inverter's output above vdd
.nodeset v(xlpf.shuntb)={shuntb}
.control
set num_threads=1
* a repeated op at tt, 110 C came to wrong currents at some levels; a sweep runs through
dc vprobe -1m 1m 1m vctrl {low} {high} {step}
print i(vprobe)
alter vprobe dc = 0
dc vctrl {low} {high} {step}
print i(vctrl)
print v(xlpf.shuntb)
.endc
.end
"""


def shunt_dc(tmp_path, models, corner, temp, closed):
    """[(vctrl, current with C1 1 mV above, 1 mV below, at vctrl)] over the window."""
    vdd = CORNERS[corner][1]
    levels = window(corner)
    text = SHUNT_DC.format(header=header(models, corner, temp), cells=cells("lpf"), shunt=vdd if closed else 0,
                           shuntb=0 if closed else vdd,
                           low=f"{levels[0]:.6f}", high=f"{levels[-1] + 1e-6:.6f}", step=f"{levels[1] - levels[0]:.6f}")
    log = spice.run(spice.Deck(text, tmp_path, "shunt_dc", timeout=300))
    rows = [float(match[1]) for match in re.finditer(r"^\d+\s+(?:\S+\s+)?(\S+)\s*$", log, re.M)]
    if len(rows) != 5 * len(levels):
        raise AssertionError(f"{len(rows)} values, not {5 * len(levels)}: {log[-2000:]}")
    probed, held, gate = rows[:3 * len(levels)], rows[3 * len(levels):4 * len(levels)], rows[4 * len(levels):]
    assert all(abs(level - (0 if closed else vdd)) < 0.01 for level in gate), gate
    return [(level, probed[3 * k + 2], probed[3 * k], held[k]) for k, level in enumerate(levels)]


@pytest.mark.parametrize("corner, temp", POINTS)
def test_shunt_path_within_its_band(tmp_path, kit_models, corner, temp):
    """Closed, the path beside R1 is 400 to 800 Ohm over the window at every corner: C1 is never
    shorted onto the buffer's output, and never left behind R1 alone."""
    r1 = R1 * CORNERS[corner][2]
    for level, plus, minus, _ in shunt_dc(tmp_path, kit_models, corner, temp, closed=True):
        path = 1 / ((minus - plus) / 2e-3 - 1 / r1)
        assert PATH_OHMS[0] < path < PATH_OHMS[1], (level, path)


def test_shunt_leaks_under_a_nanoamp_when_open_at_ff_hot(tmp_path, kit_models):
    for level, _, _, held in shunt_dc(tmp_path, kit_models, "ff", 110, closed=False):
        assert abs(held) < LEAK_LIMIT, (level, held)


# the shunt opens at 2 ns on an ideal vctrl at vmid; the charge left on C1 at 6 ns
SHUNT_OPENING = """* hold shunt opening on an ideal vctrl
{header}
{cells}
vdd vdd 0 {{vdd}}
vctrl vctrl 0 {{7*vdd/14}}
vin shuntin 0 pwl(0 0 2n 0 2.1n {{vdd}})
Rin shuntin shuntr 1k
Nd1 mid shuntr 0 0 nmos_lvt l=20n nfin=2
Nd2 mid shuntr vdd vdd pmos_lvt l=20n nfin=3
Nd3 shunt mid 0 0 nmos_lvt l=20n nfin=4
Nd4 shunt mid vdd vdd pmos_lvt l=20n nfin=6
Xlpf vctrl shunt vdd 0 lpf
.csparam r1v={{1.9k*rscale}}
.csparam c1v={{45p*cscale}}
.control
set num_threads=1
tran 1p 6n 0 10p
let ir1 = (v(xlpf.z)-v(vctrl))/r1v
meas tran zbefore find v(xlpf.z) at=1.9n
meas tran zafter find v(xlpf.z) at=6n
meas tran carried integ ir1 from=1.9n to=6n
let charge = c1v*(zafter-zbefore)+carried
echo "charge = $&charge"
.endc
.end
"""


@pytest.mark.parametrize("corner, temp", [("ff", -20), ("ss", 110)])
def test_shunt_charge_at_opening(tmp_path, kit_models, corner, temp):
    """The charge that opening the shunt leaves on C1 (the buffer holds vctrl then) stays under
    5 fC, so the hand-over step it makes is well under a tenth of a mV."""
    text = SHUNT_OPENING.format(header=header(kit_models, corner, temp), cells=cells("lpf"))
    found = run(tmp_path, "shunt_opening", text, ["charge"])
    assert abs(found["charge"]) < CHARGE_LIMIT, found


def test_lpf_sizes_are_the_tested_ones():
    """The shunt's resistor and gate sizes that the tests above hold."""
    text = (ROOT / "analog" / "lpf.sp").read_text()
    assert re.search(r"^Rsh vctrl sh \{470\*rscale\}", text, re.M)
    assert len(re.findall(r"^Nsh[np] sh shuntb? z v(ss|dd) [np]mos_lvt l=20n nfin=96 ", text, re.M)) == 2


# ---------------------------------------------------------------- the buffer in hold

# the buffer in hold on its bias and ladder at ss, -20 C, an ammeter in its tail
BENCH = """* ugb tail at ss, -20 C
{header}
{cells}
vdd vdd 0 {{vdd}}
Xlad vlo vmid vhi vdd 0 ladder
Xbias ibcp ibub iv2i vdd 0 bias
Ncp ibcp ibcp 0 0 nmos_lvt l=20n nfin=8
Nv2i iv2i iv2i 0 0 nmos_lvt l=20n nfin=8
vhold holdsrc 0 0.665
vhs0 hs0src 0 0
vhs1 hs1src 0 0.665
Rhold holdsrc hold 50
Rhs0 hs0src hsel0 50
Rhs1 hs1src hsel1 50
Xugb vctrl vdum ibub hold hsel0 hsel1 vlo vmid vhi vctrl vdd 0 ugb
.control
set num_threads=1
op
let tail = i(v.xugb.vtail)
let error = v(vctrl)-v(vlo)
set tail_lo = "$&tail"
set error_lo = "$&error"
alter vhs0 dc=0.665
alter vhs1 dc=0
op
let tail = i(v.xugb.vtail)
let error = v(vctrl)-v(vhi)
echo "tail_lo = $tail_lo"
echo "error_lo = $error_lo"
echo "tail_hi = $&tail"
echo "error_hi = $&error"
.endc
.end
"""


def hold_points(tmp_path, models, ugb_text):
    """The buffer's tail current (A) and vctrl's distance from the tap (V), holding vlo and vhi."""
    if ugb_text.count("\nNt1 tail ") != 1:
        raise AssertionError("analog/ugb.sp has no single tail device Nt1 on net tail")
    ugb_text = ugb_text.replace("\nNt1 tail ", "\nVtail tail tail_i 0\nNt1 tail_i ")
    text = BENCH.format(header=header(models, "ss", -20), cells=cells("bias", "ladder") + "\n" + ugb_text)
    return run(tmp_path, "ugb_tail", text, ["tail_lo", "error_lo", "tail_hi", "error_hi"])


def test_hold_level_within_a_millivolt_with_the_boost(tmp_path, kit_models):
    """The hold boost (a second output stage and sink) leaves the hold level within 1 mV of the
    tap at both ends of the window, cold and slow."""
    found = hold_points(tmp_path, kit_models, (ROOT / "analog" / "ugb.sp").read_text())
    assert abs(found["error_lo"]) < 1e-3 and abs(found["error_hi"]) < 1e-3, found


def test_hold_boost_of_a_sink_alone_moves_the_level(tmp_path, kit_models):
    """Without the boost's output-stage copy the extra sink pulls x down and the hold level sits
    more than 1 mV under the tap: the copy is what keeps it."""
    text = (ROOT / "analog" / "ugb.sp").read_text()
    copy = [line for line in text.splitlines() if re.match(r"^(Np[345]|Cw_p[bc]) ", line)]
    assert len(copy) == 5, "the hold boost's output-stage copy changed: revisit this test"
    for line in copy:
        text = text.replace(line + "\n", "")
    found = hold_points(tmp_path, kit_models, text)
    assert min(found["error_lo"], found["error_hi"]) < -1e-3, found


class CircuitMiss(AssertionError):
    """The circuit missed a figure that it is held to: the one failure a listed miss expects."""


# A missing simulator or kit, a deck that does not parse or a changed netlist raises another error,
# so the listed miss fails on it instead of reading as expected.
@pytest.mark.xfail(strict=True, raises=CircuitMiss,
                   reason="listed miss: the input pair of 32 one-fin units leaves the tail 0.48 of "
                   "its current at vlo, ss, -20 C; the hold settles within its 120 ns there with the shunt "
                   "closed (105 ns), and the wider pair that kept the tail was taken back for the second R-C "
                   "branch its gates put on vctrl")
def test_tail_keeps_its_current_at_vlo_when_cold(tmp_path, kit_models):
    found = hold_points(tmp_path, kit_models, (ROOT / "analog" / "ugb.sp").read_text())
    assert 6e-6 < found["tail_hi"] < 10e-6, found
    if not found["tail_lo"] > 0.6 * found["tail_hi"]:
        raise CircuitMiss(f"the tail holding vlo carries {found['tail_lo'] / found['tail_hi']:.2f} of its current "
                          f"holding vhi: {found}")


def listed_miss(environment):
    """pytest on the listed miss alone in a child process: (exit code, its output)."""
    run = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                          f"{ROOT / 'tests' / 'test_ugb.py'}::test_tail_keeps_its_current_at_vlo_when_cold"],
                         cwd=ROOT, env=environment, capture_output=True, text=True, timeout=600)
    return run.returncode, run.stdout + run.stderr


def test_listed_miss_without_ngspice_fails():
    folders = [folder for folder in os.environ["PATH"].split(os.pathsep)
               if folder and not os.access(Path(folder) / "ngspice", os.X_OK)]
    code, output = listed_miss(dict(os.environ, PATH=os.pathsep.join(folders)))
    assert code == 1 and "1 failed" in output and "xfailed" not in output, output
    assert "ngspice is not on the path" in output, output


def test_listed_miss_without_the_kit_fails():
    environment = dict(os.environ)
    environment.pop("PDK_ROOT", None)
    code, output = listed_miss(environment)
    assert code == 1 and "1 error" in output and "xfailed" not in output, output
    assert "PDK_ROOT is not set" in output, output


def test_kit_fixture_refuses_without_pdk_root(request, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT is not set"):
        request.getfixturevalue("kit_models")


def test_blocks_log_says_what_the_precharge_row_reads():
    figures = {"ugb": {"precharge_ns": "147.3", "precharge_ns_from_0": "129.0", "precharge_ns_from_vdd": "147.3",
                       "settle_ns_worst": "94.5", "shunt_path_ohm_min": "642", "shunt_path_ohm_max": "688",
                       "shunt_leak_na": "0.16", "shunt_charge_fc": "-0.25", "shunt_step_mv": "-0.005"}}
    lines = blocks.ugb_notes(figures)
    assert "147.3 ns, is the slower of the precharges from 0 V" in lines[0] and "from vdd" in lines[0]
    assert "vctrl and C1 are both within 1 mV" in lines[0]
    assert not any(re.match(r"\s*\w+\s*=", line) for line in lines)
