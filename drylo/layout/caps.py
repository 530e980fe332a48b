# ---------------------------------------------------------------------------
# caps.py: two cap_cmim capacitors as one common-centroid unit array
# ---------------------------------------------------------------------------
# Each channel below, between or above the rows of units holds a TopMetal1
# strap over a Metal5 strap of the other capacitor: top plates of A and
# bottom plates of B in the even channels, the reverse in the odd ones. A
# stacked pair thus couples one side's top plate to the other side's bottom
# plate, which leaves each side's own capacitance alone.

import functools
from dataclasses import dataclass

from drylo.errors import DryloError

FIELDS = ("w", "l", "units", "columns", "joined")
DEVICE = "cmim"
LETTERS = ("A", "B")


# ---------------------------------------------------------------------------
# Arrangement
# ---------------------------------------------------------------------------
def _fold(index):
    """0, 1, 1, 0, 0, 1, 1, 0, ...: the ABBA order."""
    return (index + 1) // 2 % 2


def arrangement(units, columns):
    """Rows of letters, bottom row first."""
    # Every column count that divides 2 * units keeps A and B about one centroid, for even units.
    rows = 2 * units // columns
    return tuple("".join(LETTERS[(_fold(c) + _fold(r)) % 2] for c in range(columns)) for r in range(rows))


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------
def check(kit, spec, source, where):
    extra = sorted(set(spec) - set(FIELDS) - {"kind"})
    if extra:
        raise DryloError(source, f"{where}.{extra[0]}", f"unknown field; expected {', '.join(FIELDS)}")
    for field in FIELDS:
        value = spec.get(field)
        if isinstance(value, bool) or not isinstance(value, int):
            raise DryloError(source, f"{where}.{field}", f"{value!r}; expected a whole number")

    for field in ("w", "l"):
        value = spec[field]
        if value < kit.CMIM_MIN_SIDE or value > kit.CMIM_MAX_SIDE:
            raise DryloError(source, f"{where}.{field}",
                             f"{value} nm; expected {kit.CMIM_MIN_SIDE} nm to {kit.CMIM_MAX_SIDE} nm")
        if value % kit.GRID:
            raise DryloError(source, f"{where}.{field}", f"{value} nm; expected a multiple of {kit.GRID} nm")
        if value < smallest_side(kit):
            raise DryloError(source, f"{where}.{field}", f"{value} nm; expected at least {smallest_side(kit)} nm, "
                             "below which the PCell's top plate is narrower than TM1.a")
    area = spec["w"] * spec["l"]
    if area > kit.CMIM_MAX_AREA:
        raise DryloError(source, f"{where}.w", f"{area / 1e6:g} um2 a unit; expected at most "
                         f"{kit.CMIM_MAX_AREA / 1e6:g} um2 (MIM.g)")
    if area / 1e6 * kit.CMIM_FF_PER_UM2 > kit.CMIM_MAX_FF:
        raise DryloError(source, f"{where}.w", f"{area / 1e6 * kit.CMIM_FF_PER_UM2:g} fF a unit; expected at "
                         f"most {kit.CMIM_MAX_FF} fF, the PCell's largest")

    units, columns = spec["units"], spec["columns"]
    if units < 2 or units % 2:
        raise DryloError(source, f"{where}.units", f"{units}; expected an even number of units a side, 2 or more")
    if columns < 1 or (2 * units) % columns:
        raise DryloError(source, f"{where}.columns", f"{columns}; expected a divisor of the {2 * units} units")
    if spec["joined"] not in (0, 1):
        raise DryloError(source, f"{where}.joined", f"{spec['joined']}; expected 0 (ports PA MA PB MB) "
                         "or 1 (ports PA PB M)")


def ports(spec):
    return ("PA", "PB", "M") if spec["joined"] else ("PA", "MA", "PB", "MB")


def unit_name(name):
    return f"{name}_unit"


