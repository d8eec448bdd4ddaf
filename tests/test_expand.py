"""Tests of the expansion of merged devices."""

import re
from pathlib import Path

import pytest

from dewfall import blocks, spice
from dewfall.expand import ExpandError, expand

ROOT = Path(__file__).resolve().parent.parent


def devices(text):
    """Element lines (no comments, no dot lines) of a netlist, as word lists."""
    return [line.split("$")[0].split() for line in text.splitlines()
            if line.strip() and line.strip()[0] not in "*.+"]


STACK = """.subckt unit d g vss
Nt1 d g s1 vss nmos_lvt l=20n nfin=1 m=3 $ top
Nt2 s1 g vss vss nmos_lvt l=20n nfin=1 m=3
Cw_s1 s1 0 {3*cwire}
Nx1 d g vss vss nmos_lvt l=20n nfin=2
Cw_d d 0 {cwire}
.ends unit
"""


# ---------------------------------------------------------------- known answers

def test_stack_is_split_into_units_with_their_own_inner_nets():
    lines = devices(expand(STACK))
    by_name = {words[0]: words for words in lines}
    assert sorted(by_name) == sorted(["Nt1_1", "Nt1_2", "Nt1_3", "Nt2_1", "Nt2_2", "Nt2_3",
                                      "Cw_s1_1", "Cw_s1_2", "Cw_s1_3", "Nx1", "Cw_d"])
    for i in (1, 2, 3):
        assert by_name[f"Nt1_{i}"][1:5] == ["d", "g", f"s1_{i}", "vss"]
        assert by_name[f"Nt2_{i}"][1:5] == [f"s1_{i}", "g", "vss", "vss"]
        assert by_name[f"Cw_s1_{i}"][1:] == [f"s1_{i}", "0", "{cwire}"]
    assert not any(word.startswith("m=") for words in lines for word in words)
    assert by_name["Nx1"] == "Nx1 d g vss vss nmos_lvt l=20n nfin=2".split()
    assert by_name["Cw_d"] == "Cw_d d 0 {cwire}".split()


def test_device_with_no_inner_net_becomes_parallel_copies():
    text = ".subckt pair a b t vss\nNp a b t vss pmos_lvt l=20n nfin=1 m=4\n.ends pair\n"
    lines = devices(expand(text))
    assert [words[0] for words in lines] == ["Np_1", "Np_2", "Np_3", "Np_4"]
    assert all(words[1:5] == ["a", "b", "t", "vss"] for words in lines)


def test_shared_net_of_two_group_sizes_stays_shared():
    # x joins a group of 2 to a group of 4: no unit owns it, so it is not split
    text = (".subckt casc d g vss\nNa d g x vss nmos_lvt l=20n nfin=1 m=2\n"
            "Nb x g vss vss nmos_lvt l=20n nfin=1 m=4\nCw_x x 0 {cwire}\n.ends casc\n")
    lines = devices(expand(text))
    assert len([w for w in lines if w[0].startswith("Na_")]) == 2
    assert len([w for w in lines if w[0].startswith("Nb_")]) == 4
    assert all("x" in words[1:4] for words in lines if words[0][:2] in ("Na", "Nb"))
    assert ["Cw_x", "x", "0", "{cwire}"] in lines


def test_lines_without_m_and_control_blocks_pass_unchanged():
    text = ("* title\n.subckt inv a y vdd vss\nN1 y a vss vss nmos_lvt l=20n nfin=2\n"
            "+ $ continued\nN2 y a vdd vdd pmos_lvt l=20n nfin=3\n.ends inv\n"
            ".control\nlet m=4\n.endc\n")
    assert expand(text) == text


def test_m_of_one_keeps_the_device_and_a_deck_keeps_its_title():
    text = "pump deck\nNa d g vss vss nmos_lvt l=20n nfin=1 m=1 $ one\n"
    assert expand(text, deck=True) == "pump deck\nNa d g vss vss nmos_lvt l=20n nfin=1 $ one\n"
    with pytest.raises(ExpandError):
        expand("pump deck m=2\n")


def test_comment_stays_on_first_copy_only():
    text = expand(STACK)
    assert text.count("$ top") == 1
    assert re.search(r"^Nt1_1 .*\$ top$", text, re.M)


def test_pump_expands_to_one_device_per_unit():
    text = (ROOT / "analog" / "cp.sp").read_text()
    merged = devices(text)
    expanded = devices(expand(text))

    # a line with m=K, or a wire load of K units, becomes K lines
    want = 0
    for words in merged:
        counts = [int(word[2:]) for word in words if word.lower().startswith("m=")]
        scaled = re.fullmatch(r"\{(\d+)\*cwire\}", words[3]) if words[0].startswith("Cw_") else None
        want += counts[0] if counts else int(scaled.group(1)) if scaled else 1
    assert want > len(merged)
    assert len(expanded) == want
    assert not any(word.lower().startswith("m=") for words in expanded for word in words)
    names = [words[0].lower() for words in expanded]
    assert len(names) == len(set(names))
    loads = [words for words in expanded if words[0].startswith("Cw_")]
    assert all(words[3] == "{cwire}" for words in loads)


# ---------------------------------------------------------------- what it cannot read

