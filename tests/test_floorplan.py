# ---------------------------------------------------------------------------
# test_floorplan.py: the tia_ota box planned without drawing
# ---------------------------------------------------------------------------
import ast
import copy
import itertools
import json
import random
import re
import statistics
import time
import tokenize
from pathlib import Path

import gdstk
import pytest

from drylo import cli, netlist
from drylo.errors import DryloError
from drylo.kits import get_kit
from drylo.layout import fingers, floorplan, mirror, pair, row
from drylo.topologies import tia_ota
from drylo.topologies.tia_ota import plan as tia_ota_plan

KIT    = get_kit("ihp-sg13g2")
ROOT   = Path(__file__).resolve().parents[1]
RECORD = ROOT / "designs" / "tia_ota.json"
CELLS  = json.loads((ROOT / "designs" / "cells.json").read_text())["cells"]
BUILD  = ROOT / "build"
CASES  = ROOT / "tests" / "cases" / "floorplan"
HAND   = json.loads(RECORD.read_text())


def changed(changes):
    """The hand record with (table, role, field): value changed."""
    record = copy.deepcopy(HAND)
    for (table, role, field), value in changes.items():
        record[table][role][field] = value
    return record


def size(record):
    plan = tia_ota.floorplan(record)
    return plan.width_um, plan.height_um, plan.area_um2


def at_most(small, large):
    return all(a <= b + 1e-9 for a, b in zip(small, large))


# ---------------------------------------------------------------------------
# 1. Matched cells: planned box equals drawn box
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name", list(CELLS))
def test_planned_box_equals_drawn_box(name):
    gds, devices = BUILD / name / f"{name}.gds", BUILD / name / "devices.json"
    assert gds.is_file() and devices.is_file(), f"{gds} or {devices} missing; run make layout-cells first"
    spec = CELLS[name]
    (x0, y0), (x1, y1) = gdstk.read_gds(str(gds), unit=1e-9).top_level()[0].bounding_box()
    assert tuple(floorplan.cell_box(KIT, name, spec)) == (round(x0), round(y0), round(x1), round(y1))
    if spec["kind"] not in ("pair", "mirror"):
        return

    # the unit that the box is planned from is the PCell's
    (drawn,) = json.loads(devices.read_text())["cells"].values()
    planned = row.planned_device(KIT, drawn["kind"], spec["w"], spec["l"])
    assert {key: planned[key] for key in ("activ", "gates", "terminals")} == {
        key: drawn[key] for key in ("activ", "gates", "terminals")}


# The new cells are the sized record's blocks, so the plan holds their drawn boxes.
def test_cells_are_the_records_blocks():
    derived = tia_ota.record_cells(HAND)
    assert {name: CELLS[name] for name in derived} == derived
    plan = tia_ota.floorplan(HAND)
    for name, block in (("miller_pair", "miller"), ("sense_pair", "sense"), ("input_pair_rows", "input_pair")):
        (placed,) = [item for item in plan.blocks if item.name == block]
        x0, y0, x1, y1 = floorplan.cell_box(KIT, name, CELLS[name])
        assert (round(placed.width_um * 1000), round(placed.height_um * 1000)) == (x1 - x0, y1 - y0)
    # blocks in a shared ring: the cell less its own ring
    for name, block, ring in (("tier_n", "tail", "ptap"), ("load_steered_rows", "load_steered", "ntap")):
        (placed,) = [item for item in plan.blocks if item.name.startswith(block)]
        x0, y0, x1, y1 = floorplan.cell_box(KIT, name, CELLS[name])
        margin = floorplan.ring_margin(KIT, ring)
        assert (round(placed.width_um * 1000), round(placed.height_um * 1000)) == (x1 - x0 - 2 * margin,
                                                                                   y1 - y0 - 2 * margin)


