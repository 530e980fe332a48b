# ---------------------------------------------------------------------------
# test_layout_cells.py: matched cells read back from their drawn GDS
# ---------------------------------------------------------------------------
import json
from fractions import Fraction
from pathlib import Path

import gdstk
import pytest

from drylo.kits import get_kit
from drylo.layout import cells, check, mirror, pair, row

KIT          = get_kit("ihp-sg13g2")
ROOT         = Path(__file__).resolve().parents[1]
RECORD       = ROOT / "designs" / "cells.json"

NARROW       = ROOT / "tests" / "cases" / "cells" / "width_at_row_minimum.json"
NARROW_SPEC  = json.loads(NARROW.read_text())["cells"]["pair_narrow"]

SPECS        = json.loads(RECORD.read_text())["cells"]
PAIRS        = [name for name, spec in SPECS.items() if spec["kind"] == "pair"]
MIRRORS      = [name for name, spec in SPECS.items() if spec["kind"] == "mirror"]
MATCHED      = PAIRS + MIRRORS      # the generator cells have tests of their own kinds


# ---------------------------------------------------------------------------
# Built cells
# ---------------------------------------------------------------------------
@pytest.fixture(scope="session")
def built(build_cells):
    """The record's pairs and mirrors, built once into a temporary folder; each generated cell's own tests
    build it."""
    return build_cells(RECORD, RECORD.stem, only=MATCHED) / "build"


@pytest.fixture(scope="session")
def narrow(build_cells):
    """The pair at the smallest unit width that a row accepts."""
    return build_cells(NARROW, NARROW.stem) / "build"


def devices(built, name):
    return json.loads((built / name / "devices.json").read_text())


def unit(built, name):
    (device,) = devices(built, name)["cells"].values()
    return device


def read(path):
    return gdstk.read_gds(str(path), unit=1e-9)


def top_cell(path):
    tops = read(path).top_level()
    assert len(tops) == 1, f"{path}: {len(tops)} top cells"
    return tops[0]


def boxes(cell, layer):
    """Bounding boxes of the cell's own shapes on one layer, in whole nanometres."""
    number, datatype = KIT.LAYERS[layer]
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == (number, datatype):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((round(x0), round(y0), round(x1), round(y1)))
    return found


# ---------------------------------------------------------------------------
# Grid
# ---------------------------------------------------------------------------
def off_grid(library):
    misses = []
    for cell in library.cells:
        points = [("polygon", point) for polygon in cell.polygons for point in polygon.points]
        points += [("path", point) for path in cell.paths
                   for polygon in path.to_polygons() for point in polygon.points]
        points += [("reference", reference.origin) for reference in cell.references]
        points += [("label", label.origin) for label in cell.labels]
        for what, (x, y) in points:
            for value in (x, y):
                if abs(value - round(value)) > 1e-6 or round(value) % KIT.GRID:
                    misses.append(f"{cell.name}: {what} at ({x}, {y})")
                    break
    return misses


@pytest.mark.parametrize("name", MATCHED)
def test_every_coordinate_on_grid(built, name):
    library = read(built / name / f"{name}.gds")
    devices_ = {device["name"] for device in cells.devices_of(name, SPECS[name])}
    assert {cell.name for cell in library.cells} == {name} | devices_
    assert off_grid(library) == []
    assert off_grid(read(built / name / "devices.gds")) == []


# ---------------------------------------------------------------------------
# Unit order
# ---------------------------------------------------------------------------
def centroid(sequence, letter):
    places = [index for index, item in enumerate(sequence) if item == letter]
    return Fraction(sum(places), len(places))


def assert_one_dummy_each_end(sequence):
    assert sequence[0] == "D" and sequence[-1] == "D", sequence
    assert sequence.count("D") == 2, sequence


