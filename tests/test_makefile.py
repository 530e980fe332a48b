# ---------------------------------------------------------------------------
# test_makefile.py: what the Makefile hands every recipe
# ---------------------------------------------------------------------------
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def database(venv):
    printed = subprocess.run(["make", "-p", "-n", "venv", f"VENV={venv}"], cwd=ROOT, capture_output=True,
                             text=True, check=True).stdout
    return dict(line.split(" := ", 1) for line in printed.splitlines()
                if line.startswith(("PATH := ", "SYSTEM_PYTHON := ")))


def test_every_recipe_finds_the_venv_first(tmp_path):
    """So that the post scripts of the benches that signoff runs take the venv's python3."""
    found = database(tmp_path / "venv")
    assert found["PATH"].split(":")[0] == str(tmp_path / "venv" / "bin")


def test_venv_is_made_by_the_machine_python(tmp_path):
    found = database(tmp_path / "venv")
    assert found["SYSTEM_PYTHON"] and not found["SYSTEM_PYTHON"].startswith(str(tmp_path))
