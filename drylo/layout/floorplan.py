# ---------------------------------------------------------------------------
# floorplan.py: the tia_ota block's bounding box, planned without drawing
# ---------------------------------------------------------------------------
# The plan is mirrored about the centre line x = 0 and stacks the tiers of
# TIERS from the bottom up. It is computed in whole nanometres from the row
# generators' own geometry and the kit's rules, without KLayout or files, so
# that every trial of a sizing study can afford it.
#
# An odd unit count a side can't be drawn about a common centroid; such a row
# is planned at the same length and marked in its block's text.
#
# Spacings and the rules that set them
#   beside blocks      rule_gap: NW.b, NW.b1, NW.f less pSD.c1, pSD.b
#   between tiers      that rule, or a Metal4 channel of one track pitch for
#                      each net that crosses the tier, whichever is larger
#   cap_cmim plates    M5.f, which keeps MIM.b and TM1.b
#   rppd segments      Sal.b
#
# A net's wire is its Metal2 tracks in the rows plus the half perimeter of the
# smallest box that reaches its pins and, for a port, the block's edge.
import functools
import re
from dataclasses import dataclass, field
from types import MappingProxyType
from typing import NamedTuple

from drylo.errors import DryloError
from drylo.kits import get_kit
from drylo.layout import guard, row

# Bottom to top. A sided tier lists side A's blocks from the centre line outwards.
TIERS = (
    ("shared", ("tail", "error_tail", "bias_sink", "cascode_bias_n")),
    ("shared", ("error_pair", "class_ab_sink", "replica_output_n", "replica_floating_n")),
    ("shared", ("sink", "cascode_n")),
    ("shared", ("output_n",)),
    ("sided",  ("floating_n", "nulling")),
    ("sided",  ("floating_p", "sense")),
    ("shared", ("output_p",)),
    ("shared", ("cascode_p", "input_pair")),
    ("shared", ("load_steered", "load_fixed")),
    ("shared", ("bias_source", "cascode_bias_p", "class_ab_source", "replica_output_p", "replica_floating_p",
                "error_load")),
)
MIM_COLUMN = ("miller", "sense_lead")       # capacitor roles, bottom to top in each side's column

# Wire estimates, side A: the nets whose lengths are summed
WIRES = {
    "output":      ("OUTP",),               # output drains, nulling and sense resistors, sense capacitor, port
    "first_stage": ("GPA", "GNA"),          # floating pair, cascode drains, output gates, Miller plate
    "folding":     ("FA",),                 # load drains, pair drain, cascode source
}
SUPPLIES = ("VDD", "VSS")
TOPOLOGY = "tia_ota"
CMIM_HOLDS = "{}: cap_cmim {:g} x {:g} um over the devices"
CARD = re.compile(r"^X(\w+)\s+(.*?)\s*@(device|capacitor|resistor) (\w+)\s*$")


# ---------------------------------------------------------------------------
# Result
# ---------------------------------------------------------------------------
class Block(NamedTuple):
    """One placed block; x and y are its lower left corner, in um from the box's."""
    name: str
    x_um: float
    y_um: float
    width_um: float
    height_um: float
    holds: str


@dataclass(frozen=True)
class Floorplan:
    """The bounding box in um and um2, the wire estimates in um, and the placed blocks."""
    width_um: float
    height_um: float
    area_um2: float
    wires_um: MappingProxyType = field(hash=False)     # output, first_stage, folding; one side each
    placed_nm: tuple = field(repr=False)                # (name, box in nm from the box's corner, holds unformatted)

    @functools.cached_property
    def blocks(self):
        """The placed blocks, made when first asked for: a study reads the box and the wires only."""
        return tuple(Block(name, x0 / 1000, y0 / 1000, (x1 - x0) / 1000, (y1 - y0) / 1000, text.format(*values))
                     for name, (x0, y0, x1, y1), (text, values) in self.placed_nm)


# ---------------------------------------------------------------------------
# Rules
# ---------------------------------------------------------------------------
def rule_gap(kit, face, other):
    """Least space between two blocks by their outer layers: (ptap or ntap, ring net) or (rppd, '')."""
    kinds = {face[0], other[0]}
    if kinds == {"ntap"}:
        return kit.NWELL_SPACE if face[1] == other[1] else kit.NWELL_SPACE_OTHER_NET    # NW.b, NW.b1
    if kinds == {"ntap", "ptap"}:
        return kit.NWELL_TO_PTAP - guard.margin(kit, "ptap")                             # NW.f less pSD.c1
    return kit.PSD_SPACE                                                                 # pSD.b


