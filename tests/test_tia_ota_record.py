# ---------------------------------------------------------------------------
# test_tia_ota_record.py: the tia_ota record and its bad inputs
# ---------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

from drylo import cli
from drylo.errors import DryloError
from drylo.topologies import tia_ota

ROOT     = Path(__file__).resolve().parents[1]
RECORD   = Path("designs") / "tia_ota.json"
CASES    = Path("tests") / "cases" / "tia_ota"
NETLIST  = ROOT / "netlists" / "tia_ota.spice"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------
# Each bad case names the field that the message must name and a part of
# what the message must say was expected.
BAD = [
    # case                               field                           expected
    ("missing",                          "file",                         "expected the tia_ota record"),
    ("garbled",                          "json",                         "not readable"),
    ("not_a_table",                      "record",                       "expected a table with topology, kit"),
    ("field_unknown",                    "owner",                        "unknown field; expected topology, kit"),
    ("field_missing",                    "resistors",                    "missing"),
    ("device_field_unknown",             "devices.tail.finger_um",       "unknown field; expected kind, w_um, l_um, ng, m"),
    ("device_field_missing",             "devices.tail.m",               "missing"),
    ("device_not_a_table",               "devices.tail",                 "expected a table with kind, w_um"),
    ("role_unknown",                     "devices.start_up",             "unknown field; expected bias_source"),
    ("role_missing",                     "devices.error_load",           "missing"),
    ("current_zero",                     "currents_ua.tail",             "expected a number above 0"),
    ("current_negative",                 "currents_ua.output",           "expected a number above 0"),
    ("width_as_string",                  "devices.input_pair.w_um",      "'4'; expected a number"),
    ("fingers_as_bool",                  "devices.tail.ng",              "True; expected a whole number of 1 or more"),
    ("fingers_fraction",                 "devices.tail.ng",              "1.5; expected a whole number of 1 or more"),
    ("fingers_zero",                     "devices.tail.ng",              "0; expected a whole number of 1 or more"),
    ("multiplier_zero",                  "devices.tail.m",               "0; expected a whole number of 1 or more"),
    ("kind_wrong",                       "devices.input_pair.kind",      "'pmos'; expected 'nmos' for this role"),
    ("kit_unknown",                      "kit",                          "'nokit' is not a known kit; expected one of ihp-sg13g2"),
    ("kit_as_list",                      "kit",                          "expected one of ihp-sg13g2"),
    ("topology_wrong",                   "topology",                     "'miller_ota'; expected 'tia_ota'"),
    ("about_empty",                      "about",                        "expected a line"),
    ("length_below_minimum",             "devices.tail.l_um",            "0.125 um; expected at least 0.13 um"),
    ("length_off_grid",                  "devices.tail.l_um",            "0.5025 um; expected a multiple of 5 nm"),
    ("width_off_grid",                   "devices.tail.w_um",            "10.0025 um; expected a multiple of 5 nm"),
    ("width_below_minimum",              "devices.cascode_bias_n.w_um",  "expected at least 0.15 um a finger"),
    ("width_off_step",                   "devices.cascode_bias_n.w_um",  "multiple of 10 nm"),
    ("finger_below_minimum",             "devices.cascode_bias_n.w_um",  "expected at least 0.15 um a finger"),
    ("finger_off_step",                  "devices.cascode_bias_n.w_um",  "multiple of 10 nm"),
    ("unit_below_group_minimum",         "devices.input_pair.w_um",      "multiple of 10 nm"),
    ("unit_below_group_minimum_on_step", "devices.input_pair.w_um",      "expected units of at least 0.3 um"),
    ("units_below_group_minimum",        "devices.input_pair.w_um",      "expected units of at least 0.3 um"),
    ("capacitor_side_below_minimum",     "capacitors.sense_lead.w_um",   "1.135 um; expected 1.14 um to 1000 um"),
    ("capacitor_side_above_maximum",     "capacitors.sense_lead.l_um",   "1000.005 um; expected 1.14 um to 1000 um"),
    ("capacitor_side_off_grid",          "capacitors.miller.w_um",       "29.5025 um; expected a multiple of 5 nm"),
    ("capacitor_above_maximum",          "capacitors.miller",            "expected at most 8000 fF in one cap_cmim"),
    ("capacitor_kind_wrong",             "capacitors.miller.kind",       "'mim'; expected 'cap_cmim'"),
    ("resistor_width_below_minimum",     "resistors.sense.w_um",         "0.495 um; expected 0.5 um to 1000 um"),
    ("resistor_length_below_minimum",    "resistors.nulling.l_um",       "0.495 um; expected 0.5 um to 1000 um"),
    ("resistor_length_above_maximum",    "resistors.nulling.l_um",       "1000.005 um; expected 0.5 um to 1000 um"),
    ("resistor_length_off_grid",         "resistors.sense.l_um",         "14.0025 um; expected a multiple of 5 nm"),
    ("resistor_kind_wrong",              "resistors.nulling.kind",       "'rhigh'; expected 'rppd'"),
    ("segments_fraction",                "resistors.sense.segments",     "2.5; expected a whole number of 1 or more"),
    # inside the kit's limits, narrower or wider than the finger-width correction
    ("finger_below_correction_minimum",  "devices.cascode_bias_n.w_um",  "0.99 um over 1 fingers; expected a finger"),
    ("finger_above_correction_maximum",  "devices.tail.w_um",            "10.01 um over 1 fingers; expected a finger"),
    ("width_at_minimum",                 "devices.cascode_bias_n.w_um",  "expected a finger of 1 um to 10 um"),
    ("width_on_step",                    "devices.cascode_bias_n.w_um",  "expected a finger of 1 um to 10 um"),
    ("finger_at_minimum",                "devices.cascode_bias_n.w_um",  "expected a finger of 1 um to 10 um"),
    ("finger_on_step",                   "devices.cascode_bias_n.w_um",  "expected a finger of 1 um to 10 um"),
    ("unit_at_group_minimum",            "devices.input_pair.w_um",      "expected a finger of 1 um to 10 um"),
    ("units_at_group_minimum",           "devices.input_pair.w_um",      "expected a finger of 1 um to 10 um"),
]

