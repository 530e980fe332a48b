# ---------------------------------------------------------------------------
# test_finger_rows.py: matched rows of multi-finger units on one diffusion
# ---------------------------------------------------------------------------
import json
from pathlib import Path

import gdstk
import pytest

from drylo.cellbenches import fingers as bench
from drylo.errors import DryloError
from drylo.kits import get_kit
from drylo.layout import cells, check, fingers, guard, mirror, pair, row, units

KIT          = get_kit("ihp-sg13g2")
ROOT         = Path(__file__).resolve().parents[1]
CASES        = ROOT / "tests" / "cases" / "fingers"
ROWS         = CASES / "rows.json"
SPECS        = json.loads(ROWS.read_text())["cells"]


# ---------------------------------------------------------------------------
# Built rows
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def built(build_cells):
    """input_pair_rows and load_steered_rows, built once."""
    return build_cells(ROWS, "fingers")


def top_cell(path):
    (top,) = gdstk.read_gds(str(path), unit=1e-9).top_level()
    return top


def via_heights(cell):
    number, datatype = KIT.LAYERS["Via1"]
    heights = []
    for polygon in cell.get_polygons(layer=number, datatype=datatype):
        (_, y0), (_, y1) = polygon.bounding_box()
        heights.append(round((y0 + y1) / 2))
    return heights


def centroids(letters):
    places = {}
    for index, letter in enumerate(letters):
        places.setdefault(letter, []).append(index)
    return {letter: sum(indices) / len(indices) for letter, indices in places.items()}


# ---------------------------------------------------------------------------
# Field check
# ---------------------------------------------------------------------------
def test_finger_at_minimum_passes():
    _, specs = cells.load(CASES / "finger_at_minimum.json")
    assert specs["row_a"]["w"] == units.NARROWEST_FINGER


@pytest.mark.parametrize("case, field, words", [
    ("finger_below_minimum", "w",       "990; expected a finger width in nm of at least 1000"),
    ("style_unknown",        "style",   "'cascode'; expected pair or mirror"),
    ("fingers_none",         "fingers", "0; expected a finger count of at least 1"),
    ("units_missing",        "units",   "missing"),
    ("width_as_string",      "w",       "'2um'; expected a whole number"),
    ("field_unknown",        "inputs",  "unknown field"),
    ("units_odd",            "inputs",  "3; expected an even number of units"),
])
def test_bad_field_fails_with_one_line(load_error, case, field, words):
    error = load_error(CASES / f"{case}.json")
    assert error.field == f"cells.row_a.{field}"
    assert words in error.expected


def test_garbled_record_fails_with_one_line(load_error):
    assert load_error(CASES / "garbled.json").field == "json"


def test_rows_pass_the_check():
    _, specs = cells.load(ROWS)
    assert set(specs) == {"input_pair_rows", "load_steered_rows"}


def test_unlike_drains_that_no_order_parts_fail():
    the_row = row.Row(name="odd", sequence="DABAD", roles=pair.ROLES, source="S", top=("DA", "GB"),
                      bottom=("DB", "GA"), ring="ptap", ring_net="VSS", ports=pair.PORTS)
    with pytest.raises(DryloError) as caught:
        fingers.shared_row_plan(KIT, the_row, "nmos", 2000, 400, 1)
    assert caught.value.field == "fingers"


# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name", list(SPECS))
def test_shares_sum_to_the_box(name):
    x0, y0, x1, y1 = fingers.box(KIT, name, SPECS[name])
    shares = fingers.shares(KIT, name, SPECS[name])
    assert sum(shares.values()) == (x1 - x0) * (y1 - y0)
    assert all(value > 0 for value in shares.values()), shares


def test_plan_has_the_keys_of_a_row_frame():
    the_row = pair.row("pair", 4)
    plan = fingers.shared_row_plan(KIT, the_row, "nmos", 2000, 500, 2)
    frame = row.frame(KIT, the_row, 10, 1000, 2000, 800)
    assert set(frame) <= set(plan)
    assert plan["tracks"].keys() == frame["tracks"].keys()
    x0, y0, x1, y1 = plan["inner"]
    assert sum(plan["shares"].values()) == (x1 - x0) * (y1 - y0)


