# ---------------------------------------------------------------------------
# row.py: one row of unit transistors routed to horizontal tracks
# ---------------------------------------------------------------------------
# Each unit is one PCell finger with its source on the left. A unit's gate is
# contacted on one side of the row and its drain on the other, so that a unit
# and its upside-down twin route to mirrored tracks of equal length.

from dataclasses import dataclass

from drylo.errors import DryloError
from drylo.layout import guard

TRACK_WIDTH    = 260
TRACK_PITCH    = 520
FIRST_TRACK    = 700        # from the diffusion edge to the first track's centre
RING_CLEARANCE = 600        # from the end units' diffusion to the ring
GATE_HEAD      = 300        # poly around a gate contact
RING_OVERLAP   = 100        # of a dummy's Metal1 bar into the ring


@dataclass(frozen=True)
class Role:
    gate: str
    gate_side: str
    drain: str
    drain_side: str


@dataclass(frozen=True)
class Row:
    name: str
    sequence: str
    roles: dict
    source: str
    top: tuple
    bottom: tuple
    ring: str
    ring_net: str
    ports: tuple


def narrowest_unit(kit):
    """Below this width the PCell widens its diffusion around the contacts, which a row can't take."""
    return kit.CONT_SIZE + 2 * kit.CONT_IN_ACTIV


