"""The sign-off run's ngspice cost (dewfall.cost) and the ledger that dewfall.spice writes."""

import pytest

from dewfall import cost, spice

ROOT = "/run/build/signoff/dewfall/spec"


def ledger(tmp_path, lines):
    path = tmp_path / "cost.tsv"
    path.write_text("".join(line + "\n" for line in lines))
    return path


def test_summary_sums_by_bench_and_ranks_the_runs(tmp_path):
    rows = cost.read_ledger(ledger(tmp_path, [
        f"{ROOT}/loop/tt\tsettle\t1200.0\t1250.0",
        f"{ROOT}/osc/ss_temp_110\ttune_b00_vmid\t10.0\t12.0",
        f"{ROOT}/loop/ss\tsettle\t1800.0\t1900.0",
        f"{ROOT}/osc/ss_temp_110\ttune_b01_vmid\t50.0\t60.0",
        "/run/build/signoff/dewfall/faults/lpf_swap/run/spec/margin/tt\tpump_r1.00\t30.0\t31.0",
    ]))
    text = cost.summary(rows, most=2).splitlines()
    assert text[0] == "ngspice CPU time: 51.5 min in 5 runs"
    assert text[1].split() == ["loop", "50.0", "min"]
    assert text[2].split() == ["osc", "1.0", "min"]
    assert text[3].split() == ["fault", "lpf_swap:", "margin", "0.5", "min"]
    assert text[-2].split()[-1] == "loop/ss/settle"
    assert text[-1].split()[-1] == "loop/tt/settle"


@pytest.mark.parametrize("line", ["loop/tt\tsettle\t12x\t13", "loop/tt\tsettle\t12", ""])
def test_a_garbled_ledger_fails(tmp_path, line):
    with pytest.raises(cost.LedgerError):
        cost.read_ledger(ledger(tmp_path, [f"{ROOT}/loop/tt\theld\t1.0\t2.0", line]))


def test_an_empty_or_missing_ledger_fails(tmp_path):
    with pytest.raises(cost.LedgerError):
        cost.read_ledger(ledger(tmp_path, []))
    assert cost.main([str(tmp_path / "none.tsv")]) == 1


def test_a_run_writes_its_line_to_the_ledger(tmp_path, monkeypatch):
    path = tmp_path / "ledger.tsv"
    monkeypatch.setenv("DEWFALL_COST", str(path))
    deck = spice.Deck("* ledger test\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n", tmp_path / "point", "ledger")
    spice.run(deck)
    folder, name, cpu, wall = path.read_text().strip().split("\t")
    assert (folder, name) == (str(tmp_path / "point"), "ledger")
    assert 0 <= float(cpu) <= float(wall) + 1


def test_a_folder_outside_the_benches_fails():
    with pytest.raises(cost.LedgerError):
        cost.bench_of("/tmp/scratch/point")