# Each good case lies just inside a limit that a bad case lies just past,
# except the last, which the netlist tests render. The kit's own least width
# and finger step lie below the correction's 1 um, so the cases just inside
# them are refused by the correction's range, as listed above.
GOOD = [
    "length_at_minimum",            # 0.13 um
    "length_on_grid",               # 0.505 um
    "finger_at_correction_minimum", # 2 um over 2 fingers
    "finger_at_correction_maximum", # 20 um over 2 fingers
    "capacitor_side_at_minimum",    # 1.14 um
    "capacitor_side_at_maximum",    # 1000 um by 1.14 um
    "capacitor_below_maximum",      # 29.5 um by 180.79 um, 7999.96 fF
    "resistor_width_at_minimum",    # 0.5 um
    "resistor_length_at_minimum",   # 0.5 um
    "resistor_length_at_maximum",   # 1000 um
    "length_seven_digits",          # 1000.005 um
]


# Known faults, strict so that a fix is noticed
FAULTS = {}


def marked(cases):
    return [pytest.param(*case, marks=FAULTS.get(case[0], ()), id=case[0]) for case in cases]


def case_path(case):
    return CASES / f"{case}.json"


def files_under(folder):
    return sorted(str(path) for path in folder.rglob("*") if path.is_file()) if folder.exists() else []


def assert_names(error, path, field, expected):
    message = str(error)
    assert "\n" not in message
    assert error.source == str(path)
    assert error.field == field
    assert expected in error.expected
    assert message == f"{path}: {field}: {error.expected}"