def devices(name, spec):
    return [{"name": unit_name(name), "kind": DEVICE, "w": spec["w"], "l": spec["l"]}]


# ---------------------------------------------------------------------------
# Unit, as the cmim PCell draws it
# ---------------------------------------------------------------------------
def _via_span(kit, side):
    """The first and last Vmim of a row of the PCell's array, from the MIM edge."""
    pitch = kit.TOPVIA1_SIZE + kit.CMIM_VMIM_SPACE
    count = (side - 2 * kit.MIM_OVER_TOPVIA1 + kit.CMIM_VMIM_SPACE) // pitch
    used = count * pitch - kit.CMIM_VMIM_SPACE + 2 * kit.MIM_OVER_TOPVIA1
    first = kit.MIM_OVER_TOPVIA1 + (side - used) // 2 // kit.GRID * kit.GRID
    return first, first + (count - 1) * pitch


def top_plate(kit, w, l):
    """The unit's TopMetal1 box: TV1.d around the Vmim array, from the MIM's corner."""
    (x_first, x_last), (y_first, y_last) = _via_span(kit, w), _via_span(kit, l)
    reach = kit.TOPVIA1_SIZE + kit.TOPVIA1_IN_TM1
    return (x_first - kit.TOPVIA1_IN_TM1, y_first - kit.TOPVIA1_IN_TM1, x_last + reach, y_last + reach)


@functools.lru_cache(maxsize=None)
def smallest_side(kit):
    """The smallest side whose top plate the PCell draws at least TM1.a wide: two Vmim."""
    side = kit.CMIM_MIN_SIDE
    while True:
        x0, _, x1, _ = top_plate(kit, side, side)
        if x1 - x0 >= kit.TM1_WIDTH:
            return side
        side += kit.GRID


def bottom_plate(kit, w, l):
    grow = kit.MIM_IN_METAL5
    return (-grow, -grow, w + grow, l + grow)


# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Plan:
    letters: tuple
    origins: tuple          # ((column, row, letter, x, y), ...): each unit's MIM corner
    shapes: tuple           # ((layer, net, box), ...): stubs, straps and spines
    ports: tuple            # ((name, layer, box), ...)
    rows_y: tuple           # each row of bottom plates, (y0, y1)
    columns_x: tuple        # left edge of the first column of bottom plates, right edge of the last
    box: tuple


def top_net(letter):
    return f"P{letter}"


def bottom_net(letter, joined):
    return "M" if joined else f"M{letter}"