# The tia_ota's matched rows are the generators' rows. A row whose sides share
# one source stands on one diffusion as fingers.py draws it: the input pair in
# its own ring, the fixed load (one gate, two drains, VDD) inside the ring that
# it shares with the steered load.
def shared(role, units):
    device = HAND["devices"][role]
    cell = {"kind": "finger_row", "style": "pair" if role == "input_pair" else "mirror",
            "w": round(device["w_um"] * 1000), "l": round(device["l_um"] * 1000), "fingers": 2 if units % 4 == 0 else 1}
    count = units // cell["fingers"]
    cell.update({"units": count} if role == "input_pair" else {"inputs": count, "outputs": count})
    return fingers.plan(KIT, role, cell)


@pytest.mark.parametrize("role, plan, part", [
    ("input_pair", shared, "box"),
    ("load_fixed", shared, "inner"),
])
def test_matched_row_is_the_generators(role, plan, part):
    device = HAND["devices"][role]
    units = device["m"] * device["ng"]
    expected = plan(role, units)[part]
    (block,) = [block for block in tia_ota.floorplan(HAND).blocks if block.name == role]
    assert (round(block.width_um * 1000), round(block.height_um * 1000)) == (
        expected[2] - expected[0], expected[3] - expected[1])


@pytest.mark.parametrize("units", [2, 4, 10, 30])
def test_row_length_is_the_generators(units):
    assert floorplan.row_length("pair", units) == len(pair.sequence(units))
    assert floorplan.row_length("mirror", units) == len(mirror.sequence(units, units))


# ---------------------------------------------------------------------------
# 2. Hand record: at least its parts, and growing with them
# ---------------------------------------------------------------------------
def test_counts_are_the_netlists():
    _, counts = netlist.render(tia_ota, HAND, RECORD)
    assert tia_ota.counts() == counts


def test_hand_box_holds_its_parts():
    _, counts = netlist.render(tia_ota, HAND, RECORD)
    plan = tia_ota.floorplan(HAND)
    assert plan.area_um2 >= tia_ota.area_um2(HAND, counts)
    assert plan.area_um2 == pytest.approx(plan.width_um * plan.height_um)
    assert all(plan.wires_um[name] > 0 for name in ("output", "first_stage", "folding"))
    for block in plan.blocks:
        assert 0 <= block.x_um and block.x_um + block.width_um <= plan.width_um + 1e-9, block
        assert 0 <= block.y_um and block.y_um + block.height_um <= plan.height_um + 1e-9, block


def test_box_grows_with_output_devices():
    doubled = changed({("devices", role, "m"): 2 * HAND["devices"][role]["m"] for role in ("output_p", "output_n")})
    assert size(doubled)[2] > size(HAND)[2]


# The sized record's MIM band lies within the tiers, and only its Metal4 lanes
# with the port pins beyond them reach past; a smaller array leaves the
# height and widens nothing, and a larger one widens the box.
def test_box_grows_only_where_miller_lanes_and_pins_are_larger_than_the_devices():
    width, height, area = size(HAND)
    plan = tia_ota.floorplan(HAND)
    assert plan.shares_um2["MIM beyond the rows"] == 0
    smaller = size(changed({("capacitors", "miller", side): 20 for side in ("w_um", "l_um")}))
    assert smaller[1] == height and smaller[0] <= width
    larger = tia_ota.floorplan(changed({("capacitors", "miller", side): 70 for side in ("w_um", "l_um")}))
    assert larger.width_um > width and larger.area_um2 > area
    assert larger.shares_um2["MIM beyond the rows"] + larger.shares_um2["MIM lanes and port pins"] > 0


# ---------------------------------------------------------------------------
# Area by share
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("changes", [{}, {("capacitors", "miller", "w_um"): 70, ("capacitors", "miller", "l_um"): 70},
                                     {("devices", "output_p", "m"): 8}, {("devices", "tail", "m"): 60}])
def test_shares_sum_to_the_box(changes):
    plan = tia_ota.floorplan(changed(changes))
    assert set(plan.shares_nm2) <= set(floorplan.SHARES)
    assert all(value >= 0 for value in plan.shares_nm2.values()), plan.shares_nm2
    assert sum(plan.shares_nm2.values()) == round(plan.width_um * 1000) * round(plan.height_um * 1000)