def mim_gap(kit):
    """Space between cap_cmim Metal5 plates: M5.f, and enough for MIM.b and TM1.b between their plates."""
    topmetal_beyond_mim = kit.TOPVIA1_IN_TM1 - kit.MIM_OVER_TOPVIA1
    return max(kit.M5_WIDE_SPACE, kit.MIM_SPACE - 2 * kit.MIM_IN_METAL5,
               kit.TM1_SPACE - 2 * (kit.MIM_IN_METAL5 - topmetal_beyond_mim))


def rppd_head(kit):
    """An rppd segment's box beyond its body at each end: Rppd.c, the contact, Cnt.d and Rppd.b."""
    return kit.RPPD_SALBLOCK_TO_CONT + kit.CONT_SIZE + kit.CONT_IN_GATE + kit.RPPD_PSD_ENCLOSURE


def rppd_width(kit, w, segments):
    """An rppd string's width: segments with their SalBlock (Sal.c) each side, Sal.b apart."""
    return segments * (w + 2 * kit.SALBLOCK_OVER_POLY) + (segments - 1) * kit.SALBLOCK_SPACE


def cmim_side(kit, side):
    return side + 2 * kit.MIM_IN_METAL5


def _up(value, grid):
    return -(-value // grid) * grid


# ---------------------------------------------------------------------------
# Template
# ---------------------------------------------------------------------------
@dataclass(frozen=True, eq=False)          # one of each, kept by the skeleton: hashed by identity
class _Spec:
    name: str
    card: str           # row or resistor
    role: str
    side: str           # A, B, or empty for a block that serves both
    style: str          # rows: pair, mirror or units
    face: tuple         # (ptap or ntap, ring net), or (rppd, '')
    instances: int
    nets: frozenset
    ends: tuple         # resistor: first and last node
    wired: bool         # holds a net of WIRES
    holds: str          # what it holds, to be formatted with its sizes
    row: object         # rows: its tracks and ring, as row.Row without units


@dataclass(frozen=True)
class _Tier:
    sided: bool
    specs: tuple        # shared blocks left to right; sided: A's from the centre out, then B's
    gaps: tuple         # between neighbours in specs order; sided: A's, and the centre gap first
    above: int          # to the next tier


@dataclass(frozen=True)
class _Skeleton:
    tiers: tuple
    counts: dict
    ports: dict         # net: side of the edge where its port leaves
    capacitors: dict    # (role, side): plus and minus nets


def _instances(tia_ota, netlist):
    """(name, card, role, nets, side) of each template instance, in template order."""
    import jinja2

    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(netlist.TEMPLATES),
                                     undefined=jinja2.StrictUndefined)
    try:
        text = environment.get_template(tia_ota.TEMPLATE).render(
            source="floorplan", device=lambda role: f"@device {role}",
            capacitor=lambda name, role, plus, minus: f"X{name} {plus} {minus} @capacitor {role}",
            resistor=lambda name, role, first, last: f"X{name} {first} {last} @resistor {role}")
    except jinja2.TemplateError as error:
        raise DryloError(tia_ota.TEMPLATE, "template", f"does not render ({error})") from None
    found = []
    for line in text.splitlines():
        match = CARD.match(line)
        if match:
            name, nets, card, role = match.groups()
            found.append([name, card, role, tuple(nets.split()), ""])
    # A role's two instances whose names differ only in a last A or B are its sides.
    names = {(item[2], item[0]) for item in found}
    for item in found:
        name, role = item[0], item[2]
        if name[-1] in "AB" and (role, name[:-1] + ("B" if name[-1] == "A" else "A")) in names:
            item[4] = name[-1]
    return [tuple(item) for item in found]