# ---------------------------------------------------------------------------
# Loader
# ---------------------------------------------------------------------------
def test_committed_record_loads():
    record = tia_ota.load(ROOT / RECORD)
    assert record["topology"] == "tia_ota"
    assert record["kit"] == "ihp-sg13g2"
    assert set(record["devices"]) == set(tia_ota.ROLES)
    assert set(record["capacitors"]) == set(tia_ota.CAPACITORS)
    assert set(record["resistors"]) == set(tia_ota.RESISTORS)
    assert set(record["currents_ua"]) == set(tia_ota.CURRENTS)


def test_case_folder_matches_the_tables():
    written = sorted(path.stem for path in (ROOT / CASES).glob("*.json"))
    named = sorted([case for case, _, _ in BAD] + GOOD)
    named.remove("missing")
    assert written == named


@pytest.mark.parametrize("case, field, expected", marked(BAD))
def test_bad_record_raises_one_line(case, field, expected):
    path = ROOT / case_path(case)
    assert path.is_file() == (case != "missing")

    with pytest.raises(DryloError) as error:
        tia_ota.load(path)
    assert_names(error.value, path, field, expected)


@pytest.mark.parametrize("case", GOOD)
def test_neighbour_record_loads(case):
    record = tia_ota.load(ROOT / case_path(case))
    assert record["topology"] == "tia_ota"


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------
def netlist_command(tmp_path, record):
    out, devices = tmp_path / "out" / "x.spice", tmp_path / "out" / "y.sp"
    argv = ["netlist", "--record", str(record), "--out", str(out), "--devices", str(devices)]
    return argv, out, devices


@pytest.mark.parametrize("case, field, expected", marked(BAD))
def test_command_fails_in_one_line_and_writes_nothing(tmp_path, monkeypatch, capsys, case, field, expected):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("PDK_ROOT", str(PDK_ROOT))
    record = case_path(case)
    argv, out, devices = netlist_command(tmp_path, record)

    assert cli.main(argv) == 1
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith(f"drylo: {record}: {field}: ")
    assert expected in lines[0]
    assert files_under(tmp_path) == []


def test_command_leaves_earlier_outputs_alone(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    argv, out, devices = netlist_command(tmp_path, case_path("length_below_minimum"))
    out.parent.mkdir()
    out.write_text("earlier netlist\n")
    devices.write_text("earlier deck\n")

    assert cli.main(argv) == 1
    assert len(capsys.readouterr().err.splitlines()) == 1
    assert out.read_text() == "earlier netlist\n"
    assert devices.read_text() == "earlier deck\n"
    assert files_under(tmp_path) == sorted([str(out), str(devices)])


# The process runs are few because each costs an interpreter start.
@pytest.mark.parametrize("case, field", [
    ("missing",              "file"),
    ("garbled",              "json"),
    ("kit_unknown",          "kit"),
    ("length_below_minimum", "devices.tail.l_um"),
])
def test_process_exits_1_with_one_line(tmp_path, case, field):
    record = case_path(case)
    argv, out, devices = netlist_command(tmp_path, record)
    run = subprocess.run([sys.executable, "-m", "drylo", *argv], cwd=ROOT, capture_output=True, text=True,
                         env=dict(os.environ, PDK_ROOT=str(PDK_ROOT)), timeout=60)

    assert run.returncode == 1, run.stdout + run.stderr
    assert run.stdout == ""
    lines = run.stderr.splitlines()
    assert len(lines) == 1, run.stderr
    assert lines[0].startswith(f"drylo: {record}: {field}: ")
    assert files_under(tmp_path) == []


def test_process_writes_both_outputs(tmp_path):
    argv, out, devices = netlist_command(tmp_path, RECORD)
    run = subprocess.run([sys.executable, "-m", "drylo", *argv], cwd=ROOT, capture_output=True, text=True,
                         env=dict(os.environ, PDK_ROOT=str(PDK_ROOT)), timeout=60)

    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stderr == ""
    assert files_under(tmp_path) == sorted([str(out), str(devices)])
    assert out.read_bytes() == NETLIST.read_bytes()
    assert f"generated by drylo.netlist from {out.as_posix()}" in devices.read_text().splitlines()[0]
