# ---------------------------------------------------------------------------
# floorplan.py: a block's bounding box, planned without drawing
# ---------------------------------------------------------------------------
# The plan is mirrored about the centre line x = 0 and stacks a topology's
# tiers from the bottom up. It is computed in whole nanometres from the
# generators' own geometry and the kit's rules, without KLayout or files, so
# that every trial of a sizing study can afford it.
#
# In a tier, neighbouring blocks of one tie kind and net share one ring: the
# matched rows by their row outlines, the unmatched devices as the multi-finger
# devices of units.py. The roles that the topology names keep a ring of their
# own. A resistor pair is one block of resistors.py, and the capacitor pairs
# are cap_cmim arrays of caps.py in a band over the tiers that stands on the
# bottom of the band's tier, or lower where the tiers end below its top.
#
# An odd unit count a side can't be drawn about a common centroid; such a row
# is planned at the same length and marked in its block's text.
#
# Spacings and the rules that set them
#   beside blocks      rule_gap: NW.b, NW.b1, NW.f less pSD.c1, pSD.b
#   between tiers      that rule, or a channel of one track pitch for each
#                      net that goes on from the tier below to a higher tier
#                      and for each net that reaches the tier above from one
#                      not next to it, whichever is larger; a net passes the
#                      tiers between on Metal4 or in a lane beside the MIM, so
#                      that the channel follows the template alone
#   beside the MIM     a Metal4 lane of one track pitch for each signal net
#                      whose tiers lie on both sides of a tier edge under it
#
# Every signal port leaves for the left or right edge of the box, where its
# pin stands. Its way runs on its own track through the tier that holds it
# where no block of that tier stands between, and else on a track of its own
# in the channel above that tier. Where a pin lies beside the MIM band, the
# edge stands one track pitch beyond the band's lanes, so that no MIM or
# lane covers the pin.
#
# A net's wire is its Metal2 tracks in the rows plus the half perimeter of the
# smallest box that reaches its pins and, for a port, its pin at the edge.
import dataclasses
import functools
import itertools
import math
from dataclasses import dataclass, field
from types import MappingProxyType
from typing import NamedTuple

from drylo.errors import DryloError
from drylo.kits import get_kit
from drylo.layout import caps, cells, fingers, guard, resistors, row, units

CAP_SPLITS      = ((8, 4), (4, 4), (2, 2))  # cap_cmim units a side and columns of the pair's array
CAP_LEAST_SPLIT = 10000                     # nm, the least unit side of a split but the last
LEAST_FINGER    = 1000                      # nm, the narrowest finger that units.py draws

# Area shares, in the order printed
SHARES = ("gates", "diffusion and contacts", "dummies", "rings and well spacing", "tracks in the blocks",
          "routing channels", "resistor strings", "spacing", "unfilled", "MIM beyond the rows",
          "MIM lanes and port pins")
IN_BLOCKS = {"routing channels": "tracks in the blocks"}      # a generator's bands of tracks


# ---------------------------------------------------------------------------
# Topology and sizes
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Topology:
    """A topology's floorplan data as plain values; a study plans with one of these many times.

    tiers       (shared or sided, roles) from the bottom up; a sided tier lists
                side A's blocks from the centre line outwards, its resistor
                pair on the centre line
    band_tier   the tier on which the MIM band stands
    band        capacitor roles of the band's arrays, bottom to top; may be empty
    own_ring    roles that keep a ring of their own
    wires       (group, ((net, port side A or B, or "" inside), ...)) of the
                wire estimates, side A's nets
    devices     (role, nmos or pmos, matched) of every device role
    capacitors  capacitor roles
    resistors   resistor roles
    supplies    the positive supply and ground, in that order: the ring nets of
                the PMOS and NMOS blocks, which need no channel, lane or way
    ports       the block's ports in netlist order
    instances   (name, card, role, nets, side A, B or "") of the template
    template    the template's name, for messages
    """
    tiers: tuple
    band_tier: int
    band: tuple
    own_ring: tuple
    wires: tuple
    devices: tuple
    capacitors: tuple
    resistors: tuple
    supplies: tuple
    ports: tuple
    instances: tuple
    template: str

    @functools.cached_property
    def frame(self):
        """The data with the band on tier 0: the skeleton doesn't read the band's tier, so a search that moves
        the band finds its skeleton made."""
        return dataclasses.replace(self, band_tier=0) if self.band_tier else self

    def __hash__(self):
        # hashed once: every trial of a study looks its skeleton up by it
        try:
            return self.__dict__["_hash"]
        except KeyError:
            value = hash(tuple(getattr(self, name) for name in self.__dataclass_fields__))
            self.__dict__["_hash"] = value
            return value


class Sizes(NamedTuple):
    """A record's sizes in nm: kit name; role: (kind, finger, l, fingers); role: (w, l); role: (w, l, segments)."""
    kit: str
    devices: dict
    capacitors: dict
    resistors: dict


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
    wires_um: MappingProxyType = field(hash=False)     # by the topology's wire groups; one side each
    placed_nm: tuple = field(repr=False)                # (name, box in nm from the box's corner, holds unformatted)
    shares_nm2: MappingProxyType = field(hash=False, repr=False, default_factory=lambda: MappingProxyType({}))
    lanes: int = 0                                      # Metal4 lanes beside the MIM band
    tiers_nm: tuple = field(default=(), repr=False)     # (height, width, tallest block, channel above, its tracks)
    band_nm: tuple = field(default=(), repr=False)      # the MIM band: width, height, bottom
    ports_nm: tuple = field(default=(), repr=False)     # (port, left or right edge, y of its pin, tier, in channel)

    @functools.cached_property
    def blocks(self):
        """The placed blocks, made when first asked for: a study reads the box and the wires only."""
        return tuple(Block(name, x0 / 1000, y0 / 1000, (x1 - x0) / 1000, (y1 - y0) / 1000, text.format(*values))
                     for name, (x0, y0, x1, y1), (text, values) in self.placed_nm)

    @property
    def shares_um2(self):
        return {name: self.shares_nm2.get(name, 0) / 1e6 for name in SHARES}


