# ---------------------------------------------------------------------------
# plan.py: tia_ota floorplan data, its tiers, MIM band and wires
# ---------------------------------------------------------------------------
import functools
from collections import Counter

from drylo import netlist
from drylo.kits import get_kit
from drylo.layout import floorplan as planner
from drylo.topologies.tia_ota.record import CAPACITORS, PORTS, RESISTORS, ROLES, TEMPLATE, check

# Bottom to top. A sided tier lists side A's blocks from the centre line
# outwards; its resistor pair stands on the centre line. The order and the
# band's tier are the least box of every order with the band on each tier,
# as `python -m drylo floorplan --search-order --record designs/tia_ota.json`
# chose them for the sized record.
TIERS = (
    ("shared", ("output_p",)),
    ("sided",  ("floating_n", "floating_p", "sense")),
    ("shared", ("error_pair", "class_ab_sink", "replica_output_n", "replica_floating_n", "output_n")),
    ("shared", ("sink", "cascode_n", "nulling")),
    ("shared", ("tail", "error_tail", "bias_sink", "cascode_bias_n", "bias_source", "class_ab_source",
                "cascode_bias_p")),
    ("shared", ("error_load", "cascode_p", "input_pair")),
    ("shared", ("replica_floating_p", "replica_output_p", "load_steered", "load_fixed")),
)
BAND_TIER = 0                               # the tier on which the MIM band stands
BAND      = ("miller", "sense_lead")        # capacitor arrays, bottom to top over the tiers
OWN_RING  = ("input_pair",)                 # keeps its own ring, so a deleted ring is seen in it alone
SUPPLIES  = ("VDD", "VSS")

# Wire estimates, side A: the nets whose lengths are summed, and the side
# of the box where a port among them leaves
WIRES = {
    # group          net    port side
    "output":      (("OUTP", "A"),),        # output drains, nulling and sense resistors, sense capacitor, port
    "first_stage": (("GPA",  ""),           # floating pair, cascode drains, output gates, Miller plate
                    ("GNA",  "")),
    "folding":     (("FA",   ""),),         # load drains, pair drain, cascode source
}


@functools.cache
def data():
    """The floorplan data as the layout takes it."""
    return planner.Topology(
        tiers=TIERS, band_tier=BAND_TIER, band=BAND, own_ring=OWN_RING, wires=tuple(WIRES.items()),
        devices=tuple((role, kind, group is not None) for role, (kind, group, _) in ROLES.items()),
        capacitors=tuple(CAPACITORS), resistors=tuple(RESISTORS), supplies=SUPPLIES, ports=PORTS,
        instances=netlist.instances(TEMPLATE), template=TEMPLATE.name)


def sizes(record, source="record"):
    """The sizes in nm that the floorplan reads, from a record that passes the field check."""
    check(record, source)
    kit = get_kit(record["kit"], source)
    devices = {}
    for role, device in record["devices"].items():
        fingers = device["ng"] * device["m"]
        devices[role] = (device["kind"], round(device["w_um"] * 1000) // device["ng"], round(device["l_um"] * 1000),
                         fingers)
    capacitors = {role: (round(capacitor["w_um"] * 1000), round(capacitor["l_um"] * 1000))
                  for role, capacitor in record["capacitors"].items()}
    resistors = {role: (round(resistor["w_um"] * 1000), round(resistor["l_um"] * 1000), resistor["segments"])
                 for role, resistor in record["resistors"].items()}
    return planner.Sizes(kit.NAME, devices, capacitors, resistors)


def floorplan(record, source="record"):
    """The tia_ota block's bounding box, blocks, shares and wire estimates for a record (a table, as loaded)."""
    return planner.floorplan(data(), sizes(record, source))


def counts():
    """How many instances of each (card, role) the template places, as drylo.netlist.render counts them."""
    return dict(Counter((card, role) for _, card, role, _, _ in data().instances))


# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------
# The signed-off cells of designs/cells.json that hold the record's blocks
CELLS = {
    # cell                 role of its block
    "tier_n":             "tail",
    "miller_pair":        "miller",
    "sense_pair":         "sense",
    "input_pair_rows":    "input_pair",
    "load_steered_rows":  "load_steered",
}


def record_cells(record, source="record"):
    """The cells that hold a record's blocks, as the generators draw them."""
    measured = sizes(record, source)
    return {cell: planner.block_cell(data(), measured, role) for cell, role in CELLS.items()}