def unit_pitch(kit, device):
    activ = device["activ"]
    source, drain = _columns(device)
    landing = kit.VIA_SIZE // 2 + kit.VIA_ENCLOSURE
    by_metal = drain[2] - _centre(source) + landing + kit.M1_SPACE
    pitch = max(activ[2] - activ[0] + kit.ACTIV_SPACE, by_metal)
    return -(-pitch // kit.GRID) * kit.GRID


def _centre(box):
    return (box[0] + box[2]) // 2


def _columns(device):
    columns = [t["box"] for t in device["terminals"] if t["kind"] == "diffusion"]
    if len(columns) != 2 or len(device["gates"]) != 1:
        raise DryloError(device["name"], "terminals",
                         "expected one gate and two diffusion columns in a unit device")
    return sorted(columns)


# ---------------------------------------------------------------------------
# Gate contact
# ---------------------------------------------------------------------------
def _gate_contact(canvas, x, gate, height, side):
    """Poly head and contact beyond the diffusion; returns the gate centre and the pad's inner edge."""
    kit = canvas.kit
    gx0, gx1 = x + gate[0], x + gate[2]
    centre = (gx0 + gx1) // 2
    half = max(GATE_HEAD, gx1 - gx0) // 2

    # The pad keeps a Metal1 space from the diffusion columns, which end at the diffusion edge.
    contact = max(kit.GATE_CONT_TO_ACTIV, kit.M1_SPACE + kit.M1_ENDCAP)
    head = contact - kit.CONT_IN_GATE
    head_end = contact + kit.CONT_SIZE + kit.CONT_IN_GATE

    def band(near, far):
        if side == "top":
            return height + near, height + far
        return -far, -near

    y0, y1 = band(0, head)
    canvas.rect("GatPoly", gx0, y0, gx1, y1)
    y0, y1 = band(head, head_end)
    canvas.rect("GatPoly", centre - half, y0, centre + half, y1)
    y0, y1 = band(contact, contact + kit.CONT_SIZE)
    canvas.rect("Cont", centre - kit.CONT_SIZE // 2, y0, centre + kit.CONT_SIZE // 2, y1)
    pad = contact - kit.M1_ENDCAP
    return centre, (height + pad if side == "top" else -pad)


def _source_area(canvas, centre, height, net):
    """Widen a short source column's Metal1 to the minimum area (M1.d); narrow units need it."""
    kit = canvas.kit
    overhang = (kit.VIA_SIZE + 2 * kit.VIA_ENCLOSURE - kit.M1_WIDTH) * (kit.VIA_SIZE + 2 * kit.VIA_ENDCAP)
    if kit.M1_WIDTH * height + overhang >= kit.M1_MIN_AREA:
        return
    step = 2 * kit.GRID
    width = -(-kit.M1_MIN_AREA // height // step) * step
    canvas.rect("Metal1", centre - width // 2, 0, centre + width // 2, height, net=net)


def _stub(canvas, x0, x1, y_from, y_to, net):
    lo, hi = sorted((y_from, y_to))
    canvas.rect("Metal1", x0, lo, x1, hi, net=net)


# ---------------------------------------------------------------------------
# Outline
# ---------------------------------------------------------------------------
def planned_device(kit, kind, w, l):
    """The unit device that the PCell is expected to draw, from the kit's rules."""
    column = kit.CONT_SIZE + 2 * kit.CONT_IN_ACTIV
    gate_start = column + kit.CONT_TO_GATE - kit.CONT_IN_ACTIV
    width = 2 * gate_start + l
    metal = (kit.CONT_IN_ACTIV, kit.CONT_IN_ACTIV + kit.CONT_SIZE)
    return {"name": f"planned_{kind}", "kind": kind, "w": w, "l": l, "ng": 1,
            "activ": [0, 0, width, w],
            "gates": [[gate_start, 0, gate_start + l, w]],
            "terminals": [{"kind": "diffusion", "box": [metal[0], 0, metal[1], w]},
                          {"kind": "diffusion", "box": [width - metal[1], 0, width - metal[0], w]}]}


def outline(kit, row, device):
    """Unit pitch, track heights, ring boxes and the cell's box, without drawing."""
    activ = device["activ"]
    height = activ[3] - activ[1]
    if activ[1] != 0 or height % (2 * kit.GRID):
        raise DryloError(row.name, "device", f"unit diffusion {activ} must start at y = 0 with an even height")
    return frame(kit, row, len(row.sequence), unit_pitch(kit, device), height, activ[2] - activ[0])


def frame(kit, row, count, pitch, height, width):
    """The outline of `count` units of a pitch, diffusion height and width, with the row's tracks and ring."""
    tracks = {}
    for index, net in enumerate(row.top):
        tracks[("top", net)] = height + FIRST_TRACK + index * TRACK_PITCH
    for index, net in enumerate(row.bottom):
        tracks[("bottom", net)] = -FIRST_TRACK - index * TRACK_PITCH
    tracks[("middle", row.source)] = height // 2
    top_reach = height + FIRST_TRACK + (len(row.top) - 1) * TRACK_PITCH if row.top else height
    bottom_reach = -FIRST_TRACK - (len(row.bottom) - 1) * TRACK_PITCH if row.bottom else 0

    # ring clear of the outermost via landing by a Metal1 space and a margin
    clearance = kit.VIA_SIZE // 2 + kit.VIA_ENDCAP + kit.M1_SPACE + 200
    grid = kit.GRID
    inner = (-RING_CLEARANCE // grid * grid, (bottom_reach - clearance) // grid * grid,
             ((count - 1) * pitch + width + RING_CLEARANCE) // grid * grid, (top_reach + clearance) // grid * grid)
    return {"pitch": pitch, "height": height, "tracks": tracks, "inner": inner,
            "outer": guard.tie_box(kit, inner), "box": guard.ring_box(kit, inner, row.ring)}


def floorplan(kit, row, kind, w, l):
    """The cell's box in nanometres, from the kit's rules alone."""
    return outline(kit, row, planned_device(kit, kind, w, l))["box"]


# ---------------------------------------------------------------------------
# Row
# ---------------------------------------------------------------------------
def draw(canvas, row, device_cell, device):
    kit = canvas.kit
    plan = outline(kit, row, device)
    source_column, drain_column = _columns(device)
    gate = device["gates"][0]
    pitch, height, tracks, inner = plan["pitch"], plan["height"], plan["tracks"], plan["inner"]

    # ring
    outer = guard.tie_ring(canvas, inner, row.ring, row.ring_net)
    left, right = outer[0], outer[2]

    # units
    source_vias = []
    for index, letter in enumerate(row.sequence):
        x = index * pitch
        canvas.place(device_cell, x, 0)
        if letter == "D":
            _gate_contact(canvas, x, gate, height, "top")
            canvas.rect("Metal1", x + source_column[0], inner[1] - RING_OVERLAP,
                        x + drain_column[2], inner[3] + RING_OVERLAP)
            continue
        role = row.roles[letter]
        if role.gate_side == role.drain_side:
            raise DryloError(row.name, f"role {letter}", "gate and drain must leave on opposite sides")
        centre, pad = _gate_contact(canvas, x, gate, height, role.gate_side)
        y = tracks[(role.gate_side, role.gate)]
        _stub(canvas, centre - kit.M1_WIDTH // 2, centre + kit.M1_WIDTH // 2, pad, y, role.gate)
        canvas.via("Metal1", centre, y, net=role.gate)

        y = tracks[(role.drain_side, role.drain)]
        start = height if role.drain_side == "top" else 0
        _stub(canvas, x + drain_column[0], x + drain_column[2], start, y, role.drain)
        canvas.via("Metal1", x + _centre(drain_column), y, net=role.drain)
        source_vias.append(x + _centre(source_column))
        _source_area(canvas, x + _centre(source_column), height, row.source)

    # source track over the diffusion
    middle = tracks[("middle", row.source)]
    half = TRACK_WIDTH // 2
    canvas.rect("Metal2", left, middle - half, right, middle + half, net=row.source)
    for x in source_vias:
        canvas.via("Metal1", x, middle, net=row.source)
    if row.source == row.ring_net:
        for x in (left + guard.ring_width(kit) // 2, right - guard.ring_width(kit) // 2):
            canvas.via("Metal1", x, middle, net=row.source)

    # gate and drain tracks
    for (side, net), y in tracks.items():
        if side != "middle":
            canvas.rect("Metal2", left, y - half, right, y + half, net=net)

    # ports
    for net in row.ports:
        if net == row.ring_net:
            canvas.port(net, "Metal1", left, outer[1], left + guard.ring_width(kit), inner[1])
            continue
        y = next(y for (side, name), y in tracks.items() if name == net)
        canvas.port(net, "Metal2", left, y - half, left + guard.ring_width(kit), y + half)
    return plan