def _row_spec(tia_ota, name, role, side, members):
    kind, group, _ = tia_ota.ROLES[role]
    bulks = {nets[3] for _, _, _, nets, _ in members}
    if len(bulks) != 1:
        raise DryloError(tia_ota.TEMPLATE, role, f"bulks {', '.join(sorted(bulks))}; expected one ring net a block")
    face = ("ptap" if kind == "nmos" else "ntap", bulks.pop())
    drains, gates, sources = ([nets[index] for _, _, _, nets, _ in members] for index in range(3))
    if group is not None:
        if [item[4] for item in members] != ["A", "B"]:
            raise DryloError(tia_ota.TEMPLATE, role, "expected one instance a side, A then B, for a matched row")
        style = "mirror" if gates[0] == gates[1] else "pair"
        if style == "mirror":           # as mirror.row: the gate above, the drains below
            top, bottom = (gates[0],), tuple(drains)
        else:                           # as pair.row: each side's gate and drain on opposite sides
            top, bottom = (drains[0], gates[1]), (drains[1], gates[0])
    else:
        style = "units"
        top, bottom = tuple(dict.fromkeys(gates)), tuple(dict.fromkeys(drains))
    top += tuple(net for net in dict.fromkeys(sources) if net != sources[0])
    nets = frozenset(net for _, _, _, item, _ in members for net in item)
    count = "{} a side" if style != "units" else "{}"
    holds = (f"{role}: {count} {kind} units {{:g}} x {{:g}} um, {style} row with 2 dummies{{}}, "
             f"{face[0]} ring on {face[1]}")
    the_row = row.Row(name, "", {}, sources[0], top, bottom, face[0], face[1], ())
    return _Spec(name, "row", role, side, style, face, len(members), nets, (), _wired(nets), holds, the_row)


def _resistor_spec(name, role, side, nets):
    return _Spec(name, "resistor", role, side, "", ("rppd", ""), 1, frozenset(nets), nets, _wired(nets),
                 f"{role}: rppd string of {{}} segment(s) {{:g}} x {{:g}} um", None)


def _wired(nets):
    return any(net in nets for names in WIRES.values() for net in names)


def _specs(tia_ota, instances, role, sided):
    members = [item for item in instances if item[2] == role]
    if not members:
        raise DryloError(tia_ota.TEMPLATE, role, "not placed by the template; expected by the floorplan")
    card = members[0][1]
    if not sided:
        if card == "device":
            return [_row_spec(tia_ota, role, role, "", members)]
        return [_resistor_spec(f"{role} {item[0]}", role, "", item[3]) for item in members]
    specs = []
    for side in "AB":
        own = [item for item in members if item[4] == side]
        if len(own) != len(members) // 2 or len(members) % 2:
            raise DryloError(tia_ota.TEMPLATE, role, "expected as many instances on side A as on side B")
        if card == "device":
            specs.append(_row_spec(tia_ota, f"{role} {side}", role, side, own))
        else:
            (item,) = own
            specs.append(_resistor_spec(f"{role} {side}", role, side, item[3]))
    return specs


@functools.cache
def _skeleton(kit_name):
    """Blocks, gaps and channels: they follow the template alone, so are read once."""
    # imported here, for the topology may import this module
    from drylo import netlist
    from drylo.topologies import tia_ota

    kit = get_kit(kit_name)
    instances = _instances(tia_ota, netlist)
    counts = {}
    for _, card, role, _, _ in instances:
        counts[card, role] = counts.get((card, role), 0) + 1
    placed = [role for _, roles in TIERS for role in roles] + list(MIM_COLUMN)
    for table, card in ((tia_ota.ROLES, "device"), (tia_ota.CAPACITORS, "capacitor"), (tia_ota.RESISTORS, "resistor")):
        for role in table:
            if placed.count(role) != 1:
                raise DryloError("floorplan", role, f"placed {placed.count(role)} times; expected once")
    for role in MIM_COLUMN:
        if [item[4] for item in instances if item[2] == role] != ["A", "B"]:
            raise DryloError(tia_ota.TEMPLATE, role, "expected one capacitor a side, A then B")

    # specs and the nets of each tier
    built, tier_nets = [], []
    for kind, roles in TIERS:
        specs = [spec for role in roles for spec in _specs(tia_ota, instances, role, kind == "sided")]
        if kind == "sided":
            specs = [spec for spec in specs if spec.side == "A"] + [spec for spec in specs if spec.side == "B"]
            half = len(specs) // 2
            gaps = [rule_gap(kit, specs[0].face, specs[half].face)]
            gaps += [rule_gap(kit, a.face, b.face) for a, b in zip(specs[:half], specs[1:half])]
        else:
            gaps = [rule_gap(kit, a.face, b.face) for a, b in zip(specs, specs[1:])]
        built.append((kind == "sided", tuple(specs), tuple(gaps)))
        tier_nets.append({net for spec in specs for net in spec.nets} - set(SUPPLIES))

    tiers = []
    for index, (sided, specs, gaps) in enumerate(built):
        above = 0
        if index + 1 < len(built):
            below_nets = set().union(*tier_nets[:index + 1])
            above_nets = set().union(*tier_nets[index + 1:])
            leaving = (tier_nets[index] | tier_nets[index + 1]) & below_nets & above_nets
            channel = len(leaving) * row.TRACK_PITCH
            rules = max(rule_gap(kit, a.face, b.face) for a in specs for b in built[index + 1][1])
            above = max(rules, channel)
        tiers.append(_Tier(sided, specs, gaps, above))

    ports = {}
    for nets in WIRES.values():
        for net in nets:
            sides = {item[4] for item in instances if net in item[3]}
            if not sides:
                raise DryloError(tia_ota.TEMPLATE, net, "no instance on this net; expected by the wire estimates")
            if net in tia_ota.PORTS and len(sides) == 1 and sides != {""}:
                ports[net] = sides.pop()
    capacitors = {(role, side): nets for _, card, role, nets, side in instances if card == "capacitor"}
    return _Skeleton(tuple(tiers), counts, ports, capacitors)


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------
def _sizes(record, source):
    """The kit and the sizes in nm that the floorplan reads, from a record that the topology checks."""
    from drylo.topologies import tia_ota

    tia_ota.check(record, source)
    kit = get_kit(record["kit"], source)
    devices = {}
    for role, device in record["devices"].items():
        units = device["ng"] * device["m"]
        devices[role] = (device["kind"], round(device["w_um"] * 1000) // device["ng"], round(device["l_um"] * 1000),
                         units)
    capacitors = {role: (round(capacitor["w_um"] * 1000), round(capacitor["l_um"] * 1000))
                  for role, capacitor in record["capacitors"].items()}
    resistors = {role: (round(resistor["w_um"] * 1000), round(resistor["l_um"] * 1000), resistor["segments"])
                 for role, resistor in record["resistors"].items()}
    return kit, devices, capacitors, resistors


