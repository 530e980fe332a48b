# ---------------------------------------------------------------------------
# test_demo.py: make demo's main job, written under build/demo only
# ---------------------------------------------------------------------------
import hashlib
import os
import subprocess
import sys
from pathlib import Path

import pytest

from drylo import demo

ROOT = Path(__file__).resolve().parents[1]

ROWS = [
    # name       figure              min     max    unit
    ("a0",      "loopgain.a0_db",   55,     None,  "dB"),
    ("gain",    "noise.gain_1mhz",  0.95,   1.05,  ""),
    ("idd",     "dc.idd_ma",        None,   1.5,   "mA"),
]


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("values, met", [
    ({"a0": 55.01, "gain": 0.951, "idd": 1.499}, 3),
    ({"a0": 54.99, "gain": 0.949, "idd": 1.501}, 0),
    ({"a0": 55.01, "gain": 1.051, "idd": 1.499}, 2),
])
def test_each_row_just_inside_or_past_its_limit(values, met):
    text, count = demo.table(ROWS, {"loopgain.a0_db": 60.0, "dc.idd_ma": 1.2}, values)
    assert count == met
    lines = text.splitlines()
    assert lines[-1] == f"demo: {met} of 3 binding rows met at tt on the schematic"
    assert "not modelled" in lines[2] and "60" in lines[1]


def test_binding_rows_have_benches_and_leave_the_stretch_rows_out():
    names = [row[0] for row in demo.binding_rows(ROOT / demo.LIMITS, ROOT / demo.CONFIG)]
    assert names[:5] == ["a0", "gbw", "pm", "noise", "idd"]
    assert "cmfb_pm" in names and "noise_gain" in names
    assert "thd" not in names and "area" not in names and "offset" not in names


# ---------------------------------------------------------------------------
# The run writes under build/demo only (design review W3)
# ---------------------------------------------------------------------------
def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def files_of(root):
    return {str(path.relative_to(root)) for path in root.rglob("*") if path.is_file()}


def test_demo_writes_only_under_its_folder(tmp_path, klayout_ready):
    listed = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard", "-z"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.split("\0")
    copy_root = tmp_path / "copy"
    for name in filter(None, listed):
        if (ROOT / name).is_file():
            (copy_root / name).parent.mkdir(parents=True, exist_ok=True)
            (copy_root / name).write_bytes((ROOT / name).read_bytes())
    protected = [copy_root / "designs" / "tia_ota.json", copy_root / "netlists" / "tia_ota.spice"]
    before = {path: digest(path) for path in protected}
    listing = files_of(copy_root)

    result = subprocess.run([sys.executable, "-m", "drylo", "demo", "--trials", "2"], cwd=copy_root,
                            env=dict(os.environ, PYTHONPATH=str(copy_root), PYTHONDONTWRITEBYTECODE="1"),
                            capture_output=True, text=True, timeout=600)
    printed = result.stdout + result.stderr
    assert result.returncode == 0, printed[-3000:]
    assert {path: digest(path) for path in protected} == before
    added = files_of(copy_root) - listing
    outside = sorted(name for name in added if not name.startswith("build/demo/"))
    assert added and not outside, outside[:5]
    for name in demo.WRITTEN:
        assert (copy_root / "build" / "demo" / name).is_file(), name
    assert "binding rows met at tt on the schematic" in printed


def test_demo_refuses_the_folder_of_the_committed_record():
    from drylo.errors import DryloError
    from drylo.topologies import tia_ota

    with pytest.raises(DryloError, match="--out: designs; expected a folder other than that of designs/tia_ota.json"):
        demo.run(tia_ota, Path("designs"))