def read_units(path, device):
    """Each placed unit, left to right, as the drawn layout shows it."""
    top = top_cell(path)
    height = device["activ"][3]
    gate = device["gates"][0]
    drain = sorted(terminal["box"] for terminal in device["terminals"] if terminal["kind"] == "diffusion")[1]
    contacts, metal1, vias = boxes(top, "Cont"), boxes(top, "Metal1"), boxes(top, "Via1")
    ring_bottom = min(metal1, key=lambda box: box[1])
    ring_top = max(metal1, key=lambda box: box[3])

    def outside(box):
        return box[3] <= 0 or box[1] >= height

    def distance(box):
        return max(-box[3], box[1] - height)

    def track(x):
        """The centre of a Via1 above or below the diffusion at x, or None."""
        found = [(box[1] + box[3]) // 2 for box in vias if box[0] < x < box[2] and outside(box)]
        assert len(found) <= 1, f"{len(found)} vias at x = {x}"
        return found[0] if found else None

    units = []
    for reference in sorted(top.references, key=lambda reference: reference.origin[0]):
        x = round(reference.origin[0])
        gate_x = x + (gate[0] + gate[2]) // 2
        drain_x = x + (drain[0] + drain[2]) // 2

        # gate contact: the top cell's Cont nearest the diffusion over the gate
        heads = [box for box in contacts if box[0] < gate_x < box[2] and outside(box)]
        assert heads, f"no gate contact for the unit at x = {x}"
        head = min(heads, key=distance)
        side = "bottom" if head[3] <= 0 else "top"

        # dummy: a Metal1 bar over the gate contact from the ring's bottom side to its top side
        bar = [box for box in metal1
               if box[0] <= head[0] and head[2] <= box[2]
               and box[1] < ring_bottom[3] and box[3] > ring_top[1]]
        units.append({"x": x, "gate": side, "dummy": bool(bar),
                      "gate_track": track(gate_x), "drain_track": track(drain_x)})
    return units


def track_heights(path):
    """Height of each Metal2 port label."""
    number, _ = KIT.LAYERS["Metal2"]
    return {label.text: round(label.origin[1]) for label in top_cell(path).labels
            if label.layer == number}


@pytest.mark.parametrize("units, expected", [(2, "DABBAD"), (4, "DABBAABBAD")])
def test_pair_sequence_small(units, expected):
    assert pair.sequence(units) == expected


@pytest.mark.parametrize("units", [2, 4, 8, 16])
def test_pair_sequence_abba(units):
    sequence = pair.sequence(units)
    assert_one_dummy_each_end(sequence)
    inner = sequence[1:-1]
    assert [inner[i:i + 4] for i in range(0, len(inner), 4)] == ["ABBA"] * (units // 2)
    assert inner.count("A") == inner.count("B") == units
    assert centroid(sequence, "A") == centroid(sequence, "B")


@pytest.mark.parametrize("name", PAIRS)
def test_pair_drawn_in_abba_order(built, name):
    path = built / name / f"{name}.gds"
    units = read_units(path, unit(built, name))
    tracks = track_heights(path)

    letters = ""
    for drawn in units:
        if drawn["dummy"]:
            assert drawn["gate"] == "top"
            assert drawn["gate_track"] is None and drawn["drain_track"] is None
            letters += "D"
            continue
        letter = "A" if drawn["gate"] == "bottom" else "B"
        assert drawn["gate_track"] == tracks[f"G{letter}"], drawn
        assert drawn["drain_track"] == tracks[f"D{letter}"], drawn
        letters += letter

    assert letters == pair.sequence(SPECS[name]["units"])
    assert_one_dummy_each_end(letters)


@pytest.mark.parametrize("inputs, outputs", [(2, 2), (2, 4), (4, 2), (4, 8), (8, 4), (2, 6), (6, 2)])
def test_mirror_sequence_common_centroid(inputs, outputs):
    sequence = mirror.sequence(inputs, outputs)
    assert_one_dummy_each_end(sequence)
    assert sequence.count("A") == inputs
    assert sequence.count("B") == outputs
    assert centroid(sequence, "A") == centroid(sequence, "B")


@pytest.mark.parametrize("name", MIRRORS)
def test_mirror_drawn_about_common_centroid(built, name):
    path = built / name / f"{name}.gds"
    units = read_units(path, unit(built, name))
    tracks = track_heights(path)
    by_drain = {tracks["IN"]: "A", tracks["OUT"]: "B"}

    letters = ""
    for drawn in units:
        assert drawn["gate"] == "top", drawn
        if drawn["dummy"]:
            assert drawn["gate_track"] is None and drawn["drain_track"] is None
            letters += "D"
            continue
        letters += by_drain[drawn["drain_track"]]
    gate_tracks = {drawn["gate_track"] for drawn in units if not drawn["dummy"]}
    assert len(gate_tracks) == 1

    spec = SPECS[name]
    assert letters == mirror.sequence(spec["inputs"], spec["outputs"])
    assert_one_dummy_each_end(letters)
    assert centroid(letters, "A") == centroid(letters, "B")


def unreached_drains(path, device):
    """Positions of units whose drain column no Metal1 of the top cell touches."""
    top = top_cell(path)
    drain = sorted(terminal["box"] for terminal in device["terminals"] if terminal["kind"] == "diffusion")[1]
    metal1 = boxes(top, "Metal1")
    missed = []
    for reference in top.references:
        x = round(reference.origin[0])
        column = (x + drain[0], drain[1], x + drain[2], drain[3])
        touching = [box for box in metal1
                    if box[0] <= column[0] and column[2] <= box[2] and box[1] <= column[3] and column[1] <= box[3]]
        if not touching:
            missed.append(x)
    return sorted(missed)


@pytest.mark.parametrize("name", MATCHED)
def test_drain_stubs_reach_units(built, name):
    assert unreached_drains(built / name / f"{name}.gds", unit(built, name)) == []


# ---------------------------------------------------------------------------
# Wires, rings and floorplan
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name", PAIRS)
def test_pair_wires_equal(built, name):
    folder = built / name
    _, canvas, _ = cells.draw(KIT, name, SPECS[name], folder / "devices.gds", devices(built, name))
    for net_a, net_b in (("DA", "DB"), ("GA", "GB")):
        length_a, length_b = canvas.wire_length(net_a), canvas.wire_length(net_b)
        assert length_a > 0 and length_b > 0
        assert abs(length_a - length_b) <= 0.01 * max(length_a, length_b), (net_a, length_a, net_b, length_b)


@pytest.mark.parametrize("name", MATCHED)
def test_ring_closed(built, name):
    groups = check.check_file(built / name / f"{name}.gds")
    assert [(group.describe(), group.reason) for group in groups if group.reason] == []
    spec = SPECS[name]
    assert [(group.kind, group.count) for group in groups] == [
        (cells.KINDS[spec["kind"]]["device"], len(cells.row_of(name, spec).sequence))]


@pytest.mark.parametrize("name", MATCHED)
def test_floorplan_equals_drawn_box(built, name):
    spec = SPECS[name]
    kind = cells.KINDS[spec["kind"]]["device"]
    planned = row.floorplan(KIT, cells.row_of(name, spec), kind, spec["w"], spec["l"])
    (x0, y0), (x1, y1) = top_cell(built / name / f"{name}.gds").bounding_box()
    assert tuple(planned) == (round(x0), round(y0), round(x1), round(y1))


@pytest.mark.parametrize("name", MATCHED)
def test_planned_device_equals_pcell(built, name):
    spec = SPECS[name]
    kind = cells.KINDS[spec["kind"]]["device"]
    planned = row.planned_device(KIT, kind, spec["w"], spec["l"])
    drawn = unit(built, name)
    for key in ("activ", "gates", "terminals"):
        assert planned[key] == drawn[key], key


# ---------------------------------------------------------------------------
# Narrowest accepted unit
# ---------------------------------------------------------------------------
# Below 300 nm a finger the PCell widens its diffusion around the contacts and
# shortens their Metal1, which left the drains open; such units are refused.
def test_narrowest_unit_as_planned(narrow):
    planned = row.planned_device(KIT, "nmos", NARROW_SPEC["w"], NARROW_SPEC["l"])
    drawn = unit(narrow, "pair_narrow")
    assert {key: planned[key] for key in ("activ", "gates", "terminals")} == {
        key: drawn[key] for key in ("activ", "gates", "terminals")}

    box = row.floorplan(KIT, cells.row_of("pair_narrow", NARROW_SPEC), "nmos", NARROW_SPEC["w"], NARROW_SPEC["l"])
    (x0, y0), (x1, y1) = top_cell(narrow / "pair_narrow" / "pair_narrow.gds").bounding_box()
    assert tuple(box) == (round(x0), round(y0), round(x1), round(y1))


def test_narrowest_drain_stubs_reach_units(narrow):
    path = narrow / "pair_narrow" / "pair_narrow.gds"
    assert unreached_drains(path, unit(narrow, "pair_narrow")) == []
