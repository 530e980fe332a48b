# ---------------------------------------------------------------------------
# test_pcells.py: bad device requests end in one line and no files
# ---------------------------------------------------------------------------
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from drylo.errors import DryloError
from drylo.layout import cells, pcells

ROOT         = Path(__file__).resolve().parents[1]
CASES        = Path("tests") / "cases" / "cells"
PDK_ROOT     = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KLAYOUT_PATH = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout"

def kit_environment(**changes):
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", KLAYOUT_PATH=str(KLAYOUT_PATH))
    for name, value in changes.items():
        if value is None:
            environment.pop(name, None)
        else:
            environment[name] = value
    return environment


def device(**changes):
    return dict({"name": "unit", "kind": "nmos", "w": 1000, "l": 250, "ng": 1}, **changes)


def files_under(*folders):
    return sorted(str(path) for folder in folders if folder.exists()
                  for path in folder.rglob("*") if path.is_file())


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------
def layout_cells(tmp_path, record, environment=None):
    build, netlists = tmp_path / "build", tmp_path / "netlists"
    run = subprocess.run(
        [sys.executable, "-m", "drylo", "layout-cells", "--record", str(record),
         "--build", str(build), "--netlists", str(netlists)],
        cwd=ROOT, env=environment or kit_environment(), capture_output=True, text=True, timeout=300)
    return run, build, netlists


def assert_one_line_error(run, field, expected):
    lines = run.stderr.splitlines()
    assert run.returncode == 1, run.stdout + run.stderr
    assert len(lines) == 1, run.stderr
    assert lines[0].startswith("drylo: ")
    assert f": {field}: " in lines[0]
    assert expected in lines[0]


# ---------------------------------------------------------------------------
# Bad records
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("case, field, expected", [
    ("width_below_minimum",  "cells.pair_narrow.w",    "minimum width of 150 nm"),
    ("width_at_minimum",     "cells.pair_narrow.w",    "expected at least 300 nm"),
    ("width_below_row_minimum", "cells.pair_narrow.w", "expected at least 300 nm"),
    ("length_below_minimum", "cells.pair_short.l",     "minimum length of 130 nm"),
    ("width_off_step",       "cells.pair_stepped.w",   "multiple of 10 nm"),
    ("length_off_step",      "cells.pair_stepped.l",   "multiple of 10 nm"),
    ("kind_unknown",         "cells.cascode.kind",     "expected one of pair, mirror"),
    ("kit_unknown",          "kit",                    "expected one of ihp-sg13g2"),
    ("garbled",              "json",                   "not readable"),
    ("width_as_string",      "cells.pair_text.w",      "expected a whole number"),
    ("pair_units_odd",       "cells.pair_odd.units",   "even number of units a side, 2 or more"),
    ("missing",              "file",                   "expected the cell record"),
])
def test_bad_record_fails_in_one_line(tmp_path, case, field, expected):
    record = CASES / f"{case}.json"
    assert (ROOT / record).is_file() == (case != "missing")

    run, build, netlists = layout_cells(tmp_path, record)
    assert_one_line_error(run, field, expected)
    assert str(record) in run.stderr
    assert files_under(build, netlists) == []


@pytest.mark.parametrize("case", [
    "width_at_row_minimum", "length_at_minimum", "width_on_step", "length_on_step", "pair_units_even"])
def test_neighbour_record_loads(case):
    kit, specs = cells.load(ROOT / CASES / f"{case}.json")
    assert kit.NAME == "ihp-sg13g2"
    assert len(specs) == 1