@functools.lru_cache(maxsize=4096)
def plan(kit, w, l, units, columns, joined):
    letters = arrangement(units, columns)
    rows = len(letters)
    top = top_plate(kit, w, l)
    plate = bottom_plate(kit, w, l)
    margin = kit.MIM_IN_METAL5
    inset = {"left": top[0], "bottom": top[1], "right": w - top[2], "top": l - top[3]}

    # clearances from a MIM edge to a strap of the other capacitor
    to_metal5 = margin + kit.M5_WIDE_SPACE
    to_top_x = max(kit.TM1_TO_MIM, kit.TM1_SPACE - min(inset["left"], inset["right"]))
    to_top_y = max(kit.TM1_TO_MIM, kit.TM1_SPACE - min(inset["bottom"], inset["top"]))
    strap = kit.TM1_WIDTH

    # pitches; joined bottom plates may close the gaps between them
    column_gap = max(kit.MIM_SPACE, kit.TM1_TO_MIM - min(inset["left"], inset["right"]),
                     kit.TM1_SPACE - inset["left"] - inset["right"],
                     0 if joined else 2 * margin + kit.M5_WIDE_SPACE)
    channel_gap = max(2 * to_top_y + strap, 2 * to_metal5 + kit.M5_WIDTH)
    pitch_x, pitch_y = w + column_gap, l + channel_gap
    left, right = 0, (columns - 1) * pitch_x + w
    origins = tuple((c, r, letters[r][c], c * pitch_x, r * pitch_y) for r in range(rows) for c in range(columns))

    # channel bands: (TopMetal1 strap, Metal5 strap) in y
    reach = to_top_y + strap
    bands = []
    for k in range(rows + 1):
        low = (k - 1) * pitch_y + l if k else None
        high = k * pitch_y if k < rows else None
        if low is None:
            bands.append(((high - reach, high - to_top_y), (high - reach, high - to_metal5)))
        elif high is None:
            bands.append(((low + to_top_y, low + reach), (low + to_metal5, low + reach)))
        else:
            bands.append(((low + to_top_y, high - to_top_y), (low + to_metal5, high - to_metal5)))

    def channel_letter(k, layer):
        even = k % 2 == 0
        return LETTERS[0 if even == (layer == "TopMetal1") else 1]

    def channel_net(k, layer):
        letter = channel_letter(k, layer)
        return top_net(letter) if layer == "TopMetal1" else bottom_net(letter, joined)

    # stubs from each plate to the channel of its own net, one strap wide at the plate's centre
    # or as wide as a narrower plate
    layers = ("TopMetal1",) if joined else ("TopMetal1", "Metal5")
    half = strap // 2
    middle = w // 2 // kit.GRID * kit.GRID
    shapes = []
    reached = {}
    for c, r, letter, x, y in origins:
        for layer in layers:
            own = top if layer == "TopMetal1" else plate
            k = r if channel_letter(r, layer) == letter else r + 1
            y0, y1 = bands[k][layers.index(layer)]
            x0, x1 = max(x + own[0], x + middle - half), min(x + own[2], x + middle + half)
            box = (x0, y0, x1, y + own[1]) if k == r else (x0, y + own[3], x1, y1)
            shapes.append((layer, channel_net(k, layer), box))
            extent = reached.setdefault((k, layer), [x0, x1])
            extent[0], extent[1] = min(extent[0], x0), max(extent[1], x1)

    # straps, with spines for the even channels on the left and the odd ones on the right
    spine_x = {
        ("left", "TopMetal1"):  (left - to_top_x - strap, left - to_top_x),
        ("left", "Metal5"):     (left - to_top_x - strap, left - to_metal5),
        ("right", "TopMetal1"): (right + to_top_x, right + to_top_x + strap),
        ("right", "Metal5"):    (right + to_metal5, right + to_top_x + strap),
    }
    members = {}
    for (k, layer) in sorted(reached):
        members.setdefault(("left" if k % 2 == 0 else "right", layer), []).append(k)
    for (side, layer), channels in members.items():
        index = layers.index(layer)
        spined = len(channels) > 1
        for k in channels:
            x0, x1 = reached[k, layer]
            if spined and side == "left":
                x0 = spine_x[side, layer][0]
            elif spined:
                x1 = spine_x[side, layer][1]
            y0, y1 = bands[k][index]
            shapes.append((layer, channel_net(k, layer), (x0, y0, x1, y1)))
        if spined:
            bottom, top_end = bands[channels[0]][index][0], bands[channels[-1]][index][1]
            x0, x1 = spine_x[side, layer]
            shapes.append((layer, channel_net(channels[0], layer), (x0, bottom, x1, top_end)))

    # Joined bottom plates stay out of the channels, where a Metal5 strap under the top plate straps
    # would add to one side's capacitance more than to the other's: each row of plates is one bar
    # and the bars meet in the plates' right margin.
    rows_y = tuple((r * pitch_y + plate[1], r * pitch_y + plate[3]) for r in range(rows))
    columns_x = (left - margin, right + margin)
    if joined:
        for y0, y1 in rows_y:
            shapes.append(("Metal5", "M", (columns_x[0], y0, columns_x[1], y1)))
        shapes.append(("Metal5", "M", (right, rows_y[0][0], right + margin, rows_y[-1][1])))

    # ports: the left end of each net's lowest strap, and M in the right margin
    port_shapes = []
    for name in ports({"joined": joined}):
        if name == "M":
            y0 = rows_y[0][0]
            port_shapes.append((name, "Metal5", (right, y0, right + margin, y0 + margin)))
            continue
        layer = "TopMetal1" if name.startswith("P") else "Metal5"
        k = min(k for (k, each) in reached if each == layer and channel_net(k, each) == name)
        y0, y1 = bands[k][layers.index(layer)]
        x0 = min(box[0] for each, net, box in shapes if each == layer and net == name and box[1] == y0)
        x1 = max(box[2] for each, net, box in shapes if each == layer and net == name and box[1] == y0)
        port_shapes.append((name, layer, (x0, y0, min(x1, x0 + y1 - y0), y1)))

    extents = [box for _, _, box in shapes] + [(columns_x[0], rows_y[0][0], columns_x[1], rows_y[-1][1])]
    box = (min(b[0] for b in extents), min(b[1] for b in extents), max(b[2] for b in extents),
           max(b[3] for b in extents))
    return Plan(letters, origins, tuple(shapes), tuple(port_shapes), rows_y, columns_x, box)


