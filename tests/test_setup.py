"""The set-up that the tests and the benches rely on: no test skips, the Makefile installs."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_no_test_skips():
    """A missing tool, kit or package is an error, never a skip."""
    skips = []
    for path in sorted((ROOT / "tests").glob("*.py")) + sorted((ROOT / "tb").glob("*.py")):
        for number, line in enumerate(path.read_text().splitlines(), 1):
            if re.search(r"\bpytest\.(skip|importorskip)\b|\bmark\.skip(if)?\b", line) and path.name != "test_setup.py":
                skips.append(f"{path.relative_to(ROOT)}:{number}: {line.strip()}")
    assert not skips, "\n".join(skips)
