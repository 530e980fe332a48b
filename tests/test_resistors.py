# ---------------------------------------------------------------------------
# test_resistors.py: rppd string pairs, their plan, drawing and formula
# ---------------------------------------------------------------------------
import json
import re
from pathlib import Path

import gdstk
import pytest

from drylo.cellbenches import resistors as bench
from drylo.errors import DryloError
from drylo.kits import get_kit
from drylo.layout import cells, resistors

KIT          = get_kit("ihp-sg13g2")
ROOT         = Path(__file__).resolve().parents[1]
CASES        = ROOT / "tests" / "cases" / "resistors"
PAIRS        = CASES / "pairs.json"
SPECS        = json.loads(PAIRS.read_text())["cells"]

SENSE        = SPECS["sense_pair"]
SEGMENT_OHM  = 260 * 16.175 / (0.5 + 0.006 + 0.006) + 2 * 35e-6 / 0.5e-6     # rsh * l / (w + 2 * 6 nm) + 2 * rz


# ---------------------------------------------------------------------------
# Record fields
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("case, field, words", [
    ("width_below_minimum",  "w",        "495 nm; expected 500 nm"),
    ("length_below_minimum", "l",        "495 nm; expected 500 nm"),
    ("width_off_grid",       "w",        "multiple of 5 nm"),
    ("length_off_grid",      "l",        "multiple of 5 nm"),
    ("segments_zero",        "segments", "expected 1 or more"),
    ("joined_two",           "joined",   "expected 1 for strings"),
    ("joined_missing",       "joined",   "missing"),
    ("width_as_string",      "w",        "expected a whole number"),
    ("field_unknown",        "bends",    "unknown field"),
])
def test_bad_field_fails_with_one_line(load_error, case, field, words):
    error = load_error(CASES / f"{case}.json")
    assert error.field == f"cells.res.{field}"
    assert words in error.expected


def test_garbled_record_fails_with_one_line(load_error):
    assert load_error(CASES / "garbled.json").field == "json"


@pytest.mark.parametrize("case", ["width_at_minimum", "length_at_minimum", "segments_one"])
def test_field_at_its_limit_loads(case):
    _, specs = cells.load(CASES / f"{case}.json")
    assert specs["res"]["kind"] == "res_pair"


# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------
def test_segment_order():
    plan = resistors.plan(KIT, SENSE)
    assert plan.order == "DABABABABABD"
    strings = resistors.strings(plan)
    assert [slot for slot, _, _ in strings["A"]] == [1, 3, 5, 7, 9]
    assert [slot for slot, _, _ in strings["B"]] == [2, 4, 6, 8, 10]
    assert strings["A"][0][1] == "A" and strings["A"][-1][2] == "M"
    assert strings["B"][0][1] == "B" and strings["B"][-1][2] == "M"


def test_links_cross_on_separate_tracks():
    plan = resistors.plan(KIT, SENSE)
    for link in plan.links:
        other = next(o for o in plan.links if o.end == link.end and o.side != link.side
                     and o.net.split("_")[1] == link.net.split("_")[1])
        assert other.track != link.track


@pytest.mark.parametrize("name", list(SPECS))
def test_shares_sum_to_the_box(name):
    x0, y0, x1, y1 = resistors.box(KIT, name, SPECS[name])
    found = resistors.shares(KIT, name, SPECS[name])
    assert sum(found.values()) == (x1 - x0) * (y1 - y0)
    assert min(found.values()) >= 0
    assert found["resistor strings"] == found["dummies"] * SPECS[name]["segments"]


def test_schematic_ports_and_dummies():
    ports, cards = resistors.schematic(KIT, "nulling_pair", SPECS["nulling_pair"])
    assert ports == ("A1", "A2", "B1", "B2", "VSS")
    assert "XA1 A1 A2 VSS rppd w=1u l=3.065u b=0 m=1" in cards
    assert sum(card.startswith("XD") and " VSS VSS VSS " in card for card in cards) == 2


