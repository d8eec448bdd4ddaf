"""The set-up that the tests and the benches rely on: no test skips, the Makefile installs the
Python packages, CI installs ngspice and checks that it runs the kit's FinFETs."""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
INSTALL = ["mkdir -p build", "python3 -m pip install --quiet -r requirements.txt", "touch build/requirements.stamp"]


def test_no_test_skips():
    """A missing tool, kit or package is an error, never a skip."""
    skips = []
    for path in sorted((ROOT / "tests").glob("*.py")) + sorted((ROOT / "tb").glob("*.py")):
        for number, line in enumerate(path.read_text().splitlines(), 1):
            if re.search(r"\bpytest\.(skip|importorskip)\b|\bmark\.skip(if)?\b", line) and path.name != "test_setup.py":
                skips.append(f"{path.relative_to(ROOT)}:{number}: {line.strip()}")
    assert not skips, "\n".join(skips)


# ---------------------------------------------------------------- the Makefile's own install

def fresh_copy(folder):
    for name in ("Makefile", "requirements.txt"):
        shutil.copy(ROOT / name, folder / name)
    return folder


def dry_run(folder, target):
    run = subprocess.run(["make", "-n", "--no-print-directory", "PYTHON=python3", target], cwd=folder,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    return run.stdout.splitlines()


def targets():
    phony = re.search(r"^\.PHONY:(.*)$", (ROOT / "Makefile").read_text(), re.M)[1].split()
    return [name for name in phony if name not in ("all", "clean")]


def test_every_target_installs_the_packages_on_a_fresh_machine(tmp_path):
    folder = fresh_copy(tmp_path)
    assert "loop" in targets() and "test" in targets()
    for target in targets():
        lines = dry_run(folder, target)
        assert lines[:3] == INSTALL and len(lines) > 3, (target, lines)


def test_packages_installed_again_only_when_the_requirements_change(tmp_path):
    folder = fresh_copy(tmp_path)
    (folder / "build").mkdir()
    stamp = folder / "build" / "requirements.stamp"
    stamp.write_text("")
    now = (folder / "requirements.txt").stat().st_mtime
    os.utime(stamp, (now + 10, now + 10))
    assert not any("pip install" in line for line in dry_run(folder, "loop"))
    os.utime(folder / "requirements.txt", (now + 20, now + 20))
    assert dry_run(folder, "loop")[:3] == INSTALL


# ---------------------------------------------------------------- CI's ngspice

def without_ngspice():
    return [folder for folder in os.environ["PATH"].split(os.pathsep)
            if folder and not os.access(Path(folder) / "ngspice", os.X_OK)]


def test_ci_installs_ngspice_where_it_is_missing(tmp_path):
    """With no ngspice on the path CI asks Debian's packages for it (a stand-in apt-get records the
    request and refuses the install, so the run stops there)."""
    stub = tmp_path / "bin"
    stub.mkdir()
    calls = tmp_path / "apt-get.log"
    (stub / "apt-get").write_text(f'#!/bin/sh\necho "$@" >> {calls}\n[ "$1" = update ]\n')
    (stub / "apt-get").chmod(0o755)
    home = tmp_path / "home"
    home.mkdir()
    environment = dict(os.environ, PATH=os.pathsep.join([str(stub), *without_ngspice()]), HOME=str(home))
    run = subprocess.run([str(ROOT / ".ci" / "run")], env=environment, capture_output=True, text=True, timeout=120)
    assert run.returncode != 0
    asked = calls.read_text() if calls.exists() else ""
    installs = [line.split() for line in asked.splitlines() if line.startswith("install")]
    assert len(installs) == 1 and "ngspice" in installs[0], (asked, run.stderr)


def osdi_check(environment):
    return subprocess.run([str(ROOT / ".ci" / "ngspice-osdi")], env=environment, capture_output=True, text=True,
                          timeout=120)


def test_ngspice_runs_the_kits_finfet(tmp_path):
    run = osdi_check(dict(os.environ, HOME=str(tmp_path)))
    assert run.returncode == 0, run.stderr
    current = float(re.search(r"one nmos_lvt device, (\S+) uA", run.stdout)[1])
    assert 50 < current < 500


def test_ngspice_that_cannot_load_the_model_fails(tmp_path):
    """An OSDI file that does not load (here an empty one) leaves the FinFET without a model."""
    kit = tmp_path / "pdk" / "asap7" / "models"
    (kit / "osdi").mkdir(parents=True)
    (kit / "ngspice").mkdir()
    (kit / "osdi" / "bsimcmg.osdi").write_text("")
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "asap7" / "models" / "ngspice" / "7nm_TT.pm", kit / "ngspice")
    run = osdi_check(dict(os.environ, HOME=str(tmp_path), PDK_ROOT=str(tmp_path / "pdk")))
    assert run.returncode == 1 and "does not run the kit's BSIM-CMG model" in run.stderr, run.stderr


def test_ngspice_check_without_pdk_root_fails(tmp_path):
    environment = dict(os.environ, HOME=str(tmp_path))
    environment.pop("PDK_ROOT", None)
    run = osdi_check(environment)
    assert run.returncode == 1 and "PDK_ROOT is not set" in run.stderr
