# ---------------------------------------------------------------------------
# check.py: transistor groups inside closed tie rings
# ---------------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from drylo.errors import DryloError
from drylo.kits import get_kit, ihp_sg13g2

GDS_HEADER = b"\x00\x06\x00\x02"
LAYERS     = ("Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell")
TIES       = {"nmos": "ptap", "pmos": "ntap"}
A_RING     = {"ptap": "a ptap ring", "ntap": "an ntap ring"}

# Transistors in no ring are grouped when their gates lie closer than PROXIMITY.
PROXIMITY  = 2000           # nm
# An open ring is found by closing gaps up to twice BRIDGE in its diffusion.
BRIDGE     = 1000           # nm


@dataclass(frozen=True)
class Group:
    kind: str               # nmos or pmos
    count: int              # transistors
    box: tuple              # x0, y0, x1, y1 in um
    reason: str             # empty when the group lies in a closed ring of its kind

    def describe(self):
        x0, y0, x1, y1 = self.box
        return f"{self.kind} group of {self.count} at ({x0:.3f}, {y0:.3f}; {x1:.3f}, {y1:.3f}) um"


@dataclass(frozen=True)
class Hole:
    region: db.Region
    area: int
    reason: str


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------
def read(path, kit):
    """The top cell's shapes, flat and merged, by layer name; and the database unit in um."""
    path = Path(path)
    if not path.exists():
        raise DryloError(path, "file", "missing; expected a GDS layout")
    if not path.is_file():
        raise DryloError(path, "file", "not a file; expected a GDS layout")
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise DryloError(path, "file", "not a GDS stream; expected a HEADER record first")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        message = str(error).splitlines()[0].split(", in file:")[0].removesuffix(" in Layout.read")
        raise DryloError(path, "gds", f"not readable ({message})") from None

    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise DryloError(path, "top cell", f"{len(tops)} found ({names}); expected exactly one")
    top = tops[0]

    shapes = {}
    for name in LAYERS:
        index = layout.find_layer(*kit.LAYERS[name])
        shapes[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
    return shapes, layout.dbu


# ---------------------------------------------------------------------------
# Rings
# ---------------------------------------------------------------------------
def _rings(tie):
    """Each hole of the tie diffusion, with the polygon around it."""
    for polygon in tie.each():
        for index in range(polygon.holes()):
            yield polygon, db.Polygon(list(polygon.each_point_hole(index)))


def _hole(polygon, reason):
    return Hole(db.Region(polygon), polygon.area(), reason)


# One contact under Metal1 anywhere on the ring makes it a tie.
def _contacted(ring, shapes):
    on_ring = shapes["Cont"].inside(db.Region(ring))
    return not on_ring.inside(shapes["Metal1"]).is_empty()


def _gap(ring, hole, tie, dbu):
    """Where a bridged ring was open, as text."""
    gaps = (db.Region(ring) - tie).interacting(db.Region(hole).sized(1))
    if gaps.is_empty():
        return "is open"
    box = gaps.bbox()
    where = f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f}) um"
    if gaps.count() > 1:
        return f"has {gaps.count()} gaps within {where}"
    return f"has a gap at {where}"


def enclosures(shapes, dbu):
    """Per transistor kind, ring holes in tiers of precedence; the first tier holds the good rings."""
    diffusion = shapes["Activ"] - shapes["GatPoly"]
    ties = {"ptap": ((diffusion & shapes["pSD"]) - shapes["NWell"]).merged(),
            "ntap": ((diffusion & shapes["NWell"]) - shapes["pSD"]).merged()}
    bridge = round(BRIDGE / 1000 / dbu)

    tiers = {}
    for kind, tie in TIES.items():
        other = "ntap" if tie == "ptap" else "ptap"
        missing = f"no closed {tie} ring"

        # closed rings, with and without contacts
        good, bare = [], []
        for ring, hole in _rings(ties[tie]):
            if _contacted(ring, shapes):
                good.append(_hole(hole, ""))
            else:
                bare.append(_hole(hole, f"{missing}: the {tie} ring around it has no Cont under Metal1"))

        # open rings and rings of the other kind
        bridged = ties[tie].sized(bridge).merged().sized(-bridge).merged()
        gapped = [_hole(hole, f"{missing}: the {tie} ring around it {_gap(ring, hole, ties[tie], dbu)}")
                  for ring, hole in _rings(bridged)]
        wrong = [_hole(hole, f"{missing}: it lies inside {A_RING[other]}") for _, hole in _rings(ties[other])]
        tiers[kind] = [good, bare, gapped, wrong]
    return tiers


