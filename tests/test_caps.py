# ---------------------------------------------------------------------------
# test_caps.py: cap_cmim pair records, plan, drawing and testbench
# ---------------------------------------------------------------------------
import json
import os
from pathlib import Path

import klayout.db as db
import pytest

from drylo.cellbenches import caps as bench
from drylo.errors import DryloError
from drylo.kits import get_kit
from drylo.layout import caps, cells, pcells

KIT          = get_kit("ihp-sg13g2")
ROOT         = Path(__file__).resolve().parents[1]
CASES        = ROOT / "tests" / "cases" / "caps"
DRAWN        = CASES / "drawn.json"
SPECS        = json.loads(DRAWN.read_text())["cells"]
PDK_ROOT     = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

MILLER       = SPECS["miller_pair"]
SIDES        = (1140, 2000, 5150, 7285, 14625, 14630, 30000, 73000)


# ---------------------------------------------------------------------------
# Built once
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def built(build_cells):
    """The Miller and sense-lead pairs, drawn into a temporary folder."""
    return build_cells(DRAWN, "caps")


@pytest.fixture(scope="module")
def units(klayout_ready, kit_environment, tmp_path_factory):
    """The cmim PCell's report for square units of several sides."""
    folder = tmp_path_factory.mktemp("cmim")
    requests = [{"name": f"unit_{side}", "kind": "cmim", "w": side, "l": side} for side in SIDES]
    with pytest.MonkeyPatch.context() as patch:
        kit_environment(patch)
        return pcells.build(requests, folder)["cells"]


def layout_of(built, name):
    layout = db.Layout()
    layout.read(str(built / "build" / name / f"{name}.gds"))
    return layout, layout.top_cell()


# ---------------------------------------------------------------------------
# Field checks
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("case, field", [
    ("side_below_kit_minimum", "cells.cap.w"),
    ("side_at_kit_minimum", "cells.cap.w"),
    ("side_below_drawable_minimum", "cells.cap.l"),
    ("side_off_grid", "cells.cap.w"),
    ("units_odd", "cells.cap.units"),
    ("columns_not_dividing", "cells.cap.columns"),
    ("joined_missing", "cells.cap.joined"),
    ("joined_out_of_range", "cells.cap.joined"),
    ("width_as_string", "cells.cap.w"),
    ("field_unknown", "cells.cap.rows"),
    ("unit_above_largest_area", "cells.cap.w"),
    ("garbled", "json"),
])
def test_bad_record_fails_with_one_line(case, field):
    with pytest.raises(DryloError) as caught:
        cells.load(CASES / f"{case}.json")
    assert caught.value.field == field
    assert "\n" not in str(caught.value)


def test_side_at_drawable_minimum_is_accepted():
    kit, specs = cells.load(CASES / "side_at_drawable_minimum.json")
    x0, y0, x1, y1 = caps.box(kit, "cap", specs["cap"])
    assert x1 > x0 and y1 > y0


def test_arrangement_of_two_rows_of_four():
    assert caps.arrangement(4, 4) == ("ABBA", "BAAB")


# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("side", SIDES)
def test_planned_top_plate_is_the_pcells(units, side):
    assert units[f"unit_{side}"]["layers"]["TopMetal1"] == [list(caps.top_plate(KIT, side, side))]


@pytest.mark.parametrize("name", sorted(SPECS))
def test_box_is_the_drawn_bounding_box(built, name):
    _, top = layout_of(built, name)
    drawn = top.bbox()
    assert (drawn.left, drawn.bottom, drawn.right, drawn.top) == caps.box(KIT, name, SPECS[name])


@pytest.mark.parametrize("spec", [
    MILLER, SPECS["sense_lead_pair"],
    {"w": 2400, "l": 2400, "units": 2, "columns": 1, "joined": 0},
    {"w": 7285, "l": 7280, "units": 6, "columns": 3, "joined": 1},
    {"w": 20000, "l": 9000, "units": 8, "columns": 8, "joined": 0},
])
def test_shares_sum_to_the_box(spec):
    x0, y0, x1, y1 = caps.box(KIT, "cap", spec)
    found = caps.shares(KIT, "cap", spec)
    assert sum(found.values()) == (x1 - x0) * (y1 - y0)
    assert all(value >= 0 for value in found.values())


def test_miller_plates_are_its_units():
    plate = (MILLER["w"] + 2 * KIT.MIM_IN_METAL5) * (MILLER["l"] + 2 * KIT.MIM_IN_METAL5)
    assert caps.shares(KIT, "miller_pair", MILLER)["MIM"] == 2 * MILLER["units"] * plate