def test_report_prints_every_share_and_their_sum():
    text = floorplan.report(tia_ota.floorplan(HAND), tiers=False)
    lines = text.splitlines()
    assert [line[:28].strip() for line in lines[2:-1]] == list(floorplan.SHARES)
    total = sum(float(line[28:38]) for line in lines[2:-1])
    assert float(lines[-1][28:38]) == pytest.approx(total, abs=0.6)
    assert lines[-1].split()[-1] == "100.0"


def test_report_prints_each_tier_the_band_and_the_ports():
    plan = tia_ota.floorplan(HAND)
    lines = floorplan.report(plan).splitlines()
    band = next(index for index, line in enumerate(lines) if line.startswith("MIM band "))
    rows = lines[len(floorplan.SHARES) + 4:band]
    assert len(rows) == len(tia_ota_plan.TIERS)
    heights = sum(float(row.split()[1]) + float(row.split()[4]) for row in rows)
    assert heights == pytest.approx(plan.height_um, abs=0.01)
    width, band_height, bottom = plan.band_nm
    assert lines[band].startswith(f"MIM band {width / 1000:.3f} x {band_height / 1000:.3f} um from y = ")
    ports = [line.split()[0] for line in lines[band + 2:]]
    assert ports == [port for port in tia_ota.PORTS if port not in ("VDD", "VSS")]


def test_lanes_count_the_signal_nets_under_the_band():
    plan = tia_ota.floorplan(HAND)
    assert plan.lanes > 0
    smaller = tia_ota.floorplan(changed({("capacitors", "miller", side): 5 for side in ("w_um", "l_um")}))
    assert smaller.lanes <= plan.lanes


# ---------------------------------------------------------------------------
# 3. Monotone in each device's m
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("role", list(tia_ota.ROLES))
def test_box_monotone_in_m(role):
    m = max(2, HAND["devices"][role]["m"])
    sizes = [size(changed({("devices", role, "m"): value})) for value in (m - 1, m, m + 1)]
    assert at_most(sizes[0], sizes[1]) and at_most(sizes[1], sizes[2]), sizes


# The lanes follow the tier edges under the MIM band, so a taller tier may free a lane; over these steps of W and
# of resistor length the box still grows, though nothing in the plan makes that hold for every step. A finger
# is held inside the correction's range, so a step past its end repeats the end.
@pytest.mark.parametrize("table, role, field", [("devices", role, "w_um") for role in tia_ota.ROLES]
                         + [("resistors", role, "l_um") for role in tia_ota.RESISTORS])
def test_box_grows_with_width_and_resistor_length(table, role, field):
    base = HAND[table][role][field]
    sizes = []
    for factor in (0.9, 1.0, 1.1, 1.2):
        value = round(base * factor / 0.01) * 0.01 if field == "w_um" else round(base * factor / 0.005) * 0.005
        if field == "w_um":
            value = min(max(value, tia_ota.FINGER_RANGE_UM[0]), tia_ota.FINGER_RANGE_UM[1])
        sizes.append(size(changed({(table, role, field): round(value, 3)})))
    assert all(at_most(a, b) for a, b in zip(sizes, sizes[1:])), sizes


# The widest tier sets the width: the output PMOS row, or the cascode and pair
# row beside it; each order, the greatest grows the box and the other doesn't shrink it.
@pytest.mark.parametrize("widest, other", [("output_p", "input_pair"), ("input_pair", "output_p")])
def test_widest_tier_sets_the_width(widest, other):
    base = changed({("devices", widest, "m"): 64, ("devices", other, "m"): 8})
    grown = copy.deepcopy(base)
    grown["devices"][widest]["m"] = 68
    assert size(grown)[0] > size(base)[0]
    grown = copy.deepcopy(base)
    grown["devices"][other]["m"] = 12
    assert at_most(size(base), size(grown))


