"""Lets `pytest tests` find the project's package from the repository's root, and sets up
ngspice for the tests that run the kit's FinFETs."""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))


class KitError(RuntimeError):
    """The ASAP7 kit is not where PDK_ROOT says, or PDK_ROOT is unset."""


def kit_files():
    """(OSDI model, typical model cards) of the ASAP7 kit under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: the tests that simulate need the ASAP7 kit")
    kit = Path(root) / "asap7" / "models"
    osdi, models = kit / "osdi" / "bsimcmg.osdi", kit / "ngspice" / "7nm_TT.pm"
    if not (osdi.is_file() and models.is_file()):
        raise KitError(f"the ASAP7 kit is not under {root} (PDK_ROOT)")
    return osdi, models


@pytest.fixture
def kit_models(tmp_path, monkeypatch):
    """The kit's model file, with ngspice loading the FinFETs' OSDI model in this test."""
    osdi, models = kit_files()
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    return models