# ---------------------------------------------------------------------------
# Drawn array
# ---------------------------------------------------------------------------
def nets_of_units(layout, top, layer, spec):
    """For each placed unit, the port whose label lies on the metal that holds its centre."""
    number = KIT.LAYERS[layer][0]
    metal = db.Region(top.begin_shapes_rec(layout.layer(number, 0))).merged()
    labels = {}
    for shape in top.shapes(layout.layer(number, KIT.TEXT_DATATYPE)).each():
        if shape.is_text():
            labels[shape.text.string] = shape.text.trans.disp
    found = {}
    for instance in top.each_inst():
        x, y = instance.trans.disp.x, instance.trans.disp.y
        centre = db.Point(x + spec["w"] // 2, y + spec["l"] // 2)
        piece = next(polygon for polygon in metal.each() if polygon.inside(centre))
        names = [name for name, point in labels.items() if piece.inside(point)]
        assert len(names) == 1, f"unit at ({x}, {y}) reaches {names} on {layer}"
        found[(x, y)] = names[0]
    return found


@pytest.mark.parametrize("name", sorted(SPECS))
def test_drawn_sides_share_one_centroid(built, name):
    spec = SPECS[name]
    layout, top = layout_of(built, name)
    tops = nets_of_units(layout, top, "TopMetal1", spec)
    sums = {}
    for (x, y), net in tops.items():
        total = sums.setdefault(net, [0, 0, 0])
        total[0] += x
        total[1] += y
        total[2] += 1
    assert set(sums) == {"PA", "PB"}
    assert sums["PA"] == sums["PB"]
    assert sums["PA"][2] == spec["units"]


def test_drawn_bottom_plates_follow_the_top_plates(built):
    layout, top = layout_of(built, "miller_pair")
    tops = nets_of_units(layout, top, "TopMetal1", MILLER)
    bottoms = nets_of_units(layout, top, "Metal5", MILLER)
    assert {place: net[1] for place, net in tops.items()} == {place: net[1] for place, net in bottoms.items()}


def test_nothing_drawn_below_metal5(built):
    for name in SPECS:
        layout, top = layout_of(built, name)
        for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "Via1", "Via2", "Via3", "Via4"):
            number, datatype = KIT.LAYERS[layer]
            index = layout.find_layer(number, datatype)
            assert index is None or db.Region(top.begin_shapes_rec(index)).is_empty(), f"{name}: {layer}"


# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------
def test_schematic_has_a_card_a_unit_with_the_top_plate_first():
    ports, cards = caps.schematic(KIT, "miller_pair", MILLER)
    assert ports == ("PA", "MA", "PB", "MB")
    assert len(cards) == 2 * MILLER["units"]
    for card in cards:
        name, plus, minus, model, *_ = card.split()
        assert (plus, minus) == (f"P{name[2]}", f"M{name[2]}") and model == "cap_cmim"
    ports, cards = caps.schematic(KIT, "sense_lead_pair", SPECS["sense_lead_pair"])
    assert ports == ("PA", "PB", "M") and all(card.split()[2] == "M" for card in cards)


# ---------------------------------------------------------------------------
# Testbench formula
# ---------------------------------------------------------------------------
def test_formula_reads_the_kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(PDK_ROOT))
    found = bench.formula(KIT, MILLER)
    side = MILLER["w"] / 1000
    assert MILLER["w"] == MILLER["l"]
    assert found["capacitor_ff"] == pytest.approx(MILLER["units"] * (1.5 * side * side + 0.04 * 4 * side), rel=1e-9)


@pytest.mark.parametrize("corner, model, field", [
    ("corner_missing_carea.lib", None, "cap_typ.cap_carea"),
    ("corner_garbled_carea.lib", None, "cap_typ.cap_carea"),
    (None, "model_missing_cjsw.lib", "cmim_core.CJSW"),
])
def test_formula_fails_on_a_missing_or_garbled_parameter(monkeypatch, corner, model, field):
    monkeypatch.setenv("PDK_ROOT", str(PDK_ROOT))
    with pytest.raises(DryloError) as caught:
        bench.formula(KIT, MILLER, corner_library=corner and CASES / corner, model_library=model and CASES / model)
    assert caught.value.field == field
    assert "\n" not in str(caught.value)


def test_deck_and_rows(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(PDK_ROOT))
    decks, blocks = bench.bench(KIT, "miller_pair", MILLER, "designs/cells.json")
    deck = decks["miller_pair_match"]
    side = MILLER["w"] / 1000
    formula = f"{MILLER['units'] * (1.5 * side * side + 0.04 * 4 * side):.1f}"
    assert formula in deck and "Xside_a   pa   ma   0    0    miller_pair" in deck
    assert any('corners = ["tt"]' in block and "value_error" in block for block in blocks)
    assert any("max = 0.5" in block and "ratio_error" in block for block in blocks)