# ---------------------------------------------------------------------------
# Transistors and groups
# ---------------------------------------------------------------------------
# The implant decides the kind, not the well: an NMOS drawn inside an ntap
# ring sits in the ring's NWell and would otherwise pass as a PMOS.
def _kind(gate, shapes):
    """The transistor kind, and what is wrong with its well if anything."""
    implanted = not (gate & shapes["pSD"]).is_empty()
    in_well = not (gate & shapes["NWell"]).is_empty()
    if implanted and not in_well:
        return "pmos", "its pSD diffusion lies outside NWell"
    if in_well and not implanted:
        return "nmos", "its diffusion without pSD lies inside NWell"
    return ("pmos" if implanted else "nmos"), ""


def _innermost(gate, holes):
    inside = [(hole.area, index) for index, hole in enumerate(holes) if (gate - hole.region).is_empty()]
    return min(inside)[1] if inside else None


def _clusters(gates, dbu):
    """Indices of gates grouped by proximity."""
    reach = round(PROXIMITY / 2 / 1000 / dbu)
    blobs = db.Region()
    for gate in gates.values():
        blobs += gate
    clusters = []
    for blob in blobs.sized(reach).merged().each():
        area = db.Region(blob)
        clusters.append([index for index, gate in gates.items() if not (gate & area).is_empty()])
    return clusters


def _group(kind, members, reason, dbu):
    gates = db.Region()
    for gate, _ in members:
        gates += gate
    box = gates.bbox()
    box = (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)
    reasons = ([reason] if reason else []) + sorted({well for _, well in members if well})
    return Group(kind, len(members), box, "; ".join(reasons))


def check_file(path, kit_name=ihp_sg13g2.NAME):
    """Every transistor group of one GDS top cell, each with its reason if it fails."""
    kit = get_kit(kit_name, path)
    shapes, dbu = read(path, kit)
    gates = (shapes["Activ"] & shapes["GatPoly"]).merged()
    if gates.is_empty():
        raise DryloError(path, "transistors", "none found; expected GatPoly crossing Activ")

    transistors = {"nmos": [], "pmos": []}
    for polygon in gates.each():
        gate = db.Region(polygon)
        kind, well = _kind(gate, shapes)
        transistors[kind].append((gate, well))

    groups = []
    tiers = enclosures(shapes, dbu)
    for kind, members in transistors.items():
        placed, loose = {}, {}
        for index, (gate, well) in enumerate(members):
            for tier, holes in enumerate(tiers[kind]):
                hole = _innermost(gate, holes)
                if hole is not None:
                    placed.setdefault((tier, hole), []).append(index)
                    break
            else:
                loose[index] = gate

        for (tier, hole), indices in placed.items():
            reason = tiers[kind][tier][hole].reason
            groups.append(_group(kind, [members[i] for i in indices], reason, dbu))
        for indices in _clusters(loose, dbu):
            groups.append(_group(kind, [members[i] for i in indices], f"no closed {TIES[kind]} ring", dbu))
    return sorted(groups, key=lambda group: (group.kind, group.box))


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------
def main(paths, kit_name=ihp_sg13g2.NAME, log=print):
    if not paths:
        raise DryloError("check-layout", "gds", "no files given; expected one or more GDS layouts")
    get_kit(kit_name, "check-layout")

    failed = 0
    for count, path in enumerate(paths, 1):
        log(f"[{count}/{len(paths)}] {path}")
        try:
            groups = check_file(path, kit_name)
        except DryloError as error:
            log(f"FAIL {error}")
            failed += 1
            continue

        faults = [group for group in groups if group.reason]
        for group in faults:
            log(f"FAIL {path}: {group.describe()}: {group.reason}")
        if faults:
            failed += 1
        else:
            log(f"PASS {path}: {len(groups)} groups in closed rings")
    return 1 if failed else 0