@pytest.mark.parametrize("style, counts, finger_count", [
    ("pair", (12,), 1), ("pair", (6,), 2), ("pair", (4,), 3),
    ("mirror", (10, 10), 1), ("mirror", (2, 4), 1), ("mirror", (4, 8), 2), ("mirror", (2, 6), 3),
])
def test_fingers_are_common_centroid_and_drains_apart(style, counts, finger_count):
    the_row = pair.row("row", *counts) if style == "pair" else mirror.row("row", *counts)
    plan = fingers.shared_row_plan(KIT, the_row, "nmos", 2000, 400, finger_count)
    letters = plan["fingers"]
    middle = centroids(letters)
    assert middle["A"] == middle["B"] == middle["D"]
    for index, net in enumerate(plan["columns"][1:-1], 1):
        beside = {letter for letter in letters[index - 1:index + 1] if letter != "D"}
        assert net == the_row.source or len(beside) == 1, (index, net, letters)


def test_row_saves_area_over_one_finger_units():
    spec = SPECS["input_pair_rows"]
    shared = fingers.box(KIT, "input_pair_rows", spec)
    single = row.floorplan(KIT, pair.row("pair", spec["units"]), "nmos", spec["w"], spec["l"])
    assert shared[2] - shared[0] < single[2] - single[0]
    assert (shared[1], shared[3]) == (single[1], single[3])


def test_schematic_gives_each_unit_and_the_shorted_dummies():
    ports, cards = fingers.schematic(KIT, "input_pair_rows", SPECS["input_pair_rows"])
    assert ports == pair.PORTS
    assert sum(card.startswith("XA") for card in cards) == sum(card.startswith("XB") for card in cards) == 12
    assert "XA1 DA GA S VSS sg13_lv_nmos w=4.54u l=0.4u ng=1 m=1" in cards
    assert "XD1 DA DA DA VSS sg13_lv_nmos w=4.54u l=0.4u ng=1 m=1" in cards


def test_decks_count_each_finger_as_a_unit():
    spec = dict(SPECS["input_pair_rows"], fingers=2, units=6)
    assert bench.unit_spec(spec) == {"w": 4540, "l": 400, "units": 12}
    decks, blocks = bench.bench(KIT, "input_pair_rows", SPECS["input_pair_rows"], "rows.json")
    assert list(decks) == ["input_pair_rows_offset"]
    assert "Itail    s     0    272.4u" in decks["input_pair_rows_offset"]
    assert len(blocks) == 3


# ---------------------------------------------------------------------------
# Drawn rows
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name", list(SPECS))
def test_box_is_the_drawn_bounding_box(built, name):
    (x0, y0), (x1, y1) = top_cell(built / "build" / name / f"{name}.gds").bounding_box()
    assert (round(x0), round(y0), round(x1), round(y1)) == fingers.box(KIT, name, SPECS[name])


@pytest.mark.parametrize("name, gates", [("input_pair_rows", {"GA": 12, "GB": 12}),
                                         ("load_steered_rows", {"G": 20})])
def test_every_working_finger_reaches_its_gate_track(built, name, gates):
    heights = via_heights(top_cell(built / "build" / name / f"{name}.gds"))
    tracks = fingers.plan(KIT, name, SPECS[name])["tracks"]
    for net, count in gates.items():
        y = next(y for (_, track), y in tracks.items() if track == net)
        assert heights.count(y) == count, net


@pytest.mark.parametrize("name", list(SPECS))
def test_every_transistor_in_a_closed_ring(built, name):
    groups = check.check_file(built / "build" / name / f"{name}.gds")
    assert [group.reason for group in groups if group.reason] == []


@pytest.mark.parametrize("name", list(SPECS))
def test_every_port_labelled_in_the_top_cell(built, name):
    labels = {label.text for label in top_cell(built / "build" / name / f"{name}.gds").labels}
    assert labels == set(fingers.STYLES[SPECS[name]["style"]]["module"].PORTS)


def test_deleted_ring_fails_the_check(built, tmp_path, monkeypatch):
    """The deleted_guard_ring fault, planted by hand: ptap_ring draws nothing."""
    monkeypatch.setattr(guard, "ptap_ring", lambda canvas, inner, net="VSS": guard.tie_box(canvas.kit, inner))
    folder = built / "build" / "input_pair_rows"
    devices = json.loads((folder / "devices.json").read_text())
    library, _, _ = cells.draw(KIT, "input_pair_rows", SPECS["input_pair_rows"], folder / "devices.gds", devices)
    library.write_gds(str(tmp_path / "input_pair_rows.gds"))
    groups = check.check_file(tmp_path / "input_pair_rows.gds")
    assert any("no closed ptap ring" in group.reason for group in groups)