# ---------------------------------------------------------------------------
# 4. Bad records
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("case, field, expected", [
    ("multiplier_as_string",   "devices.output_p.m",       "'30'; expected a whole number of 1 or more"),
    ("width_negative",         "devices.tail.w_um",        "-10; expected a number above 0"),
    ("length_off_grid",        "devices.tail.l_um",        "0.5025 um; expected a multiple of 5 nm"),
    ("capacitor_side_as_list", "capacitors.miller.w_um",   "[29.5]; expected a number"),
    ("segments_zero",          "resistors.sense.segments", "0; expected a whole number of 1 or more"),
    ("kind_wrong",             "devices.input_pair.kind",  "'pmos'; expected 'nmos' for this role"),
    ("role_missing",           "devices.error_load",       "missing"),
])
def test_garbled_field_fails_in_one_line(case, field, expected):
    record = json.loads((CASES / f"{case}.json").read_text())
    with pytest.raises(DryloError) as error:
        tia_ota.floorplan(record, source=f"{case}.json")
    assert "\n" not in str(error.value)
    assert error.value.field == field
    assert expected in error.value.expected
    assert str(error.value).startswith(f"{case}.json: {field}: ")


def test_not_a_record_fails_in_one_line():
    with pytest.raises(DryloError) as error:
        tia_ota.floorplan([HAND])
    assert error.value.field == "record"


# ---------------------------------------------------------------------------
# 5. Time a call
# ---------------------------------------------------------------------------
def test_time_a_call(capsys):
    generator = random.Random(1)
    records = []
    for _ in range(300):
        record = copy.deepcopy(HAND)
        for device in record["devices"].values():
            device["m"] = generator.randint(1, 40)
            device["w_um"] = generator.randrange(100, 1000) / 100
            device["l_um"] = generator.randrange(26, 400) / 200
        records.append(record)
    tia_ota.floorplan(HAND)

    def per_call(items):
        times = []
        for record in items:
            start = time.process_time()
            tia_ota.floorplan(record)
            times.append((time.process_time() - start) * 1000)
        return statistics.median(times), statistics.mean(times)

    new, repeated = per_call(records), per_call([HAND] * 300)
    with capsys.disabled():
        print(f"\nfloorplan: {new[0]:.2f} ms a call (median; mean {new[1]:.2f} ms) over 300 new records, "
              f"{repeated[0]:.2f} ms (mean {repeated[1]:.2f} ms) over the hand record again; CPU time")


# ---------------------------------------------------------------------------
# 6. Another topology's data
# ---------------------------------------------------------------------------
# A single-ended stand-in with one output, no CMFB, no sense lead and no MIM
# band, given to the layout as plain values.
def stand_in(**changes):
    values = dict(
        tiers=(("shared", ("output_n", "tail", "bias")), ("shared", ("input_pair",)),
               ("shared", ("load", "output_p"))),
        band_tier=0, band=(), own_ring=("input_pair",),
        wires=(("output", (("OUT", "A"),)), ("first_stage", (("XB", ""),))),
        devices=(("bias", "nmos", False), ("tail", "nmos", False), ("input_pair", "nmos", True),
                 ("load", "pmos", True), ("output_p", "pmos", False), ("output_n", "nmos", False)),
        capacitors=(), resistors=(), supplies=("VDD", "VSS"), ports=("INP", "INN", "OUT", "IBIAS", "VDD", "VSS"),
        instances=netlist.instances(CASES / "single_ended.spice.j2"), template="single_ended.spice.j2")
    values.update(changes)
    return floorplan.Topology(**values)


STAND_IN_SIZES = floorplan.Sizes("ihp-sg13g2", {
    # role          kind    finger  l     fingers
    "bias":       ("nmos",  2000,   500,  2),
    "tail":       ("nmos",  2000,   500,  8),
    "input_pair": ("nmos",  4000,   400,  8),
    "load":       ("pmos",  3000,   500,  4),
    "output_p":   ("pmos",  5000,   300,  10),
    "output_n":   ("nmos",  3000,   500,  6),
}, {}, {})