# ---------------------------------------------------------------------------
# Bad requests
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("changes, kit_name, field, expected", [
    ({"ng": 0},          "ihp-sg13g2", "devices[0].ng",   "a whole number of 1 or more"),
    ({"kind": "nokind"}, "ihp-sg13g2", "devices[0].kind", "expected one of nmos, pmos, ptap1, ntap1"),
    ({},                 "nokit",      "kit",             "expected one of ihp-sg13g2"),
])
def test_bad_request_fails_before_klayout(tmp_path, monkeypatch, changes, kit_name, field, expected):
    with pytest.raises(DryloError) as error:
        pcells.check_request([device(**changes)], kit_name, "request")
    assert "\n" not in str(error.value)
    assert error.value.field == field
    assert expected in error.value.expected

    monkeypatch.setenv("KLAYOUT_PATH", str(KLAYOUT_PATH))
    outdir = tmp_path / "devices"
    with pytest.raises(DryloError) as error:
        pcells.build([device(**changes)], outdir, kit_name, "request")
    assert error.value.field == field
    assert files_under(outdir) == []


def test_one_finger_request_passes():
    kit = pcells.check_request([device(ng=1)], "ihp-sg13g2", "request")
    assert kit.NAME == "ihp-sg13g2"


# ---------------------------------------------------------------------------
# Environment
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("klayout_path, expected", [
    (None,    "not set"),
    ("empty", "holds no python/sg13g2_pycell_lib"),
])
def test_klayout_path_missing_fails_in_one_line(tmp_path, klayout_path, expected):
    if klayout_path == "empty":
        klayout_path = str(tmp_path / "empty")
        Path(klayout_path).mkdir()
    environment = kit_environment(KLAYOUT_PATH=klayout_path)

    run, build, netlists = layout_cells(tmp_path, CASES / "width_at_row_minimum.json", environment)
    assert_one_line_error(run, "KLAYOUT_PATH", expected)
    assert files_under(build, netlists) == []


# ---------------------------------------------------------------------------
# PCell that writes no cell
# ---------------------------------------------------------------------------
@pytest.mark.usefixtures("klayout_ready")
def test_klayout_side_reports_missing_pcell(tmp_path):
    request = tmp_path / "request.json"
    request.write_text(json.dumps({"kit": "ihp-sg13g2", "devices": [device(kind="nokind")]}))
    gds, report = tmp_path / "devices.gds", tmp_path / "devices.json"

    run = subprocess.run(
        ["klayout", "-zz", "-r", "drylo/layout/pcells.py", "-rd", f"root={ROOT}", "-rd", f"request={request}",
         "-rd", f"gds_out={gds}", "-rd", f"json_out={report}"],
        cwd=ROOT, env=kit_environment(), capture_output=True, text=True, timeout=300)
    lines = (run.stdout + run.stderr).splitlines()
    errors = [line for line in lines if line.startswith("PCELL ERROR")]
    assert run.returncode == 1
    assert errors == ["PCELL ERROR devices[0]: the PCell nokind wrote no cell"]
    assert not gds.exists() and not report.exists()


@pytest.mark.usefixtures("klayout_ready")
def test_build_of_missing_pcell_writes_nothing(tmp_path, monkeypatch):
    monkeypatch.setenv("KLAYOUT_PATH", str(KLAYOUT_PATH))
    monkeypatch.setattr(pcells, "check_device", lambda *arguments: None)
    outdir = tmp_path / "devices"

    with pytest.raises(DryloError) as error:
        pcells.build([device(kind="nokind")], outdir, "ihp-sg13g2", "request")
    assert "\n" not in str(error.value)
    assert error.value.field == "devices[0]"
    assert not (outdir / "devices.gds").exists()
    assert files_under(outdir) == []


# ---------------------------------------------------------------------------
# Temporary folder
# ---------------------------------------------------------------------------
def test_each_klayout_run_has_its_own_temporary_folder(tmp_path, monkeypatch):
    seen = []

    def fake_run(command, env, **kwargs):
        seen.append(env["TMPDIR"])
        return subprocess.CompletedProcess(command, 1, "", "stopped here")

    monkeypatch.setenv("KLAYOUT_PATH", str(KLAYOUT_PATH))
    monkeypatch.setattr(pcells.subprocess, "run", fake_run)
    for folder in ("first", "second"):
        with pytest.raises(DryloError):
            pcells.build([device()], tmp_path / folder, "ihp-sg13g2", "request")
    assert len(seen) == 2
    assert seen[0] != seen[1]
    assert all(str(tmp_path) in folder for folder in seen)