@pytest.mark.parametrize("text, words", [
    ("Xa d g vss unit m=4\n", "subcircuit instance"),
    (".subckt u d g vss\nN1 d g vss vss nmos_lvt l=20n nfin=1 m=2.5\n.ends u\n", "whole number"),
    (".subckt u d g vss\nN1 d g vss vss nmos_lvt l=20n nfin=1 m={k}\n.ends u\n", "whole number"),
    (".subckt u d g vss\nN1 d g vss vss nmos_lvt l=20n nfin=1 m=0\n.ends u\n", "whole number"),
    ("V1 a 0 dc 1 m=2\n", "cannot copy"),
    # inner net with one unit's load where the group needs 3
    (".subckt u d g vss\nN1 d g s vss nmos_lvt l=20n nfin=1 m=3\nN2 s g vss vss nmos_lvt l=20n nfin=1 m=3\n"
     "Cw_s s 0 {cwire}\n.ends u\n", "needs 3"),
    # a scaled load on a net that an outside device also touches: ambiguous
    (".subckt u d g vss\nN1 d g s vss nmos_lvt l=20n nfin=1 m=3\nN2 s g vss vss nmos_lvt l=20n nfin=1 m=3\n"
     "N3 s g vss vss nmos_lvt l=20n nfin=1\nCw_s s 0 {3*cwire}\n.ends u\n", "not inner"),
    # the same on a net between groups of different size
    (".subckt u d g vss\nN1 d g s vss nmos_lvt l=20n nfin=1 m=3\nN2 s g vss vss nmos_lvt l=20n nfin=1 m=4\n"
     "Cw_s s 0 {3*cwire}\n.ends u\n", "not inner"),
    (".subckt u d g vss\nN1 d g vss vss nmos_lvt l=20n nfin=1 m=2\n", "no .ends"),
    (".subckt u d g vss\nN1 d g vss vss nmos_lvt l={20n nfin=1 m=2\n.ends u\n", "unbalanced"),
])
def test_unreadable_netlists_fail(text, words):
    with pytest.raises(ExpandError, match=words):
        expand(text)


def test_copy_name_clash_fails():
    text = (".subckt u d g vss\nN1 d g vss vss nmos_lvt l=20n nfin=1 m=2\n"
            "N1_2 d g vss vss nmos_lvt l=20n nfin=1\n.ends u\n")
    with pytest.raises(ExpandError, match="already used"):
        expand(text)


# ---------------------------------------------------------------- ngspice: exact at zero offset

BENCH = """* pump, merged and expanded, at tt
.include {models}
.temp 25
.param vdd=0.7 rscale=1 cscale=1 cwire=0.15f vt_sigma=0.01
.options method=trap
{cells}
{bench_merged}
{bench_expanded}
.control
set num_threads=1
op
let up_m = i(vset_m)
let up_x = i(vset_x)
set upm = "$&up_m"
set upx = "$&up_x"
alter vup dc=0
alter vupb dc=0.7
alter vdn dc=0.7
alter vdnb dc=0
op
let dn_m = -i(vset_m)
let dn_x = -i(vset_x)
echo "up_merged = $upm"
echo "up_expanded = $upx"
echo "dn_merged = $&dn_m"
echo "dn_expanded = $&dn_x"
.endc
.end
"""

# one pump with its own bias and buffer; UP on, DN off to start; vctrl held at vmid through an ammeter
PUMP = """Xbias_{s} ib_{s} iu_{s} iv_{s} vdd 0 bias
Nv2i_{s} iv_{s} iv_{s} 0 0 nmos_lvt l=20n nfin=8
X{s} up upb dn dnb 0 vc_{s} vdum_{s} ib_{s} en vdd 0 {pump}
Xugb_{s} vc_{s} vdum_{s} iu_{s} 0 0 0 vlo vmid vhi vc_{s} vdd 0 ugb
vset_{s} vs_{s} 0 {{0.35}}
Rset_{s} vs_{s} vc_{s} 1m
"""

DRIVE = """vdd vdd 0 0.7
Xlad vlo vmid vhi vdd 0 ladder
vup upsrc 0 0.7
vupb upbsrc 0 0
vdn dnsrc 0 0
vdnb dnbsrc 0 0.7
ven ensrc 0 0.7
Rup upsrc up 50
Rupb upbsrc upb 50
Rdn dnsrc dn 50
Rdnb dnbsrc dnb 50
Ren ensrc en 50
"""


def currents(log):
    return {name: float(value) for name, value in blocks.log_figures(log, ["up_merged", "up_expanded", "dn_merged", "dn_expanded"]).items()}


def test_expanded_pump_carries_the_merged_currents(tmp_path, kit_models):
    models = kit_models

    merged = (ROOT / "analog" / "cp.sp").read_text()
    expanded = expand(merged).replace(".subckt cp ", ".subckt cp_expanded ").replace(".ends cp", ".ends cp_expanded")
    cells = "\n".join((ROOT / "analog" / f"{name}.sp").read_text() for name in ("bias", "ugb", "ladder"))
    deck = BENCH.format(models=models, cells=cells + "\n" + merged + "\n" + expanded,
                        bench_merged=DRIVE + PUMP.format(s="m", pump="cp"),
                        bench_expanded=PUMP.format(s="x", pump="cp_expanded"))
    log = spice.run(spice.Deck(deck, tmp_path, "pump", timeout=300))

    found = currents(log)
    assert 80e-6 < found["up_merged"] < 130e-6 and 80e-6 < found["dn_merged"] < 130e-6
    for side in ("up", "dn"):
        merged_current, expanded_current = found[f"{side}_merged"], found[f"{side}_expanded"]
        assert abs(expanded_current - merged_current) <= 1e-3 * merged_current, (side, found)