def test_single_ended_stand_in_is_planned():
    plan = floorplan.floorplan(stand_in(), STAND_IN_SIZES)
    assert plan.area_um2 > 0 and plan.lanes == 0 and plan.band_nm == (0, 0, 0)
    assert sum(plan.shares_nm2.values()) == round(plan.width_um * 1000) * round(plan.height_um * 1000)
    assert set(plan.wires_um) == {"output", "first_stage"} and all(value > 0 for value in plan.wires_um.values())
    assert {block.name for block in plan.blocks} >= {"input_pair", "load"}
    for block in plan.blocks:
        assert 0 <= block.x_um and block.x_um + block.width_um <= plan.width_um + 1e-9, block
        assert 0 <= block.y_um and block.y_um + block.height_um <= plan.height_um + 1e-9, block
    assert len(plan.tiers_nm) == 3


def test_stand_in_grows_with_its_output_device():
    larger = dict(STAND_IN_SIZES.devices, output_p=("pmos", 5000, 300, 40))
    assert (floorplan.floorplan(stand_in(), STAND_IN_SIZES._replace(devices=larger)).area_um2
            > floorplan.floorplan(stand_in(), STAND_IN_SIZES).area_um2)


@pytest.mark.parametrize("changes, field, expected", [
    ({"tiers": (("shared", ("output_n", "tail", "bias")), ("shared", ("input_pair",)))}, "load",
     "placed 0 times; expected once"),
    ({"tiers": (("sided", ("input_pair",)), ("shared", ("output_n", "tail", "bias", "load", "output_p")))},
     "input_pair", "a matched row is placed in a sided tier; expected a shared tier"),
    ({"wires": (("output", (("NOWHERE", "A"),)),)}, "NOWHERE", "no instance on this net"),
    ({"band": ("miller",)}, "miller", "placed, but not a device, capacitor or resistor role"),
])
def test_stand_in_data_that_cannot_be_planned_fails_in_one_line(changes, field, expected):
    with pytest.raises(DryloError) as error:
        floorplan.floorplan(stand_in(**changes), STAND_IN_SIZES)
    assert "\n" not in str(error.value)
    assert error.value.field == field and expected in error.value.expected


# The layout code takes a topology's names as values and names none itself.
# VDD and VSS are left out: they are the supplies of every block of the plan
# and the port names of the signed-off cells of designs/cells.json.
def test_layout_names_no_role_or_net_of_tia_ota():
    names = set(tia_ota.ROLES) | set(tia_ota.CAPACITORS) | set(tia_ota.RESISTORS) | set(tia_ota.PORTS)
    names |= {net for item in netlist.instances(tia_ota.TEMPLATE) for net in item[3]}
    names -= {"VDD", "VSS"}
    found = layout_words(names)
    assert not found, found


def layout_words(names):
    """(file, line, word) of each name that a name, string or comment of drylo/layout/ holds."""
    found = []
    for path in sorted((ROOT / "drylo" / "layout").glob("*.py")):
        with tokenize.open(path) as source:
            for token in tokenize.generate_tokens(source.readline):
                if token.type in WORDY:
                    found += [(path.name, token.start[0], word) for word in re.findall(r"\w+", token.string)
                              if word in names]
    return found


WORDY = {tokenize.NAME, tokenize.STRING, tokenize.COMMENT, getattr(tokenize, "FSTRING_MIDDLE", tokenize.STRING)}


def test_layout_scan_finds_a_planted_name():
    assert ("floorplan.py", 2, "floorplan") in layout_words({"floorplan"})
    assert any(word == "ptap_ring" for _, _, word in layout_words({"ptap_ring"}))


# ---------------------------------------------------------------------------
# 7. Ways of the ports to the box edge
# ---------------------------------------------------------------------------
SIGNAL_PORTS = [port for port in tia_ota.PORTS if port not in ("VDD", "VSS")]


def band_edges(plan):
    """x of the MIM band's left and right edges in um, and its bottom and top."""
    arrays = [block for block in plan.blocks if block.name in tia_ota_plan.BAND]
    return (min(block.x_um for block in arrays), max(block.x_um + block.width_um for block in arrays),
            min(block.y_um for block in arrays), max(block.y_um + block.height_um for block in arrays))


