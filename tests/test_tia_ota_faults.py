# ---------------------------------------------------------------------------
# test_tia_ota_faults.py: planted tia_ota faults reach their rows
# ---------------------------------------------------------------------------
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from drylo.errors import DryloError
from drylo.topologies import tia_ota

ROOT   = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")

# nominal noise of the sized record at tt, from signoff sim
NOISE_TT_NV = 11.33


def fault_entries():
    return tomllib.loads((ROOT / "signoff" / "tia_ota.toml").read_text()).get("fault", [])


def planted(tmp_path, patch):
    """A copy of the package and records with the patch applied, and its netlist rendered."""
    copy = tmp_path / "copy"
    for folder in ("drylo", "designs"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["patch", "-p1", "-s", "-i", str(FAULTS / patch)], cwd=copy,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    rendered = subprocess.run([sys.executable, "-m", "drylo", "netlist", "--out", "out/tia_ota.spice",
                               "--devices", "out/devices.sp"], cwd=copy, capture_output=True, text=True,
                              env=dict(os.environ, PYTHONPATH=str(copy)))
    return copy, rendered


def figures_at_tt(bench, netlists, out):
    signoff = shutil.which("signoff")
    assert signoff, "signoff is not on PATH"
    command = [signoff, "sim", "signoff/tia_ota.toml", bench, "--schematic", "--corner", "tt",
               "-D", f"netlists={netlists}", "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode in (0, 1), result.stdout + result.stderr
    log = out / "spec" / bench / "tt" / "run.log"
    assert log.is_file(), f"{log}: missing; expected the {bench} run at tt"
    return {match.group(1): float(match.group(2))
            for match in map(FIGURE.match, log.read_text().splitlines()) if match}


def noise_at_tt(netlists, out):
    figures = figures_at_tt("noise", netlists, out)
    assert "vn_1mhz_nv" in figures, f"{out}: no vn_1mhz_nv printed"
    return figures["vn_1mhz_nv"]


# ---------------------------------------------------------------------------
# Entries and patches
# ---------------------------------------------------------------------------
def test_every_fault_patch_says_it_is_a_deliberate_test_bug():
    entries = fault_entries()
    assert {entry["name"] for entry in entries} >= {"quartered_input_pair", "no_miller_cap",
                                                     "no_miller_cap_unplaced"}
    for entry in entries:
        first = (ROOT / entry["patch"]).read_text().splitlines()[0]
        assert first.lower().startswith("deliberate test bug"), entry["patch"]


def test_fault_rows_are_the_specification_rows():
    fails = {entry["name"]: entry.get("fails") for entry in fault_entries()}
    assert fails["quartered_input_pair"] == "spec:noise"
    assert fails["no_miller_cap"] == "spec:pm"
    assert fails["weak_pull_down"] == "spec:powerup"


# ---------------------------------------------------------------------------
# Quartered input pair
# ---------------------------------------------------------------------------
def test_quartered_pair_passes_the_field_check_and_reaches_the_noise_bench(tmp_path):
    copy, rendered = planted(tmp_path, "quartered_input_pair.patch")
    assert rendered.returncode == 0, rendered.stderr

    record = tia_ota.load(copy / "designs" / "tia_ota.json")
    pair = record["devices"]["input_pair"]
    assert (pair["m"], pair["w_um"]) == (3, 4.54)
    netlist = (copy / "out" / "tia_ota.spice").read_text()
    assert re.search(r"^XM1A .* w=4\.54u l=0\.4u ng=1 m=3$", netlist, re.MULTILINE)

    assert noise_at_tt(copy / "out", tmp_path / "sim") > NOISE_TT_NV * 1.2


def test_quartered_finger_is_refused_before_any_bench(tmp_path):
    # Dividing the finger instead of the unit count gives 1.135 um, off the 10 nm step.
    record = json.loads((ROOT / "designs" / "tia_ota.json").read_text())
    record["devices"]["input_pair"]["w_um"] = 4.54 / 4
    path = tmp_path / "tia_ota.json"
    path.write_text(json.dumps(record))
    with pytest.raises(DryloError) as caught:
        tia_ota.load(path)
    assert "devices.input_pair.w_um" in str(caught.value)


# ---------------------------------------------------------------------------
# Miller capacitors
# ---------------------------------------------------------------------------
def test_commented_miller_cards_render_and_leave_no_capacitor(tmp_path):
    copy, rendered = planted(tmp_path, "no_miller_cap.patch")
    assert rendered.returncode == 0, rendered.stderr
    netlist = (copy / "out" / "tia_ota.spice").read_text()
    assert not re.search(r"^XCC[AB] ", netlist, re.MULTILINE)
    assert re.search(r"^\* XCCA ZA GPA cap_cmim ", netlist, re.MULTILINE)
    assert re.search(r"^XCSA OUTP CMS cap_cmim ", netlist, re.MULTILINE)


def test_dropped_miller_cards_are_refused_by_the_netlister(tmp_path):
    _, rendered = planted(tmp_path, "no_miller_cap_unplaced.patch")
    assert rendered.returncode != 0
    assert rendered.stderr.strip().splitlines() == [
        "drylo: designs/tia_ota.json: capacitors.miller: not placed by the template tia_ota.spice.j2"]


# ---------------------------------------------------------------------------
# Pull-down of the summing branch
# ---------------------------------------------------------------------------
def test_weak_pull_down_latches_from_vss_and_fails_the_powerup_row(tmp_path):
    copy, rendered = planted(tmp_path, "weak_pull_down.patch")
    assert rendered.returncode == 0, rendered.stderr
    netlist = (copy / "out" / "tia_ota.spice").read_text()
    assert re.search(r"^XMNA .* m=1$", netlist, re.MULTILINE)

    figures = figures_at_tt("powerup", copy / "out", tmp_path / "sim")
    # from VSS both fixtures stay at the rail; from VDD the block still starts
    assert figures["ug_low_cm_mv"] > 500 and figures["tia_low_cm_mv"] > 500
    assert figures["ug_high_cm_mv"] < 100
    assert figures["peak_mv"] > 100
