"""The ngspice cost of a sign-off run, from the ledger that dewfall.spice writes (DEWFALL_COST).

python3 -m dewfall.cost LEDGER prints the CPU minutes by bench and the most costly runs.
"""

import collections
import sys
from pathlib import Path

MOST = 5


class LedgerError(ValueError):
    pass


def read_ledger(path):
    """[(folder, run, cpu s, wall s)] from the ledger; a line that does not parse raises."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split("\t")
        try:
            folder, name, cpu, wall = fields
            rows.append((folder, name, float(cpu), float(wall)))
        except ValueError:
            raise LedgerError(f"{path}:{number}: not a ledger line: {line!r}") from None
    if not rows:
        raise LedgerError(f"{path}: no run in the ledger")
    return rows


def bench_of(folder):
    """The bench and point of a run folder: the two names after the last `spec` of its path (the
    sign-off command's layout, build/signoff/NAME/spec/BENCH/POINT), behind the fault's name for a
    planted fault's run (.../faults/FAULT/run/spec/...)."""
    parts = Path(folder).parts
    if "spec" not in parts:
        raise LedgerError(f"{folder}: not a folder of the sign-off run's benches")
    at = len(parts) - 1 - parts[::-1].index("spec")
    bench, point = parts[at + 1:at + 2], parts[at + 1:at + 3]
    if not bench:
        raise LedgerError(f"{folder}: no bench after spec/")
    fault = f"fault {parts[parts.index('faults') + 1]}: " if "faults" in parts[:at] else ""
    return fault + bench[0], fault + "/".join(point)


def summary(rows, most=MOST):
    by_bench = collections.Counter()
    for folder, _, cpu, _ in rows:
        by_bench[bench_of(folder)[0]] += cpu
    lines = [f"ngspice CPU time: {sum(by_bench.values()) / 60:.1f} min in {len(rows)} runs"]
    lines += [f"  {bench:10s} {seconds / 60:7.1f} min" for bench, seconds in by_bench.most_common()]
    lines.append(f"the {most} most costly runs (CPU min, wall min):")
    for folder, name, cpu, wall in sorted(rows, key=lambda row: -row[2])[:most]:
        lines.append(f"  {cpu / 60:6.1f} {wall / 60:6.1f}  {bench_of(folder)[1]}/{name}")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m dewfall.cost LEDGER", file=sys.stderr)
        return 2
    try:
        print(summary(read_ledger(argv[0])))
    except (OSError, LedgerError) as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
