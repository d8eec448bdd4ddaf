"""Tests of the unity-gain buffer's own sizes on the kit's transistors."""

from pathlib import Path

import pytest

from dewfall import blocks, spice

ROOT = Path(__file__).resolve().parent.parent
PAIR = "nfin=2 m=48"
FORMER_PAIR = "nfin=1 m=32"

# the buffer in hold on its bias and ladder at ss, -20 C, an ammeter in its tail
BENCH = """* ugb tail at ss, -20 C
.include "{models}"
.temp -20
.param vdd=0.665 rscale=1.15 cscale=1.15 cwire=0.15f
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


def tail_currents(tmp_path, models, ugb_text):
    """The buffer's tail current (A) and vctrl's distance from the tap (V), holding vlo and vhi."""
    if ugb_text.count("\nNt1 tail ") != 1:
        raise AssertionError("analog/ugb.sp has no single tail device Nt1 on net tail")
    ugb_text = ugb_text.replace("\nNt1 tail ", "\nVtail tail tail_i 0\nNt1 tail_i ")
    cells = "\n".join((ROOT / "analog" / f"{name}.sp").read_text() for name in ("bias", "ladder")) + "\n" + ugb_text
    deck = BENCH.format(models=models.parent / "7nm_SS.pm", cells=cells)
    log = spice.run(spice.Deck(deck, tmp_path, "ugb_tail", timeout=120))
    return {name: float(value) for name, value in blocks.log_figures(log, ["tail_lo", "error_lo", "tail_hi", "error_hi"]).items()}


@pytest.mark.xfail(strict=True, reason="listed miss: the input pair of 48 two-fin units that this test holds was "
                   "taken back (its gates put a second R-C branch on vctrl that the model's load fit misses); the "
                   "pair of 32 one-fin units leaves the tail 0.48 of its current at vlo, ss, -20 C (pending: "
                   "hold_settling)")
def test_tail_keeps_its_current_at_vlo_when_cold(tmp_path, kit_models):
    text = (ROOT / "analog" / "ugb.sp").read_text()
    assert text.count(PAIR) == 2, "the input pair's sizes changed: revisit this test's limits"
    found = tail_currents(tmp_path / "now", kit_models, text)
    assert 6e-6 < found["tail_hi"] < 10e-6, found
    assert found["tail_lo"] > 0.6 * found["tail_hi"], found
    assert abs(found["error_lo"]) < 1e-3 and abs(found["error_hi"]) < 1e-3, found

    # the 32 one-fin units of the first landing crush the tail at vlo (about half its current)
    former = tail_currents(tmp_path / "former", kit_models, text.replace(PAIR, FORMER_PAIR))
    assert former["tail_lo"] < 0.55 * former["tail_hi"], former
