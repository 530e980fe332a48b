# ---------------------------------------------------------------------------
# test_agreement.py: make check-prediction and the swapped-tables fault
# ---------------------------------------------------------------------------
import copy
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from drylo import agreement
from drylo.errors import DryloError
from drylo.gmid.table import open_corner
from drylo.topologies import tia_ota

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases" / "agreement"
FAULT      = ROOT / "tests" / "faults" / "swapped_tables.patch"
RELABELLED = ROOT / "tests" / "faults" / "swapped_tables_relabelled.patch"
TABLES = ROOT / "tests" / "cases" / "gmid"

# the measured figures of tests/cases/agreement, from signoff sim at tt
MEASURED = {"gm_us": 1456.0, "gbw": 177.5, "noise": 11.33}


def lines_of(predicted, measured):
    return [agreement.line(name, "", predicted, measured, "test") for name, predicted, measured in
            zip(("first", "second"), predicted, measured)]


# ---------------------------------------------------------------------------
# Tolerance
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("predicted, agrees", [
    (125.0,  True),
    (125.01, False),
    (75.0,   True),
    (74.99,  False),
])
def test_ratio_at_each_side_of_the_band(predicted, agrees):
    assert agreement.line("gbw", "MHz", predicted, 100.0, "test").agrees is agrees


def test_a_line_outside_fails_the_report():
    lines = lines_of((100.0, 125.01), (100.0, 100.0))
    text, passed = agreement.report(lines)
    assert not passed
    assert "OUTSIDE" in text and text.splitlines()[-1].startswith("check-prediction: FAIL, 1 of 2")


def test_an_undrawn_box_is_open_and_not_compared():
    lines = lines_of((100.0,), (100.0,)) + [agreement.line("area, tia_ota box", "um2", 9590.0, None, "plan")]
    text, passed = agreement.report(lines)
    assert passed
    assert "not drawn" in text and "1 of 1 compared" in text


@pytest.mark.parametrize("value", [0.0, -3.0, float("nan"), float("inf"), "12"])
def test_a_value_that_is_not_a_positive_number_fails(value):
    with pytest.raises(DryloError, match="expected a positive number"):
        agreement.line("gbw", "MHz", 100.0, value, "test")


# ---------------------------------------------------------------------------
# Worst pick
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_is_the_furthest_line_in_either_order(order):
    lines = lines_of((110.0, 80.0), (100.0, 100.0))
    picked = agreement.worst([lines[index] for index in order])
    assert picked.name == "second"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_reads_each_side_of_one(order):
    lines = lines_of((121.0, 82.0), (100.0, 100.0))
    picked = agreement.worst([lines[index] for index in order])
    assert picked.name == "first"


def test_worst_of_nothing_compared_fails():
    with pytest.raises(DryloError, match="none compared"):
        agreement.worst([agreement.line("box", "um2", 1.0, None, "plan")])


# ---------------------------------------------------------------------------
# Values file and log
# ---------------------------------------------------------------------------
def test_values_file_is_read():
    assert agreement.read_rows(CASES / "values.csv", ("gbw", "noise")) == {"gbw": 177.5, "noise": 11.33}


@pytest.mark.parametrize("name, message", [
    ("missing.csv",    "missing; expected the values"),
    ("truncated.csv",  "noise at tt: no value"),
    ("garbled.csv",    "noise is '11.3x3'"),
    ("no_header.csv",  "expected the columns row, where, value"),
    ("short_line.csv", "wrong number of columns"),
])
def test_bad_values_file_fails_with_one_line(name, message):
    with pytest.raises(DryloError, match=message) as raised:
        agreement.read_rows(CASES / name, ("gbw", "noise"))
    assert "\n" not in str(raised.value)


def run_folder(tmp_path, text):
    log = tmp_path / "devices" / "tt" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)
    return tmp_path


def test_devices_log_gives_a_line_a_side(tmp_path):
    folder = run_folder(tmp_path, (CASES / "devices.txt").read_text())
    lines = agreement.pair_lines(1445.0, folder)
    assert [item.measured for item in lines] == [1456.0, 1456.0]
    assert all(item.agrees for item in lines)


@pytest.mark.parametrize("text", [
    "gm_1a_us = 1.456e+03\n",
    "gm_1a_us = 1.456e+03\ngm_1b_us = nonsense\n",
])
def test_devices_log_without_side_b_fails(tmp_path, text):
    with pytest.raises(DryloError, match="gm_1b_us: not printed") as raised:
        agreement.pair_lines(1445.0, run_folder(tmp_path, text))
    assert "\n" not in str(raised.value)


def test_missing_devices_log_fails(tmp_path):
    with pytest.raises(DryloError, match="missing; expected the devices run at tt"):
        agreement.pair_lines(1445.0, tmp_path)


# ---------------------------------------------------------------------------
# Predictions
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def record():
    return tia_ota.load(ROOT / "designs" / "tia_ota.json")


@pytest.fixture(scope="module")
def tables():
    return open_corner(TABLES, "tt", 27)


def test_the_sized_record_agrees_at_tt(record, tables):
    predicted = agreement.predictions(record, tables)
    for name, measured in MEASURED.items():
        assert agreement.line(name, "", predicted[name], measured, "test").agrees, (name, predicted[name])


def test_swapped_tables_under_the_right_labels_break_the_agreement(record, tables):
    # The predictor refuses a table under the wrong label, so the patch of the
    # fault is caught there. Relabelled copies show that the lines would catch it too.
    nmos, pmos = copy.copy(tables["pmos"]), copy.copy(tables["nmos"])
    nmos.device, pmos.device = tables["nmos"].device, tables["pmos"].device
    predicted = agreement.predictions(record, {"nmos": nmos, "pmos": pmos})
    for name, measured in MEASURED.items():
        assert not agreement.line(name, "", predicted[name], measured, "test").agrees, (name, predicted[name])


# ---------------------------------------------------------------------------
# Swapped-tables fault
# ---------------------------------------------------------------------------
def project_copy(tmp_path):
    listed = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard", "-z"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.split("\0")
    copy_root = tmp_path / "copy"
    for name in filter(None, listed):
        source = ROOT / name
        if source.is_file():
            (copy_root / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, copy_root / name)
    return copy_root


@pytest.mark.parametrize("fault", [FAULT, RELABELLED], ids=["swapped", "relabelled"])
def test_fault_patch_says_it_is_deliberate(fault):
    assert fault.read_text().startswith("Deliberate test bug:")


def patched_check(tmp_path, patch):
    """`make check-prediction` on a copy of the project with `patch` applied: its exit status and output."""
    copy_root = project_copy(tmp_path)
    applied = subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy_root, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["make", "-s", "check-prediction"], cwd=copy_root, env=environment,
                            capture_output=True, text=True, timeout=600)
    return result.returncode, result.stdout + result.stderr


def test_swapped_tables_fail_make_check_prediction(tmp_path, klayout_ready):
    status, printed = patched_check(tmp_path, FAULT)
    assert status != 0, printed[-3000:]
    assert "expected sg13_lv_nmos" in printed, printed[-3000:]


def test_relabelled_swapped_tables_fail_on_the_agreement_lines(tmp_path, klayout_ready):
    """The predictor takes the relabelled tables, and gm, GBW and noise fall outside 25 %."""
    status, printed = patched_check(tmp_path, RELABELLED)
    assert status != 0, printed[-3000:]
    assert "check-prediction: FAIL" in printed, printed[-3000:]
    for line in ("input pair gm, side A", "GBW", "input noise at 1 MHz"):
        assert any(row.startswith(line) and row.endswith("OUTSIDE") for row in printed.splitlines()), line