# ---------------------------------------------------------------------------
# Drawn cells
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def built(build_cells):
    """The three pairs, built once, with the canvas of each."""
    folder = build_cells(PAIRS, "resistors")
    canvases = {}
    for name, spec in SPECS.items():
        devices = json.loads((folder / "build" / name / "devices.json").read_text())
        _, canvas, _ = cells.draw(KIT, name, spec, folder / "build" / name / "devices.gds", devices)
        canvases[name] = canvas
    return folder, canvases


@pytest.mark.parametrize("name", list(SPECS))
def test_box_is_the_drawn_box(built, name):
    folder, _ = built
    (top,) = gdstk.read_gds(str(cells.gds_path(folder / "build", name)), unit=1e-9).top_level()
    (x0, y0), (x1, y1) = top.bounding_box()
    assert (round(x0), round(y0), round(x1), round(y1)) == resistors.box(KIT, name, SPECS[name])


@pytest.mark.parametrize("name", list(SPECS))
def test_every_port_is_labelled(built, name):
    _, canvases = built
    assert set(canvases[name].ports) == set(resistors.PORTS[SPECS[name]["joined"]])


def test_strings_have_equal_wires(built):
    _, canvases = built
    canvas = canvases["sense_pair"]
    lengths = {side: sum(canvas.wire_length(f"{side}_{k}") for k in range(1, SENSE["segments"]))
               for side in "AB"}
    assert lengths["A"] == lengths["B"] > 0


def test_even_strings_differ_by_one_far_link(built):
    _, canvases = built
    canvas = canvases["even_pair"]
    far = 2 * (resistors.track_distance(KIT, "far") - resistors.track_distance(KIT, "near"))
    assert abs(canvas.wire_length("A_1") - canvas.wire_length("B_1")) == far


# ---------------------------------------------------------------------------
# Formula
# ---------------------------------------------------------------------------
def test_formula_reads_the_kit():
    parameters = bench.kit_parameters(KIT)
    assert bench.segment(parameters, 500, 16175)["ohm"] == pytest.approx(SEGMENT_OHM, rel=1e-9)


def _without(path, pattern, after=""):
    """The file's text with the first line that matches `pattern` after the text `after` cut out."""
    text = path.read_text()
    start = text.index(after)
    cut, count = re.subn(pattern, "", text[start:], count=1, flags=re.MULTILINE)
    assert count == 1, pattern
    return text[:start] + cut


@pytest.mark.parametrize("pattern, field", [
    (r"^\+rzspec=.*\n",  "rzspec"),
    (r"^\+xw=.*\n",      "xw"),
])
def test_formula_fails_on_a_missing_parameter(tmp_path, pattern, field):
    model = tmp_path / "resistors_mod.lib"
    model.write_text(_without(KIT.root() / bench.MODEL_LIBRARY, pattern, after=".subckt rppd"))
    with pytest.raises(DryloError) as raised:
        bench.kit_parameters(KIT, model_path=model)
    assert raised.value.field == field
    assert "\n" not in str(raised.value)


def test_formula_fails_on_a_missing_sheet_resistance(tmp_path):
    corner = tmp_path / "cornerRES.lib"
    corner.write_text(_without(KIT.root() / bench.CORNER_LIBRARY, r"^\s*\.param rsh_rppd\s*=\s*260\.0\n"))
    with pytest.raises(DryloError) as raised:
        bench.kit_parameters(KIT, corner_path=corner)
    assert raised.value.field == "rsh_rppd"


def test_formula_fails_on_a_garbled_parameter(tmp_path):
    model = tmp_path / "resistors_mod.lib"
    text = (KIT.root() / bench.MODEL_LIBRARY).read_text()
    start = text.index(".subckt rppd")
    model.write_text(text[:start] + re.sub(r"^\+rzspec=(.*)$", r"+rzspec=\1)", text[start:], count=1,
                                           flags=re.MULTILINE))
    parameters = bench.kit_parameters(KIT, model_path=model)
    with pytest.raises(DryloError) as raised:
        bench.segment(parameters, 500, 16175)
    assert raised.value.field == "rzspec"
    assert "expected an expression" in raised.value.expected
