# ---------------------------------------------------------------------------
# test_units.py: tiers of multi-finger devices in shared rings
# ---------------------------------------------------------------------------
import json
import subprocess
from pathlib import Path

import gdstk
import pytest

from drylo.cellbenches import units as bench
from drylo.kits import get_kit
from drylo.layout import cells, check, guard, units

KIT          = get_kit("ihp-sg13g2")
ROOT         = Path(__file__).resolve().parents[1]
CASES        = ROOT / "tests" / "cases" / "units"
TIERS        = CASES / "tiers.json"
SPECS        = json.loads(TIERS.read_text())["cells"]


# ---------------------------------------------------------------------------
# Built tiers
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def built(build_cells):
    """tier_n and a PMOS tier with one foreign-bulk device, built once."""
    return build_cells(TIERS, "units")


def top_cell(built, name):
    (top,) = gdstk.read_gds(str(built / "build" / name / f"{name}.gds"), unit=1e-9).top_level()
    return top


def boxes(cell, layer):
    number, datatype = KIT.LAYERS[layer]
    found = []
    for polygon in cell.get_polygons(layer=number, datatype=datatype):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append((round(x0), round(y0), round(x1), round(y1)))
    return found


# ---------------------------------------------------------------------------
# Field check
# ---------------------------------------------------------------------------
def test_finger_at_minimum_passes():
    _, specs = cells.load(CASES / "finger_at_minimum.json")
    assert specs["tier_a"]["devices"][0]["w"] == units.NARROWEST_FINGER


@pytest.mark.parametrize("case, field, words", [
    ("finger_below_minimum", "devices[0].w", "990; expected a finger width in nm of at least 1000"),
    ("length_off_step",      "devices[0].l", "505 nm; expected a multiple of 10 nm"),
    ("ring_unknown",         "ring",         "'pwell'; expected ptap or ntap"),
    ("fingers_none",         "devices[0].fingers", "0; expected a finger count of at least 1"),
    ("drain_missing",        "devices[0].d", "missing"),
    ("width_as_string",      "devices[0].w", "'1um'; expected a whole number"),
    ("nmos_bulk_foreign",    "devices[0].b", "expected the ring net 'VSS'"),
])
def test_bad_field_fails_with_one_line(load_error, case, field, words):
    error = load_error(CASES / f"{case}.json")
    assert error.field == f"cells.tier_a.{field}"
    assert words in error.expected


def test_garbled_record_fails_with_one_line(load_error):
    assert load_error(CASES / "garbled.json").field == "json"


def test_tiers_pass_the_check():
    _, specs = cells.load(TIERS)
    assert set(specs) == {"tier_n", "tier_p"}


# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name", list(SPECS))
def test_shares_sum_to_the_box(name):
    x0, y0, x1, y1 = units.box(KIT, name, SPECS[name])
    shares = units.shares(KIT, name, SPECS[name])
    assert sum(shares.values()) == (x1 - x0) * (y1 - y0)
    assert all(value > 0 for value in shares.values()), shares


def test_gate_share_is_the_drawn_gate_area():
    shares = units.shares(KIT, "tier_n", SPECS["tier_n"])
    assert shares["gates"] == sum(device["w"] * device["fingers"] * device["l"]
                                  for device in SPECS["tier_n"]["devices"])


def test_schematic_gives_total_width_and_fingers():
    ports, cards = units.schematic(KIT, "tier_n", SPECS["tier_n"])
    assert ports == ("VBN", "VCP", "TAIL", "ETAIL", "VCN", "VSS")
    assert "XMT TAIL VBN VSS VSS sg13_lv_nmos w=85.86u l=0.55u ng=27 m=1" in cards


def test_ratio_deck_holds_the_output_at_the_diode():
    text, values = bench.deck(KIT, "tier_n", SPECS["tier_n"], "tiers.json")
    assert (values["reference"], values["output"], values["ratio"]) == ("MNREF", "MT", "13.5")
    assert "Vsense      force tail" in text
    assert "Evcp        vcp 0 vbn 0" in text and "Eetail      etail 0 vbn 0" in text
    assert "Ivcn        vdd vcn" in text


# ---------------------------------------------------------------------------
# Drawn tiers
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name", list(SPECS))
def test_box_is_the_drawn_bounding_box(built, name):
    (x0, y0), (x1, y1) = top_cell(built, name).bounding_box()
    assert (round(x0), round(y0), round(x1), round(y1)) == units.box(KIT, name, SPECS[name])


@pytest.mark.parametrize("name", list(SPECS))
def test_every_transistor_in_a_closed_ring(built, name):
    groups = check.check_file(built / "build" / name / f"{name}.gds")
    assert [group.reason for group in groups if group.reason] == []


@pytest.mark.parametrize("name", list(SPECS))
def test_every_port_labelled_in_the_top_cell(built, name):
    labels = {label.text for label in top_cell(built, name).labels}
    assert labels == set(units.ports(SPECS[name]))


def test_foreign_bulk_well_at_the_end_and_apart(built):
    top = top_cell(built, "tier_p")
    drawn = boxes(top, "NWell")
    wells = sorted(box for box in drawn
                   if not any(other != box and other[0] <= box[0] and other[1] <= box[1]
                              and box[2] <= other[2] and box[3] <= other[3] for other in drawn))
    assert len(wells) == 2, wells
    shared, foreign = wells
    assert foreign[0] - shared[2] == KIT.NWELL_SPACE_OTHER_NET
    assert foreign[2] == units.box(KIT, "tier_p", SPECS["tier_p"])[2]

    # the foreign-bulk device is placed inside the last well, after every other device
    plan = units.plan(KIT, SPECS["tier_p"])
    last = plan["devices"][-1]
    assert last["name"] == "MFP" and last["b"] != SPECS["tier_p"]["ring_net"]
    assert foreign[0] < last["x"] and last["x"] + last["width"] < foreign[2]
    assert all(device["x"] + device["width"] < shared[2] for device in plan["devices"][:-1])


def test_well_pitch_is_nw_b1_between_wells():
    inner = guard.rings_in_line(KIT, [1000, 1000], 0, 0, 1000)
    left, right = (guard.ring_box(KIT, box, "ntap") for box in inner)
    assert right[0] - left[2] == KIT.NWELL_SPACE_OTHER_NET


def test_guard_ring_fault_patch_still_applies():
    patch = ROOT / "tests" / "faults" / "deleted_guard_ring.patch"
    run = subprocess.run(["patch", "-p1", "--dry-run", "-s", "-i", str(patch)], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