# ---------------------------------------------------------------------------
# Rules
# ---------------------------------------------------------------------------
def rule_gap(kit, face, other):
    """Least space between two blocks by their outer layers: (ptap or ntap, ring net)."""
    kinds = {face[0], other[0]}
    if kinds == {"ntap"}:
        return kit.NWELL_SPACE if face[1] == other[1] else kit.NWELL_SPACE_OTHER_NET    # NW.b, NW.b1
    if kinds == {"ntap", "ptap"}:
        return kit.NWELL_TO_PTAP - guard.margin(kit, "ptap")                             # NW.f less pSD.c1
    return kit.PSD_SPACE                                                                 # pSD.b


def mim_gap(kit):
    """Space between two cap_cmim arrays: TM1.b, since a TopMetal1 strap may run along an array's edge,
    which also keeps M5.f and MIM.b."""
    return max(kit.TM1_SPACE, kit.M5_WIDE_SPACE, kit.MIM_SPACE)


def ring_margin(kit, ring):
    """From a ring's inner edge to the edge of its block: the tie and its implant or well."""
    return guard.ring_width(kit) + guard.margin(kit, ring)


def _up(value, grid):
    return -(-value // grid) * grid


# ---------------------------------------------------------------------------
# Template
# ---------------------------------------------------------------------------
@dataclass(frozen=True, eq=False)          # one of each, kept by the skeleton: hashed by identity
class _Spec:
    name: str
    card: str           # row, units or resistor
    role: str
    side: str           # A, B, or empty for a block that serves both
    style: str          # rows: pair or mirror
    face: tuple         # (ptap or ntap, ring net)
    instances: tuple    # units: (name, d, g, s, b) of each instance
    nets: frozenset
    wired: bool         # holds a net of the wire estimates or a signal port, whose pins the plan reads
    holds: str          # what it holds, to be formatted with its sizes
    row: object         # rows: its tracks and ring, as row.Row without units


@dataclass(frozen=True)
class _Group:
    specs: tuple        # left to right, or from the centre out
    face: tuple         # (ptap or ntap, ring net) of its first ring
    end: tuple          # of its last ring: a foreign-bulk well stands at the end
    own: bool           # a block of its own: the input pair, a resistor pair, foreign-bulk devices


@dataclass(frozen=True)
class _Tier:
    sided: bool
    groups: tuple       # shared: left to right; sided: A's from the centre out, the centre block first
    centre: object      # sided: the resistor pair's group on the centre line, or None
    gaps: tuple         # between neighbours in groups order; sided: the centre gap first
    above: int          # least space to the next tier by the rules


@dataclass(frozen=True)
class _Skeleton:
    tiers: tuple
    ports: dict         # signal port: (side it prefers, A, B or "", indices of the tiers that hold it)
    capacitors: dict    # role: nets of both sides
    net_tiers: dict     # signal net: indices of the tiers that hold it
    jogs: tuple         # tracks in the channel above each tier


def _face(kind, bulk):
    return ("ptap" if kind == "nmos" else "ntap", bulk)


def _row_spec(topology, kinds, wired, role, members):
    kind = kinds[role]
    bulks = {nets[3] for _, _, _, nets, _ in members}
    if len(bulks) != 1:
        raise DryloError(topology.template, role, f"bulks {', '.join(sorted(bulks))}; expected one ring net a row")
    face = _face(kind, bulks.pop())
    drains, gates, sources = ([nets[index] for _, _, _, nets, _ in members] for index in range(3))
    if [item[4] for item in members] != ["A", "B"]:
        raise DryloError(topology.template, role, "expected one instance a side, A then B, for a matched row")
    style = "mirror" if gates[0] == gates[1] else "pair"
    if style == "mirror":           # as mirror.row: the gate above, the drains below
        top, bottom = (gates[0],), tuple(drains)
    else:                           # as pair.row: each side's gate and drain on opposite sides
        top, bottom = (drains[0], gates[1]), (drains[1], gates[0])
    top += tuple(net for net in dict.fromkeys(sources) if net != sources[0])
    nets = frozenset(net for _, _, _, item, _ in members for net in item)
    holds = (f"{role}: {{}} a side {kind} units {{:g}} x {{:g}} um, {style} row with 2 dummies{{}}, "
             f"{face[0]} ring on {face[1]}")
    the_row = row.Row(role, "", {}, sources[0], top, bottom, face[0], face[1], ())
    # A row whose two sides have one source net can stand on one diffusion (fingers.py).
    shared = (sources[0],) if sources[0] == sources[1] else ()
    return _Spec(role, "row", role, "", style, face, shared, nets, bool(nets & wired), holds, the_row)


def _units_spec(kinds, supplies, wired, name, role, side, members):
    kind = kinds[role]
    instances = tuple((item[0], *item[3]) for item in members)
    face = _face(kind, supplies[1] if kind == "nmos" else supplies[0])
    nets = frozenset(net for item in instances for net in item[1:])
    holds = f"{role}: {{}} x {kind} of {{}} fingers {{:g}} x {{:g}} um, multi-finger"
    return _Spec(name, "units", role, side, "", face, instances, nets, bool(nets & wired), holds, None)


def _resistor_spec(supplies, wired, role, members):
    if [item[4] for item in members] != ["A", "B"]:
        raise DryloError("template", role, "expected one resistor a side, A then B")
    ends = tuple(item[3] for item in members)
    nets = frozenset(net for pair in ends for net in pair)
    joined = ends[0][1] == ends[1][1]
    holds = f"{role}: rppd pair of {{}} segment(s) a side {{:g}} x {{:g}} um, interleaved"
    return _Spec(role, "resistor", role, "", "joined" if joined else "", ("ptap", supplies[1]), ends, nets,
                 bool(nets & wired), holds, None)


def _specs(topology, kinds, matched, wired, role, sided):
    """A role's specs: one row or units block, or one a side in a sided tier; a resistor pair is one."""
    members = [item for item in topology.instances if item[2] == role]
    if not members:
        raise DryloError(topology.template, role, "not placed by the template; expected by the floorplan")
    card = members[0][1]
    if card == "resistor":
        return [_resistor_spec(topology.supplies, wired, role, members)]
    if role in matched:
        if sided:
            raise DryloError("floorplan", role, "a matched row is placed in a sided tier; expected a shared tier")
        return [_row_spec(topology, kinds, wired, role, members)]
    if not sided:
        return [_units_spec(kinds, topology.supplies, wired, role, role, "", members)]
    specs = []
    for side in "AB":
        own = [item for item in members if item[4] == side]
        if len(own) != len(members) // 2 or len(members) % 2:
            raise DryloError(topology.template, role, "expected as many instances on side A as on side B")
        specs.append(_units_spec(kinds, topology.supplies, wired, f"{role} {side}", role, side, own))
    return specs


def _signal_ports(topology):
    return frozenset(topology.ports) - frozenset(topology.supplies)


def _foreign(spec):
    """Bulk nets of a units block's devices that are not its ring's, in the order units.py places them."""
    return tuple(dict.fromkeys(item[4] for item in spec.instances if item[4] != spec.face[1]))


def _groups(specs, own_ring):
    """Neighbours of one tie kind and net share a ring; the roles of `own_ring`, resistor pairs and devices
    with a foreign bulk stand alone, the last in wells of their own at the end of their block."""
    groups = []
    for spec in specs:
        foreign = _foreign(spec) if spec.card == "units" else ()
        own = spec.card == "resistor" or spec.role in own_ring or bool(foreign)
        if groups and not own and not groups[-1].own and groups[-1].face == spec.face:
            groups[-1] = _Group(groups[-1].specs + (spec,), spec.face, spec.face, False)
            continue
        face = spec.face
        if foreign and len(foreign) == len({item[0] for item in spec.instances}):
            face = (spec.face[0], foreign[0])
        end = (spec.face[0], foreign[-1]) if foreign else spec.face
        groups.append(_Group((spec,), face, end, own))
    return groups


@functools.lru_cache(maxsize=1 << 6)
def _skeleton(topology, kit_name):
    """Blocks, gaps and channels: they follow the topology's data alone, so are made once for it."""
    kit = get_kit(kit_name)
    instances = topology.instances
    placed = [role for _, roles in topology.tiers for role in roles] + list(topology.band)
    roles = [role for role, _, _ in topology.devices] + list(topology.capacitors) + list(topology.resistors)
    for role in roles:
        if placed.count(role) != 1:
            raise DryloError("floorplan", role, f"placed {placed.count(role)} times; expected once")
    for role in placed:
        if role not in roles:
            raise DryloError("floorplan", role, "placed, but not a device, capacitor or resistor role of the topology")
    for role in topology.band:
        if [item[4] for item in instances if item[2] == role] != ["A", "B"]:
            raise DryloError(topology.template, role, "expected one capacitor a side, A then B")

    # groups and the nets of each tier
    kinds = {name: kind for name, kind, _ in topology.devices}
    matched = {name for name, _, together in topology.devices if together}
    wired = frozenset(net for _, nets in topology.wires for net, _ in nets) | _signal_ports(topology)
    built, tier_nets = [], []
    for kind, roles in topology.tiers:
        sided = kind == "sided"
        specs = [spec for role in roles for spec in _specs(topology, kinds, matched, wired, role, sided)]
        centre = None
        if sided:
            centres = [spec for spec in specs if spec.card == "resistor"]
            if len(centres) > 1:
                raise DryloError("floorplan", centres[1].role, "a second centre block in one sided tier")
            centre = _Group((centres[0],), centres[0].face, centres[0].face, True) if centres else None
            groups = _groups([spec for spec in specs if spec.side == "A"], topology.own_ring)
            groups += _groups([spec for spec in specs if spec.side == "B"], topology.own_ring)
            half = len(groups) // 2
            inner = groups[0] if centre is None else centre
            gaps = [rule_gap(kit, inner.face, groups[half].face if centre is None else groups[0].face)]
            gaps += [rule_gap(kit, a.end, b.face) for a, b in zip(groups[:half], groups[1:half])]
        else:
            groups = _groups(specs, topology.own_ring)
            gaps = [rule_gap(kit, a.end, b.face) for a, b in zip(groups, groups[1:])]
        built.append((sided, tuple(groups), centre, tuple(gaps)))
        tier_nets.append({net for spec in specs for net in spec.nets} - set(topology.supplies))

    tiers = []
    for index, (sided, groups, centre, gaps) in enumerate(built):
        above = 0
        if index + 1 < len(built):
            faces = [face for group in groups for face in (group.face, group.end)] + (
                [centre.face] if centre else [])
            next_faces = [face for group in built[index + 1][1] for face in (group.face, group.end)] + (
                [built[index + 1][2].face] if built[index + 1][2] else [])
            above = max(rule_gap(kit, a, b) for a in faces for b in next_faces)
        tiers.append(_Tier(sided, groups, centre, gaps, above))

    for _, nets in topology.wires:
        for net, _ in nets:
            if not any(net in item[3] for item in instances):
                raise DryloError(topology.template, net, "no instance on this net; expected by the wire estimates")

    # ports: the side of the box each prefers, from the wire groups or from
    # the sides of the instances that hold it, and the tiers that hold it
    named = {net: side for _, nets in topology.wires for net, side in nets if side}
    ports = {}
    for net in [net for net in topology.ports if net in _signal_ports(topology)]:
        sides = {item[4] for item in instances if net in item[3]}
        side = named.get(net) or (sides.pop() if len(sides) == 1 and sides != {""} else "")
        held = sorted(index for index, nets in enumerate(tier_nets) if net in nets)
        if not held:
            raise DryloError(topology.template, net, "no block of a tier holds this port; expected one, for a "
                             "port's way to the box edge starts in a tier and a pin under the MIM band can't be "
                             "reached")
        ports[net] = (side, tuple(held))
    capacitors = {}
    for _, card, role, nets, side in instances:
        if card == "capacitor":
            capacitors.setdefault(role, []).append(nets)
    net_tiers = {}
    for index, nets in enumerate(tier_nets):
        for net in nets:
            net_tiers.setdefault(net, set()).add(index)
    # a track above each tier that a net leaves upwards, and one below each tier
    # that it reaches from a tier not next to it, which a net from a lane needs
    jogs = [0] * len(tiers)
    for found in net_tiers.values():
        found = sorted(found)
        for lower, upper in zip(found, found[1:]):
            jogs[lower] += 1
            if upper > lower + 1:
                jogs[upper - 1] += 1
    return _Skeleton(tuple(tiers), ports, {role: tuple(nets) for role, nets in capacitors.items()},
                     {net: frozenset(found) for net, found in net_tiers.items()}, tuple(jogs))


# ---------------------------------------------------------------------------
# Blocks
# ---------------------------------------------------------------------------
# A member is (width, height, holds, pins, shares): its content inside a ring,
# pins (net, x0, x1, y0, y1, drawn length) from its lower left corner.
def row_length(style, count):
    """Units in a row with a dummy at each end: 2 u + 2 for u a side of a pair or mirror row."""
    return count + 2 if style == "units" else 2 * count + 2


@functools.lru_cache(maxsize=1 << 12)
def _unit(kit, kind, finger, l):
    """Pitch, height and width of the unit that the PCell draws (row.planned_device); no narrower than a row takes."""
    device = row.planned_device(kit, kind, max(finger, row.narrowest_unit(kit)), l)
    activ = device["activ"]
    return row.unit_pitch(kit, device), activ[3] - activ[1], activ[2] - activ[0]


def _add(shares, name, value):
    shares[name] = shares.get(name, 0) + value


@functools.lru_cache(maxsize=1 << 12)
def _row_plan(kit, spec, device):
    """A matched row's frame: its ring's inner box and outer box, tracks and shares of the inner box."""
    kind, finger, l, count = device
    length = row_length(spec.style, count)
    pitch, height, width = _unit(kit, kind, finger, l)
    plan = row.frame(kit, spec.row, length, pitch, height, width)
    x0, y0, x1, y1 = plan["inner"]
    working = length - 2
    gate = max(finger, row.narrowest_unit(kit)) * l
    shares = {"gates": working * gate, "diffusion and contacts": working * (width * height - gate),
              "dummies": 2 * width * height}
    band = (x1 - x0) * height
    shares["routing channels"] = (x1 - x0) * (y1 - y0) - band
    shares["spacing"] = band - length * width * height
    odd = ", odd: not common-centroid" if count % 2 else ""
    holds = (spec.holds, (count, finger / 1000, l / 1000, odd))
    if spec.instances and finger >= LEAST_FINGER:
        shared = _shared_row_plan(kit, spec, device)
        if shared and shared[0]["inner"][2] - shared[0]["inner"][0] < x1 - x0:
            return shared
    return plan, shares, holds


def shared_row_cell(kit, spec, device):
    """The fingers.py row of a matched row on one diffusion, with units of 2 fingers where their count allows
    and of 1 where not; None where neither order keeps unlike drains apart."""
    kind, finger, l, count = device
    for fingers_ in (2, 1):
        if count % fingers_:
            continue
        units_ = count // fingers_
        sizes = {"units": units_} if spec.style == "pair" else {"inputs": units_, "outputs": units_}
        cell = {"kind": "finger_row", "style": spec.style, "w": finger, "l": l, "fingers": fingers_, **sizes}
        try:
            fingers.shared_row_plan(kit, fingers.row_of(spec.role, cell), kind, finger, l, fingers_)
        except DryloError:
            continue
        return cell
    return None


def _shared_row_plan(kit, spec, device):
    """The row on one diffusion, as fingers.py draws it, or None where it can't be drawn so. An odd unit
    count a side is planned at the next even count, which keeps the box growing with the count."""
    kind, finger, l, count = device
    cell = shared_row_cell(kit, spec, (kind, finger, l, count + count % 2))
    if cell is not None:
        fingers_ = cell["fingers"]
        model = fingers.row_of(spec.role, cell)
        plan = fingers.shared_row_plan(kit, model, kind, finger, l, fingers_)
        names = dict(zip(model.top + model.bottom, spec.row.top + spec.row.bottom))
        names[model.source] = spec.row.source
        tracks = {(side, names[net]): y for (side, net), y in plan["tracks"].items()}
        odd = f", odd: planned at {count + 1}" if count % 2 else ""
        holds = (f"{spec.role}: {{}} a side {kind} fingers {{:g}} x {{:g}} um, {spec.style} row on one "
                 f"diffusion, units of {fingers_} finger(s){odd}, {spec.face[0]} ring on {spec.face[1]}",
                 (count, finger / 1000, l / 1000))
        return dict(plan, tracks=tracks), dict(plan["shares"]), holds
    return None


def _row_member(kit, spec, device):
    plan, shares, holds = _row_plan(kit, spec, device)
    x0, y0, x1, y1 = plan["inner"]
    pins = ()
    if spec.wired:
        pins = tuple((net, 0, x1 - x0, y - y0, y - y0, x1 - x0) for (_, net), y in plan["tracks"].items())
    return x1 - x0, y1 - y0, holds, pins, shares


def units_cell(parts):
    """The units.py tier of unmatched devices, from (spec, sizes) of each role; a finger under 1 um is planned at 1 um."""
    spec = parts[0][0]
    devices = []
    for part, (kind, finger, l, fingers) in parts:
        devices += [{"name": name, "kind": kind, "w": max(finger, LEAST_FINGER), "l": l, "fingers": fingers,
                     "d": d, "g": g, "s": s, "b": b} for name, d, g, s, b in part.instances]
    return {"kind": "tier", "ring": spec.face[0], "ring_net": spec.face[1], "devices": devices}


def _units_holds(parts):
    text = "; ".join(spec.holds for spec, _ in parts)
    values = tuple(value for spec, (kind, finger, l, count) in parts
                   for value in (len(spec.instances), count, finger / 1000, l / 1000))
    return text, values


@functools.lru_cache(maxsize=1 << 12)
def _units_member(kit, parts):
    """Neighbouring unmatched devices as one units.py tier, without the ring that the group draws."""
    request = units_cell(parts)
    name = ", ".join(spec.name for spec, _ in parts)
    x0, y0, x1, y1 = units.box(kit, name, request)
    shares = dict(units.shares(kit, name, request))
    margin = ring_margin(kit, parts[0][0].face[0])
    shares.pop("rings and well spacing", None)
    width, height = x1 - x0 - 2 * margin, y1 - y0 - 2 * margin
    # what units.py counts as ring beyond its own tie (a foreign-bulk well) stays in the member
    inside = width * height - sum(shares.values())
    if inside:
        _add(shares, "rings and well spacing", inside)
    nets = sorted({net for spec, _ in parts if spec.wired for net in spec.nets})
    pins = _units_pins(units.plan(kit, request), nets, x0 + margin, y0 + margin, width)
    return name, (width, height, _units_holds(parts), pins, shares)


def _units_pins(layout, nets, x0, y0, width):
    """Pins of `nets` across a units.py tier from its corner (x0, y0): each on the tracks and local
    tracks that units.py gives it, and a net with neither, a ring net, at the middle."""
    pins = []
    for net in nets:
        heights = sorted({y for (_, name), y in layout["tracks"].items() if name == net}
                         | {device["local"][net] for device in layout["devices"] if net in device["local"]})
        for y in heights or [(layout["box"][1] + layout["box"][3]) // 2]:
            pins.append((net, 0, width, y - y0, y - y0, width))
    return tuple(pins)


def _group_block(kit, group, devices):
    """A ring group's box from its lower left corner, the members' places, pins and shares."""
    members, run = [], []
    for spec in group.specs + (None,):
        if spec is not None and spec.card == "units":
            run.append((spec, devices[spec.role]))
            continue
        if run:
            members.append(_units_member(kit, tuple(run)))
            run = []
        if spec is not None:
            members.append((spec.name, _row_member(kit, spec, devices[spec.role])))
    margin = ring_margin(kit, group.face[0])
    height = max(member[1] for _, member in members)
    x = margin
    placed, pins, shares = [], [], {}
    for name, (width, member_height, holds, member_pins, member_shares) in members:
        y = margin + (height - member_height) // 2 // kit.GRID * kit.GRID
        placed.append((name, (x, y, x + width, y + member_height), holds))
        pins += [(net, x + a, x + b, y + c, y + d, length) for net, a, b, c, d, length in member_pins]
        for name, value in member_shares.items():
            _add(shares, name, value)
        _add(shares, "spacing", (height - member_height) * width)
        x += width
    box = (0, 0, x + margin, height + 2 * margin)
    _add(shares, "rings and well spacing", box[2] * box[3] - (x - margin) * height)
    return box, placed, pins, shares


def _own_row_block(kit, spec, device):
    """A matched row in a ring of its own, as row.frame draws it."""
    plan, inner_shares, holds = _row_plan(kit, spec, device)
    x0, y0, x1, y1 = plan["box"]
    shares = dict(inner_shares)
    ix0, iy0, ix1, iy1 = plan["inner"]
    _add(shares, "rings and well spacing", (x1 - x0) * (y1 - y0) - (ix1 - ix0) * (iy1 - iy0))
    pins = []
    if spec.wired:
        left, right = plan["outer"][0] - x0, plan["outer"][2] - x0
        pins = [(net, left, right, y - y0, y - y0, right - left) for (_, net), y in plan["tracks"].items()]
    return (0, 0, x1 - x0, y1 - y0), [(spec.name, (0, 0, x1 - x0, y1 - y0), holds)], pins, shares


def resistor_cell(spec, resistor):
    w, l, segments = resistor
    return {"kind": "res_pair", "w": w, "l": l, "segments": segments, "joined": 1 if spec.style == "joined" else 0}


@functools.lru_cache(maxsize=1 << 10)
def _resistor_block(kit, spec, resistor):
    cell = resistor_cell(spec, resistor)
    x0, y0, x1, y1 = resistors.box(kit, spec.name, cell)
    shares = dict(resistors.shares(kit, spec.name, cell))
    box = (0, 0, x1 - x0, y1 - y0)
    w, l, segments = resistor
    holds = (spec.holds, (segments, w / 1000, l / 1000))
    middle = box[3] // 2
    pins = [(net, 0, box[2], middle, middle, 0) for net in sorted(spec.nets) if spec.wired]
    return box, [(spec.name, box, holds)], pins, shares


def capacitor_cell(kit, capacitor, joined):
    """A record's capacitor a side as equal units on the grid, as caps.py draws the pair: the first split of
    CAP_SPLITS whose unit side is CAP_LEAST_SPLIT or more, else the last. Smaller units add more edge than the
    value row's tolerance holds."""
    w, l = capacitor
    for units_, columns in CAP_SPLITS:
        unit_w, unit_l = (round(side / units_ ** 0.5 / kit.GRID) * kit.GRID for side in (w, l))
        if min(unit_w, unit_l) >= CAP_LEAST_SPLIT:
            break
    return {"kind": "cap_pair", "w": unit_w, "l": unit_l, "units": units_, "columns": columns,
            "joined": joined}


@functools.lru_cache(maxsize=1 << 10)
def _capacitor_array(kit, role, capacitor, joined):
    cell = capacitor_cell(kit, capacitor, joined)
    x0, y0, x1, y1 = caps.box(kit, role, cell)
    return x1 - x0, y1 - y0, cell


@functools.lru_cache(maxsize=1 << 12)
def _units_block(kit, spec, device):
    """Unmatched devices with a foreign bulk: the units.py tier itself, its wells at the end."""
    request = units_cell(((spec, device),))
    x0, y0, x1, y1 = units.box(kit, spec.name, request)
    box = (0, 0, x1 - x0, y1 - y0)
    holds = _units_holds(((spec, device),))
    pins = _units_pins(units.plan(kit, request), sorted(spec.nets), x0, y0, box[2]) if spec.wired else ()
    return box, [(spec.name, box, holds)], pins, dict(units.shares(kit, spec.name, request))


def _block(kit, group, devices, resistors_):
    spec = group.specs[0]
    if spec.card == "resistor":
        return _resistor_block(kit, spec, resistors_[spec.role])
    if spec.card == "units" and group.own:
        return _units_block(kit, spec, devices[spec.role])
    if group.own:
        return _own_row_block(kit, spec, devices[spec.role])
    return _group_block(kit, group, devices)


# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
def floorplan(topology, sizes):
    """The bounding box, blocks, shares and wire estimates of a topology's floorplan data at a record's sizes."""
    kit = get_kit(sizes.kit)
    devices, capacitors, resistors_ = sizes.devices, sizes.capacitors, sizes.resistors
    skeleton = _skeleton(topology.frame, kit.NAME)
    grid = kit.GRID

    placed = []         # (name, box, holds)
    pins = []           # (net, x0, x1, y0, y1, drawn length)
    shares = {}

    # tiers across: each block's place
    rows_across = []
    for tier in skeleton.tiers:
        blocks = [_block(kit, group, devices, resistors_) for group in tier.groups]
        centre = _block(kit, tier.centre, devices, resistors_) if tier.centre else None
        height = max([block[0][3] for block in blocks] + ([centre[0][3]] if centre else []))

        spots = []      # (block, x of its lower left corner, flipped about its own centre line)
        if tier.sided:
            half = len(blocks) // 2
            if centre:
                x = -(centre[0][2] // 2 // grid * grid)
                spots.append((centre, x, False))
                x = x + centre[0][2] + tier.gaps[0]
            else:
                x = _up(tier.gaps[0], 2 * grid) // 2
            for index in range(half):
                width = blocks[index][0][2]
                spots += [(blocks[index], -x - width, True), (blocks[half + index], x, False)]
                if index + 1 < half:
                    x += width + tier.gaps[index + 1]
            left = min(spot[1] for spot in spots)
            right = max(spot[1] + spot[0][0][2] for spot in spots)
        else:
            total = sum(block[0][2] for block in blocks) + sum(tier.gaps)
            x = -(total // 2 // grid * grid)
            left = x
            for index, block in enumerate(blocks):
                spots.append((block, x, False))
                x += block[0][2] + (tier.gaps[index] if index < len(tier.gaps) else 0)
            right = x
        tallest = max(spots, key=lambda spot: spot[0][0][3])[0][1][0][0]
        rows_across.append((spots, height, left, right, tallest))

    # ways of the signal ports to the box edge
    ways, taken, across = {}, set(), {}
    for net, (wanted, held) in skeleton.ports.items():
        for index in held:
            if index not in across:
                across[index] = _tier_pins(rows_across[index], grid)
        ways[net] = _way(net, wanted, held, across, taken)
        taken.add(ways[net])

    # channels: a jog track above a tier for each net that goes on to a higher
    # tier, and a track for each port that leaves there; a net passes the
    # tiers between on Metal4
    tracks = list(skeleton.jogs)
    for _, index, in_channel, _ in ways.values():
        tracks[index] += in_channel
    channels = [max(tier.above, tracks[index] * row.TRACK_PITCH) for index, tier in enumerate(skeleton.tiers)]

    # tiers up
    tier_spans = []     # (bottom, top) of each tier
    y = 0
    for (spots, height, left, right, _), channel in zip(rows_across, channels):
        used = 0
        for (box, inner, block_pins, block_shares), x, flipped in spots:
            width, block_height = box[2], box[3]
            bottom = y + (height - block_height) // 2 // grid * grid
            for name, (a, c, b, d), holds in inner:
                if flipped:
                    a, b = width - b, width - a
                placed.append((name, (x + a, bottom + c, x + b, bottom + d), holds))
            for net, a, b, c, d, length in block_pins:
                if flipped:
                    a, b = width - b, width - a
                pins.append((net, x + a, x + b, bottom + c, bottom + d, length))
            for name, value in block_shares.items():
                _add(shares, IN_BLOCKS.get(name, name), value)
            _add(shares, "unfilled", (height - block_height) * width)
            used += width
        _add(shares, "rings and well spacing", (right - left - used) * height)
        tier_spans.append((y, y + height))
        y += height + channel

    devices_box = (min(row_[2] for row_ in rows_across), 0, max(row_[3] for row_ in rows_across), tier_spans[-1][1])
    width = devices_box[2] - devices_box[0]
    for (_, _, left, right, _), (bottom, top), tier, channel, count in zip(
            rows_across, tier_spans, skeleton.tiers, channels, tracks):
        _add(shares, "unfilled", (width - (right - left)) * (top - bottom))
        _add(shares, "routing channels" if count * row.TRACK_PITCH >= tier.above else "rings and well spacing",
             channel * width)

    # MIM band over the devices, standing on its tier, and lower where the tiers end below its top
    gap = mim_gap(kit)
    arrays = [(role, *_capacitor_array(kit, role, capacitors[role], _joined(skeleton, role)))
              for role in topology.band]
    band_width = max((array[1] for array in arrays), default=0)
    band_height = max(0, sum(array[2] for array in arrays) + gap * (len(arrays) - 1))
    band_bottom = max(0, min(tier_spans[topology.band_tier][0], devices_box[3] - band_height))
    centre_x = (devices_box[0] + devices_box[2]) // 2 // grid * grid
    band_left = centre_x - band_width // 2 // grid * grid
    band = (band_left, band_bottom, band_left + band_width, band_bottom + band_height)
    cy = band_bottom
    for role, array_width, array_height, cell in arrays:
        x0 = centre_x - array_width // 2 // grid * grid
        holds = ("{}: cap_cmim pair of {} units a side {:g} x {:g} um over the devices",
                 (role, cell["units"], cell["w"] / 1000, cell["l"] / 1000))
        placed.append((role, (x0, cy, x0 + array_width, cy + array_height), holds))
        for nets in skeleton.capacitors[role]:
            for net in nets:
                pins.append((net, x0, x0 + array_width, cy, cy + array_height, 0))
        cy += array_height + gap

    # Metal4 lanes beside the band for the signal nets that cross it
    edges = [top + channel / 2 for (_, top), channel in zip(tier_spans[:-1], channels)]
    crossing = [index for index, edge in enumerate(edges) if arrays and band[1] <= edge <= band[3]]
    lanes = sorted(net for net, found in skeleton.net_tiers.items()
                   if any(min(found) <= index < max(found) for index in crossing))
    lanes_width = _up(len(lanes) * row.TRACK_PITCH, 2 * grid)
    beyond = (min(devices_box[0], band[0]), min(devices_box[1], band[1]),
              max(devices_box[2], band[2]), max(devices_box[3], band[3]))
    half_lanes = lanes_width // 2

    # port pins: on their tier's track or on their own track of the channel,
    # above the jogs, and where one lies beside the band, a column of one
    # track pitch beyond the lanes
    heights, above = {}, list(skeleton.jogs)
    for net, (edge, index, in_channel, offset) in ways.items():
        bottom, top = tier_spans[index]
        if in_channel:
            heights[net] = top + above[index] * row.TRACK_PITCH + row.TRACK_PITCH // 2 // grid * grid
            above[index] += 1
        else:
            heights[net] = bottom + offset
    column = {edge: row.TRACK_PITCH if arrays and any(
        ways[net][0] == edge and band[1] <= y <= band[3] for net, y in heights.items()) else 0
        for edge in ("left", "right")}
    box = (min(beyond[0], band[0] - half_lanes - column["left"]), beyond[1],
           max(beyond[2], band[2] + half_lanes + column["right"]), beyond[3])
    device_area = (devices_box[2] - devices_box[0]) * (devices_box[3] - devices_box[1])
    beyond_area = (beyond[2] - beyond[0]) * (beyond[3] - beyond[1])
    _add(shares, "MIM beyond the rows", beyond_area - device_area)
    _add(shares, "MIM lanes and port pins", (box[2] - box[0]) * (box[3] - box[1]) - beyond_area)
    edges_x = {"left": box[0], "right": box[2]}

    # wires: drawn tracks and the half perimeter that reaches every pin
    by_net = {net: [] for _, nets in topology.wires for net, _ in nets}
    for net, a, b, c, d, length in pins:
        if net in by_net:
            by_net[net].append((a, b, c, d, length))
    for net, y in heights.items():
        if net in by_net:
            edge = edges_x[ways[net][0]]
            by_net[net].append((edge, edge, y, y, 0))
    wires = {}
    for name, nets in topology.wires:
        total = 0
        for net, _ in nets:
            found = by_net[net]
            total += (sum(pin[4] for pin in found)
                      + max(0, max(pin[0] for pin in found) - min(pin[1] for pin in found))
                      + max(0, max(pin[2] for pin in found) - min(pin[3] for pin in found)))
        wires[name] = total / 1000

    x0, y0 = box[0], box[1]
    placed = tuple((name, (b[0] - x0, b[1] - y0, b[2] - x0, b[3] - y0), holds) for name, b, holds in placed)
    width, height = box[2] - x0, box[3] - y0
    tiers = tuple((top - bottom, right - left, tallest, channel, count)
                  for (_, _, left, right, tallest), (bottom, top), channel, count in zip(
                      rows_across, tier_spans, channels, tracks))
    ports = tuple((net, ways[net][0], heights[net] - y0, ways[net][1], ways[net][2]) for net in ways)
    return Floorplan(width / 1000, height / 1000, width * height / 1e6, MappingProxyType(wires), placed,
                     MappingProxyType(shares), len(lanes), tiers, (band_width, band_height, band[1] - y0), ports)


def _way(net, wanted, held, across, taken):
    """(left or right, tier, in its channel, y of its pin from the tier's bottom) of a signal port's way.

    The way runs through the lowest tier holding the port where no block of
    that tier stands between one of its pins and the edge, and no way of
    `taken` leaves on that track, the edge of the port's own side first; else
    it takes a track in the channel above the lowest tier that holds it. A
    port of neither side prefers the edge nearer to its first pin. `across`
    holds each tier's pins and blocks.
    """
    found = [(index, (across[index][0].get(net, []), across[index][1])) for index in held]
    first_index, (first, _) = found[0]
    if wanted == "A" or (not wanted and (not first or first[0][0] + first[0][1] <= 0)):
        order = ("left", "right")
    else:
        order = ("right", "left")
    for index, (here, boxes) in found:
        for edge in order:
            for x0, x1, offset in here:
                if (edge, index, False, offset) in taken:
                    continue
                if edge == "left" and not any(right <= x0 for _, right in boxes):
                    return edge, index, False, offset
                if edge == "right" and not any(left >= x1 for left, _ in boxes):
                    return edge, index, False, offset
    return order[0], first_index, True, None


def _tier_pins(across, grid):
    """net: (x0, x1, y from the tier's bottom) of each of its pins in one tier, and (x0, x1) of the tier's blocks."""
    spots, height = across[0], across[1]
    pins, boxes = {}, []
    for (box, inner, block_pins, _), x, flipped in spots:
        width, offset = box[2], (height - box[3]) // 2 // grid * grid
        for _, (a, _, b, _), _ in inner:
            if flipped:
                a, b = width - b, width - a
            boxes.append((x + a, x + b))
        for net, a, b, c, _, _ in block_pins:
            if flipped:
                a, b = width - b, width - a
            pins.setdefault(net, []).append((x + a, x + b, offset + c))
    return pins, boxes


def _joined(skeleton, role):
    """1 when the pair's two capacitors share their second plate."""
    (a_plus, a_minus), (b_plus, b_minus) = skeleton.capacitors[role]
    return 1 if a_minus == b_minus else 0


def report(plan, tiers=True):
    """The box, its shares and the lanes, and each tier with the MIM band, as printed by `drylo floorplan`."""
    area = plan.width_um * plan.height_um
    lines = [f"box {plan.width_um:.2f} x {plan.height_um:.2f} um = {area:.1f} um2, "
             f"{plan.lanes} Metal4 lane(s) beside the MIM band",
             f"{'share':28}{'um2':>10}{'%':>7}"]
    for name, value in plan.shares_um2.items():
        lines.append(f"{name:28}{value:10.1f}{100 * value / area:7.1f}")
    lines.append(f"{'sum':28}{sum(plan.shares_um2.values()):10.1f}{100.0:7.1f}")
    if tiers:
        lines.append(f"{'tier':>4}{'height um':>11}{'width um':>10}{'beside um2':>14}{'channel um':>12}"
                     f"{'tracks':>8}  tallest block")
        for index, (height, across, tallest, channel, tracks) in enumerate(plan.tiers_nm):
            beside = (round(plan.width_um * 1000) - across) * height / 1e6
            lines.append(f"{index:4}{height / 1000:11.3f}{across / 1000:10.3f}{beside:14.1f}"
                         f"{channel / 1000:12.3f}{tracks:8}  {tallest}")
        width, height, bottom = plan.band_nm
        lines.append(f"MIM band {width / 1000:.3f} x {height / 1000:.3f} um from y = {bottom / 1000:.3f} um, "
                     f"tiers {plan.height_um:.3f} um high")
        lines.append(f"{'port':8}{'edge':7}{'pin y um':>10}  way to the edge")
        for net, edge, y, tier, in_channel in plan.ports_nm:
            way = f"a track in the channel above tier {tier}" if in_channel else f"through tier {tier}"
            lines.append(f"{net:8}{edge:7}{y / 1000:10.3f}  {way}")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------
def block_cell(topology, sizes, role):
    """The cell that a generator draws for the block holding `role`: a band's capacitor pair, a resistor pair, a
    matched row on one diffusion, or the whole ring group of unmatched devices that holds the role."""
    kit = get_kit(sizes.kit)
    skeleton = _skeleton(topology.frame, kit.NAME)
    if role in topology.band:
        return capacitor_cell(kit, sizes.capacitors[role], _joined(skeleton, role))
    groups = [group for tier in skeleton.tiers for group in tier.groups + ((tier.centre,) if tier.centre else ())]
    for group in groups:
        for spec in group.specs:
            if spec.role != role:
                continue
            if spec.card == "resistor":
                return resistor_cell(spec, sizes.resistors[role])
            if spec.card == "row":
                return shared_row_cell(kit, spec, sizes.devices[role])
            if any(member.card != "units" for member in group.specs):
                raise DryloError("floorplan", role, "its ring group holds a matched row; expected unmatched "
                                 "devices alone for one units cell")
            return units_cell(tuple((member, sizes.devices[member.role]) for member in group.specs))
    raise DryloError("floorplan", role, "no block holds this role")


def cell_box(kit, name, spec):
    """A cell's box in nm, planned as the floorplan plans its blocks, without drawing."""
    return cells.box_of(kit, name, spec)


# ---------------------------------------------------------------------------
# Tier order
# ---------------------------------------------------------------------------
SEARCH_MOST = 50000         # plans; seven tiers, each under the band once, make 35280


def search_order(topology, sizes, progress=None):
    """The least box over every order of the tiers, the MIM band standing on each tier in turn.

    Returns the least plan, the topology's data in its order and the count of
    plans made. Of two plans of one area the one whose order sorts first is
    kept, so the result doesn't follow the order in which they are met.
    """
    count = len(topology.tiers)
    positions = range(count) if topology.band else (0,)
    planned = math.factorial(count) * len(positions)
    if planned > SEARCH_MOST:
        raise DryloError("floorplan", "tiers", f"{count} tiers make {planned} plans; expected at most {SEARCH_MOST}")
    best, made, refused = None, 0, None
    orders = math.factorial(count)
    for number, order in enumerate(itertools.permutations(topology.tiers), 1):
        for band_tier in positions:
            candidate = dataclasses.replace(topology, tiers=order, band_tier=band_tier)
            try:
                plan = floorplan(candidate, sizes)
            except DryloError as error:
                refused = refused or error
                continue
            made += 1
            key = (round(plan.width_um * 1000) * round(plan.height_um * 1000), order, band_tier)
            if best is None or key < best[0]:
                best = (key, plan, candidate)
        if progress and (number % PROGRESS_EVERY == 0 or number == orders):
            least = f", least so far {best[1].area_um2:.1f} um2" if best else ""
            progress(f"search-order: {number} of {orders} orders{least}")
    if best is None:
        raise DryloError("floorplan", "tiers", f"none of the {planned} plans can be placed; the first refused: {refused}")
    return best[1], best[2], made


PROGRESS_EVERY = 720