def test_every_port_of_the_sized_record_has_an_edge_clear_of_the_band():
    plan = tia_ota.floorplan(HAND)
    assert [port[0] for port in plan.ports_nm] == SIGNAL_PORTS
    left, right, bottom, top = band_edges(plan)
    lanes = -(-plan.lanes * row.TRACK_PITCH // (2 * KIT.GRID)) * 2 * KIT.GRID / 1000
    for net, edge, y, tier, in_channel in plan.ports_nm:
        assert edge in ("left", "right") and 0 <= y / 1000 <= plan.height_um, net
        if bottom <= y / 1000 <= top:
            beside = left if edge == "left" else plan.width_um - right
            assert beside >= lanes / 2 + row.TRACK_PITCH / 1000 - 1e-9, (net, beside)


# The ports under the band in the review's case leave through their own tier
# or on a channel track; none of them is left without a way.
def test_the_reviews_ports_under_the_band_have_ways():
    ways = {port[0]: port for port in tia_ota.floorplan(HAND).ports_nm}
    for net in ("INP", "INN", "VCM", "CMI", "CMS"):
        assert ways[net][1] in ("left", "right")


def test_every_port_of_the_stand_in_has_an_edge():
    plan = floorplan.floorplan(stand_in(), STAND_IN_SIZES)
    assert [port[0] for port in plan.ports_nm] == ["INP", "INN", "OUT", "IBIAS"]
    assert all(edge in ("left", "right") for _, edge, _, _, _ in plan.ports_nm)


def test_stand_in_port_with_no_way_out_is_refused_in_one_line():
    ports = ("INP", "INN", "OUT", "TRIM", "IBIAS", "VDD", "VSS")
    with pytest.raises(DryloError) as error:
        floorplan.floorplan(stand_in(ports=ports), STAND_IN_SIZES)
    assert "\n" not in str(error.value)
    assert error.value.field == "TRIM" and "no block of a tier holds this port" in error.value.expected


# The input pair between two blocks of its tier leaves on two tracks of the
# channel above it.
def test_port_between_two_blocks_takes_a_channel_track():
    tiers = (("shared", ("tail", "input_pair", "bias")), ("shared", ("output_n",)), ("shared", ("load", "output_p")))
    inside = floorplan.floorplan(stand_in(tiers=tiers), STAND_IN_SIZES)
    without = floorplan.floorplan(stand_in(tiers=tiers, ports=("OUT", "IBIAS", "VDD", "VSS")), STAND_IN_SIZES)
    ways = {port[0]: port for port in inside.ports_nm}
    assert ways["INP"][3:] == (0, True) and ways["INN"][3:] == (0, True)
    assert abs(ways["INP"][2] - ways["INN"][2]) == row.TRACK_PITCH, "each port on its own track of the channel"
    assert inside.tiers_nm[0][4] == without.tiers_nm[0][4] + 2
    assert inside.height_um > without.height_um


# A port of one side leaves at its side's edge where it can, else at the other;
# in both orders of the pair and the load in their tier.
@pytest.mark.parametrize("tier, edges", [
    (("input_pair", "load"), {"INN": "left", "INP": "left"}),
    (("load", "input_pair"), {"INN": "right", "INP": "right"}),
])
def test_port_of_one_side_takes_its_edge_where_free(tier, edges):
    tiers = (("shared", ("output_n", "tail", "bias")), ("shared", tier), ("shared", ("output_p",)))
    plan = floorplan.floorplan(stand_in(tiers=tiers), STAND_IN_SIZES)
    sides = {item[4] for item in stand_in().instances if "INP" in item[3]}
    assert sides == {"B"}, "INP drives side B, so it prefers the right edge"
    assert {port[0]: port[1] for port in plan.ports_nm if port[0] in edges} == edges


# A port of neither side leaves at the edge nearer its block, in both orders.
@pytest.mark.parametrize("tier, edge", [(("input_pair", "bias"), "right"), (("bias", "input_pair"), "left")])
def test_port_of_neither_side_takes_the_nearer_edge(tier, edge):
    tiers = (("shared", tier), ("shared", ("tail", "output_n")), ("shared", ("load", "output_p")))
    plan = floorplan.floorplan(stand_in(tiers=tiers), STAND_IN_SIZES)
    (ibias,) = [port for port in plan.ports_nm if port[0] == "IBIAS"]
    assert ibias[1:4:2] == (edge, 0)


# ---------------------------------------------------------------------------
# 8. Tier order
# ---------------------------------------------------------------------------
def brute_least(topology):
    plans = {}
    for order in itertools.permutations(topology.tiers):
        plan = floorplan.floorplan(stand_in(tiers=order), STAND_IN_SIZES)
        plans[order] = round(plan.width_um * 1000) * round(plan.height_um * 1000)
    return plans


@pytest.mark.parametrize("start", list(itertools.permutations(range(3))))
def test_search_finds_the_least_whichever_order_it_meets_first(start):
    base = stand_in()
    plans = brute_least(base)
    assert len(set(plans.values())) > 1, "the three tiers' orders must give boxes that differ"
    least = min(plans.items(), key=lambda item: (item[1], item[0]))
    topology = stand_in(tiers=tuple(base.tiers[index] for index in start))
    plan, chosen, made = floorplan.search_order(topology, STAND_IN_SIZES)
    assert made == 6 and chosen.tiers == least[0] and chosen.band_tier == 0
    assert round(plan.width_um * 1000) * round(plan.height_um * 1000) == least[1]


def test_search_prints_its_progress():
    lines = []
    floorplan.search_order(stand_in(), STAND_IN_SIZES, progress=lines.append)
    assert lines and lines[-1].startswith("search-order: 6 of 6 orders, least so far ")


def test_search_refuses_tiers_that_cannot_all_be_placed_in_one_line():
    tiers = (("shared", ("output_n", "tail", "bias")), ("shared", ("input_pair",)), ("shared", ("output_p",)))
    with pytest.raises(DryloError) as error:
        floorplan.search_order(stand_in(tiers=tiers), STAND_IN_SIZES)
    assert "\n" not in str(error.value)
    assert "none of the 6 plans can be placed" in error.value.expected and "load" in error.value.expected


@pytest.mark.parametrize("most, passes", [(6, True), (5, False)])
def test_search_holds_its_count_of_plans(monkeypatch, most, passes):
    monkeypatch.setattr(floorplan, "SEARCH_MOST", most)
    if passes:
        assert floorplan.search_order(stand_in(), STAND_IN_SIZES)[2] == 6
        return
    with pytest.raises(DryloError) as error:
        floorplan.search_order(stand_in(), STAND_IN_SIZES)
    assert error.value.expected == "3 tiers make 6 plans; expected at most 5"


# The order and band in the topology's data are the ones the committed search
# print chose; `make prints` writes that print, and the search takes about a
# minute, so this test reads the print and does not run the search again.
def test_data_carries_the_order_that_the_search_chose():
    lines = (ROOT / "tests" / "cases" / "search" / "search_order_tia_ota.txt").read_text().splitlines()
    assert lines[0] == "# written by make prints: python -m drylo floorplan --search-order --record designs/tia_ota.json"
    band = int(re.search(r"the band on tier (\d+)", lines[1]).group(1))
    chosen = tuple(ast.literal_eval(line.strip().rstrip(",")) for line in lines[2:2 + len(tia_ota_plan.TIERS)])
    assert chosen == tia_ota_plan.TIERS and band == tia_ota_plan.BAND_TIER


def test_command_prints_the_search(monkeypatch, capsys):
    plan = tia_ota.floorplan(HAND)
    monkeypatch.setattr(floorplan, "search_order", lambda data, sizes, progress: (plan, data, 35280))
    monkeypatch.chdir(ROOT)
    assert cli.main(["floorplan", "--search-order"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith(f"designs/tia_ota.json: least box {plan.width_um:.2f} x {plan.height_um:.2f} um")
    assert "of 35280 plans" in lines[0]
    assert lines[1 + len(tia_ota_plan.TIERS)] == "the topology's floorplan data holds this order"
