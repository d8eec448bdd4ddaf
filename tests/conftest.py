"""Lets `pytest tests` find the project's package from the repository's root, and sets up
ngspice for the tests that run the kit's FinFETs."""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"


@pytest.fixture
def kit_models(tmp_path, monkeypatch):
    """The kit's model file, with ngspice loading the FinFETs' OSDI model in this test."""
    osdi = PDK / "models" / "osdi" / "bsimcmg.osdi"
    models = PDK / "models" / "ngspice" / "7nm_TT.pm"
    assert osdi.is_file() and models.is_file(), f"the kit is not under {PDK}"
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    return models