# ---------------------------------------------------------------------------
# Blocks
# ---------------------------------------------------------------------------
# A shape is (width, height, holds, pins), its pins (net, x0, x1, y0, y1, drawn
# length) from its lower left corner; in a sided tier x runs from the centre out.
def row_length(style, units):
    """Units in a row with a dummy at each end: 2 u + 2 for u a side of a pair or mirror row."""
    return units + 2 if style == "units" else 2 * units + 2


@functools.lru_cache(maxsize=1 << 12)
def _unit(kit, kind, finger, l):
    """Pitch, height and width of the unit that the PCell draws (row.planned_device); no narrower than a row takes."""
    device = row.planned_device(kit, kind, max(finger, row.narrowest_unit(kit)), l)
    activ = device["activ"]
    return row.unit_pitch(kit, device), activ[3] - activ[1], activ[2] - activ[0]


@functools.lru_cache(maxsize=1 << 12)
def _row_shape(kit, spec, device):
    """A row's shape, from row.frame as row.outline makes it. A study meets its sizes again and again."""
    kind, finger, l, units = device
    per_row = units if spec.style != "units" else units * spec.instances
    plan = row.frame(kit, spec.row, row_length(spec.style, per_row), *_unit(kit, kind, finger, l))
    x0, y0, x1, y1 = plan["box"]
    pins = ()
    if spec.wired:
        left, right = plan["outer"][0] - x0, plan["outer"][2] - x0
        pins = tuple((net, left, right, y - y0, y - y0, right - left) for (_, net), y in plan["tracks"].items())
    odd = ", odd: not common-centroid" if spec.style != "units" and units % 2 else ""
    return x1 - x0, y1 - y0, (spec.holds, (per_row, finger / 1000, l / 1000, odd)), pins


def _resistor_shape(kit, spec, resistor):
    w, l, segments = resistor
    head = rppd_head(kit)
    width, height = rppd_width(kit, w, segments), l + 2 * head
    pitch = w + 2 * kit.SALBLOCK_OVER_POLY + kit.SALBLOCK_SPACE
    last = (segments - 1) * pitch
    last_y = (height - head, height) if segments % 2 else (0, head)
    pins = ((spec.ends[0], 0, pitch - kit.SALBLOCK_SPACE, 0, head, 0),
            (spec.ends[1], last, last + pitch - kit.SALBLOCK_SPACE, *last_y, 0))
    return width, height, (spec.holds, (segments, w / 1000, l / 1000)), pins


# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
def floorplan(record, source="record"):
    """The tia_ota block's bounding box, blocks and wire estimates for a record (a table, as loaded)."""
    kit, devices, capacitors, resistors = _sizes(record, source)
    skeleton = _skeleton(kit.NAME)
    grid = kit.GRID

    placed = []         # (name, box, holds)
    pins = {net: [] for nets in WIRES.values() for net in nets}
    y = 0
    for tier in skeleton.tiers:
        shapes = [_row_shape(kit, spec, devices[spec.role]) if spec.card == "row"
                  else _resistor_shape(kit, spec, resistors[spec.role]) for spec in tier.specs]
        height = max(shape[1] for shape in shapes)
        if tier.sided:
            half = len(shapes) // 2
            x = _up(tier.gaps[0], 2 * grid) // 2
            spots = []
            for index in range(half):
                spots += [(index, -x, -1), (half + index, x, 1)]
                if index + 1 < half:
                    x += shapes[index][0] + tier.gaps[index + 1]
        else:
            x = -((sum(shape[0] for shape in shapes) + sum(tier.gaps)) // 2 // grid * grid)
            spots = []
            for index, shape in enumerate(shapes):
                spots.append((index, x, 1))
                x += shape[0] + (tier.gaps[index] if index < len(tier.gaps) else 0)
        for index, x, direction in spots:
            width, block_height, holds, block_pins = shapes[index]
            bottom = y + (height - block_height) // 2 // grid * grid
            left = x if direction > 0 else x - width
            placed.append((tier.specs[index].name, (left, bottom, left + width, bottom + block_height), holds))
            for net, px0, px1, py0, py1, length in block_pins:
                if net in pins:
                    a, b = (x + px0, x + px1) if direction > 0 else (x - px1, x - px0)
                    pins[net].append((a, b, bottom + py0, bottom + py1, length))
        y += height + tier.above

    devices_box = (min(p[1][0] for p in placed), min(p[1][1] for p in placed),
                   max(p[1][2] for p in placed), max(p[1][3] for p in placed))

    # MIM columns over the devices, centred on them
    gap = mim_gap(kit)
    sides = [(cmim_side(kit, capacitors[role][0]), cmim_side(kit, capacitors[role][1])) for role in MIM_COLUMN]
    column_width = max(w for w, _ in sides)
    column_height = sum(h for _, h in sides) + gap * (len(sides) - 1)
    y = (devices_box[1] + devices_box[3] - column_height) // 2 // grid * grid
    middle = _up(gap, 2 * grid) // 2
    mim_box = (-middle - column_width, y, middle + column_width, y + column_height)
    for role, (w, h) in zip(MIM_COLUMN, sides):
        holds = (CMIM_HOLDS, (role, capacitors[role][0] / 1000, capacitors[role][1] / 1000))
        for side, x0, x1 in (("A", -middle - w, -middle), ("B", middle, middle + w)):
            placed.append((f"{role} {side}", (x0, y, x1, y + h), holds))
            for net in skeleton.capacitors[role, side]:
                if net in pins:
                    pins[net].append((x0, x1, y, y + h, 0))
        y += h + gap

    box = (min(devices_box[0], mim_box[0]), min(devices_box[1], mim_box[1]),
           max(devices_box[2], mim_box[2]), max(devices_box[3], mim_box[3]))

    # wires: drawn tracks and the half perimeter that reaches every pin
    for net, side in skeleton.ports.items():
        edge = box[0] if side == "A" else box[2]
        pins[net].append((edge, edge, box[1], box[3], 0))
    wires = {}
    for name, nets in WIRES.items():
        total = 0
        for net in nets:
            found = pins[net]
            total += (sum(pin[4] for pin in found)
                      + max(0, max(pin[0] for pin in found) - min(pin[1] for pin in found))
                      + max(0, max(pin[2] for pin in found) - min(pin[3] for pin in found)))
        wires[name] = total / 1000

    x0, y0 = box[0], box[1]
    placed = tuple((name, (b[0] - x0, b[1] - y0, b[2] - x0, b[3] - y0), holds) for name, b, holds in placed)
    width, height = box[2] - x0, box[3] - y0
    return Floorplan(width / 1000, height / 1000, width * height / 1e6, MappingProxyType(wires), placed)


def counts():
    """How many instances of each (card, role) the template places, as drylo.netlist.render counts them."""
    from drylo.kits import ihp_sg13g2

    return dict(_skeleton(ihp_sg13g2.NAME).counts)


# ---------------------------------------------------------------------------
# Matched cells
# ---------------------------------------------------------------------------
def cell_box(kit, name, spec):
    """A cell's box in nm, planned as the tia_ota blocks are, without drawing."""
    from drylo.layout import cells

    return cells.box_of(kit, name, spec)