def _plan_of(kit, spec):
    return plan(kit, spec["w"], spec["l"], spec["units"], spec["columns"], spec["joined"])


# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
def box(kit, name, spec):
    return _plan_of(kit, spec).box


def shares(kit, name, spec):
    """The box by share in nm2: bottom plates, channel and spine bands, and the gaps between plates."""
    the_plan = _plan_of(kit, spec)
    x0, y0, x1, y1 = the_plan.box
    plate = bottom_plate(kit, spec["w"], spec["l"])
    held = sum(top - bottom for bottom, top in the_plan.rows_y)

    # joined plates may overlap, so a row's plates count as their union
    span = the_plan.columns_x[1] - the_plan.columns_x[0]
    plates = held * min(spec["columns"] * (plate[2] - plate[0]), span)
    spines = (the_plan.columns_x[0] - x0) + (x1 - the_plan.columns_x[1])
    channels = (x1 - x0) * (y1 - y0 - held) + spines * held
    total = (x1 - x0) * (y1 - y0)
    return {"MIM": plates, "routing channels": channels, "spacing": total - plates - channels}


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------
def _check_unit(kit, spec, report):
    """The PCell's plates must be those that the plan assumes."""
    w, l = spec["w"], spec["l"]
    expected = {"MIM": [[0, 0, w, l]], "Metal5": [list(bottom_plate(kit, w, l))],
                "TopMetal1": [list(top_plate(kit, w, l))]}
    for layer, boxes in expected.items():
        found = report["layers"].get(layer)
        if found != boxes:
            raise DryloError(report["name"], f"layers.{layer}",
                             f"{found}; expected {boxes} as planned from the kit's rules")


def draw(canvas, name, spec, device_cells, device_reports):
    kit = canvas.kit
    unit = unit_name(name)
    _check_unit(kit, spec, device_reports[unit])
    the_plan = _plan_of(kit, spec)

    # units
    for _, _, _, x, y in the_plan.origins:
        canvas.place(device_cells[unit], x, y)

    # stubs, straps and spines
    for layer, net, shape in the_plan.shapes:
        canvas.rect(layer, *shape, net=net)

    # ports
    for port, layer, shape in the_plan.ports:
        canvas.port(port, layer, *shape)
    return {"box": the_plan.box, "letters": the_plan.letters, "origins": the_plan.origins}


# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------
def schematic(kit, name, spec):
    model = kit.PASSIVE_MODELS["cap_cmim"]
    size = f"w={spec['w'] / 1000:g}u l={spec['l'] / 1000:g}u"
    counts = {letter: 0 for letter in LETTERS}
    cards = []
    for _, _, letter, _, _ in _plan_of(kit, spec).origins:
        counts[letter] += 1
        cards.append(f"XC{letter}{counts[letter]} {top_net(letter)} {bottom_net(letter, spec['joined'])} "
                     f"{model} {size}")
    return ports(spec), cards
