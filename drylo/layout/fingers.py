# ---------------------------------------------------------------------------
# fingers.py: matched rows of multi-finger units on one diffusion
# ---------------------------------------------------------------------------
# The whole row is one multi-finger PCell. Unlike neighbouring units share a
# source column and like ones may share a drain. A dummy finger at each end
# shares the end column and has its gate and outer column on that column's
# net, so that it carries no current. The tracks, ring and ports are those of
# row.py.

import functools

from drylo.errors import DryloError
from drylo.layout import guard, mirror, pair, pcells, row, units

FIELDS = ("style", "w", "l", "fingers", "units", "inputs", "outputs")
STYLES = {
    "pair":   {"device": "nmos", "fields": ("w", "l", "fingers", "units"), "module": pair},
    "mirror": {"device": "pmos", "fields": ("w", "l", "fingers", "inputs", "outputs"), "module": mirror},
}
TRACK_WIDTH = row.TRACK_WIDTH
OTHER_SIDE  = {"top": "bottom", "bottom": "top"}


# ---------------------------------------------------------------------------
# Field check
# ---------------------------------------------------------------------------
def check(kit, spec, source, where):
    style = spec.get("style")
    if style not in STYLES:
        raise DryloError(source, f"{where}.style", f"{style!r}; expected pair or mirror")
    expected = ("style", *STYLES[style]["fields"])
    extra = sorted(set(spec) - set(expected) - {"kind"})
    if extra:
        raise DryloError(source, f"{where}.{extra[0]}", f"unknown field; expected {', '.join(expected)}")
    for field in expected[1:]:
        if field not in spec:
            raise DryloError(source, f"{where}.{field}", "missing")
        value = spec[field]
        if isinstance(value, bool) or not isinstance(value, int):
            raise DryloError(source, f"{where}.{field}", f"{value!r}; expected a whole number")

    # sizes
    if spec["w"] < units.NARROWEST_FINGER:
        raise DryloError(source, f"{where}.w", f"{spec['w']}; expected a finger width in nm of at least "
                         f"{units.NARROWEST_FINGER}")
    if spec["fingers"] < 1:
        raise DryloError(source, f"{where}.fingers", f"{spec['fingers']}; expected a finger count of at least 1")
    for field in ("w", "l"):
        if spec[field] % kit.FINGER_STEP:
            raise DryloError(source, f"{where}.{field}", f"{spec[field]} nm; expected a multiple of "
                             f"{kit.FINGER_STEP} nm")

    # row
    try:
        the_row = row_of("row", spec)
        _arrange(_row_key(the_row), spec["fingers"])
    except DryloError as error:
        raise DryloError(source, f"{where}.{error.field}", error.expected) from None
    pcells.check_device(devices("row", spec)[0], kit, source, where)


# ---------------------------------------------------------------------------
# Devices and schematic
# ---------------------------------------------------------------------------
def row_of(name, spec):
    if spec["style"] == "pair":
        return pair.row(name, spec["units"])
    return mirror.row(name, spec["inputs"], spec["outputs"])


def device_cell(name):
    return f"{name}_row"


def finger_count(spec):
    """Fingers of the row's one device: every unit's and a dummy at each end."""
    working = len(row_of("row", spec).sequence) - 2
    return working * spec["fingers"] + 2


def devices(name, spec):
    count = finger_count(spec)
    return [{"name": device_cell(name), "kind": STYLES[spec["style"]]["device"], "w": spec["w"] * count,
             "l": spec["l"], "ng": count}]


def _micron(nm):
    return f"{nm / 1000:g}u"


def schematic(kit, name, spec):
    style = STYLES[spec["style"]]
    module = style["module"]
    layout = plan(kit, name, spec)
    model = kit.MOS_MODELS[style["device"]]
    working = (f"w={_micron(spec['w'] * spec['fingers'])} l={_micron(spec['l'])} "
               f"ng={spec['fingers']} m=1")
    dummy = f"w={_micron(spec['w'])} l={_micron(spec['l'])} ng=1 m=1"
    bulk = row_of(name, spec).ring_net

    # units in drawn order
    cards, counts = [], {}
    for letter in layout["fingers"][1:-1:spec["fingers"]]:
        counts[letter] = counts.get(letter, 0) + 1
        cards.append(f"X{letter}{counts[letter]} {' '.join(module.terminals(letter))} {model} {working}")

    # Each dummy has all its terminals but the bulk on the net of the column it shares.
    for index, net in enumerate((layout["columns"][0], layout["columns"][-1]), 1):
        cards.append(f"XD{index} {net} {net} {net} {bulk} {model} {dummy}")
    return module.PORTS, cards


# ---------------------------------------------------------------------------
# Arrangement of fingers and columns
# ---------------------------------------------------------------------------
def _row_key(the_row):
    roles = tuple(sorted((letter, (role.gate, role.gate_side, role.drain, role.drain_side))
                         for letter, role in the_row.roles.items()))
    return (the_row.sequence, roles, the_row.source, the_row.top, the_row.bottom, the_row.ring,
            the_row.ring_net, the_row.ports)


def _row(key):
    sequence, roles, source, top, bottom, ring, ring_net, ports = key
    return row.Row(name="row", sequence=sequence, roles={letter: row.Role(*fields) for letter, fields in roles},
                   source=source, top=top, bottom=bottom, ring=ring, ring_net=ring_net, ports=ports)


def _columns(letters, drains, source):
    """The net of each column between and beside `letters`, or None where a drain column falls between unlike units.
    Columns alternate source and drain, and the first is a source or a drain, whichever works."""
    for start in (0, 1):
        columns = []
        for index in range(len(letters) + 1):
            if (index + start) % 2 == 0:
                columns.append(source)
                continue
            beside = {letters[place] for place in (index - 1, index) if 0 <= place < len(letters)}
            if len(beside) != 1:
                break
            columns.append(drains[beside.pop()])
        else:
            return columns
    return None


def _spread(counts):
    """Letters of the given counts, each placed where it is furthest behind its share; the first on a tie."""
    placed = dict.fromkeys(counts, 0)
    order = []
    for _ in range(sum(counts.values())):
        letter = min((letter for letter in counts if placed[letter] < counts[letter]),
                     key=lambda letter: (placed[letter] + 0.5) / counts[letter])
        placed[letter] += 1
        order.append(letter)
    return "".join(order)


def _symmetric_orders(units):
    """Unit orders for odd finger counts: like units in twos about a shared drain, mirror-symmetric about the
    middle, with or without one lone unit of a letter at each end."""
    counts = {letter: units.count(letter) for letter in dict.fromkeys(units)}
    for lone in ("", *counts):
        doubles = {letter: count - (2 if letter == lone else 0) for letter, count in counts.items()}
        if any(count < 0 or count % 2 for count in doubles.values()):
            continue
        doubles = {letter: count // 2 for letter, count in doubles.items()}
        odd = [letter for letter, count in doubles.items() if count % 2]
        if len(odd) > 1:
            continue
        half = _spread({letter: count // 2 for letter, count in doubles.items() if count > 1})
        blocks = half + "".join(odd) + half[::-1]
        yield lone + "".join(letter * 2 for letter in blocks) + lone


@functools.lru_cache(maxsize=1 << 10)
def _arrange(key, fingers):
    """The letter of each finger and the net of each column, with a dummy finger at each end."""
    sequence, roles, source = key[0], dict(key[1]), key[2]
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise DryloError("row", "fingers", f"{fingers!r}; expected a finger count of at least 1")
    if len(sequence) < 3 or sequence[0] != "D" or sequence[-1] != "D" or "D" in sequence[1:-1]:
        raise DryloError("row", "sequence", f"'{sequence}'; expected one dummy at each end and none between")
    drains = {letter: fields[2] for letter, fields in roles.items()}

    # An odd finger count leaves a drain on one side of each unit, so the row's own order
    # is kept where its like units meet at their drains, and a symmetric order is taken where not.
    orders = [sequence[1:-1]]
    if fingers % 2:
        orders += list(_symmetric_orders(sequence[1:-1]))
    for order in orders:
        letters = "".join(letter * fingers for letter in order)
        columns = _columns(letters, drains, source)
        if columns:
            return {"fingers": "D" + letters + "D", "columns": (columns[0], *columns, columns[-1])}
    raise DryloError("row", "fingers", f"{fingers}; no order of these units keeps unlike drains apart, "
                     "expected an even finger count")


# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------
@functools.lru_cache(maxsize=1 << 12)
def _shared_plan(kit, key, finger, l, fingers):
    the_row = _row(key)
    if finger < units.NARROWEST_FINGER:
        raise DryloError("row", "w", f"{finger} nm; expected a finger width of at least {units.NARROWEST_FINGER} nm")
    layout = _arrange(key, fingers)
    count = len(layout["fingers"])
    device = units.finger_device(kit, count, finger, l)
    width, height = device["width"], device["height"]
    pitch = device["columns"][1] - device["columns"][0]
    frame = row.frame(kit, the_row, 1, pitch, height, width)

    # Each dummy's share runs from the end of the diffusion to the middle of the column it shares.
    ix0, iy0, ix1, iy1 = frame["inner"]
    working = count - 2
    dummies = 2 * device["columns"][1] * height
    gates = working * l * height
    band = (ix1 - ix0) * height
    shares = {"gates": gates,
              "diffusion and contacts": width * height - dummies - gates,
              "dummies": dummies,
              "routing channels": (ix1 - ix0) * (iy1 - iy0) - band,
              "spacing": band - width * height}
    return dict(frame, width=width, band=(0, height), device=device, shares=shares, **layout)


def shared_row_plan(kit, the_row, kind, finger, l, fingers):
    """A matched row on one diffusion, outlined like row.frame, with the area of its ring's inner box by share."""
    if kind not in ("nmos", "pmos"):
        raise DryloError(the_row.name, "kind", f"{kind!r}; expected nmos or pmos")
    try:
        return _shared_plan(kit, _row_key(the_row), finger, l, fingers)
    except DryloError as error:
        raise DryloError(the_row.name, error.field, error.expected) from None


def plan(kit, name, spec):
    return shared_row_plan(kit, row_of(name, spec), STYLES[spec["style"]]["device"], spec["w"], spec["l"],
                           spec["fingers"])


def box(kit, name, spec):
    return plan(kit, name, spec)["box"]


def shares(kit, name, spec):
    layout = plan(kit, name, spec)
    x0, y0, x1, y1 = layout["box"]
    ix0, iy0, ix1, iy1 = layout["inner"]
    return dict(layout["shares"], **{"rings and well spacing": (x1 - x0) * (y1 - y0) - (ix1 - ix0) * (iy1 - iy0)})


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------
def _gate_contact(canvas, centre, l, height, side):
    """Poly head and contact beyond the diffusion; returns the y of the pad's inner and outer edges."""
    kit = canvas.kit
    bands = units.gate_bar(kit)
    half = max(row.GATE_HEAD, l) // 2

    def band(span):
        low, high = span
        return (low, high) if side == "bottom" else (height - high, height - low)

    y0, y1 = band((bands["head"][1], 0))
    canvas.rect("GatPoly", centre - l // 2, y0, centre + l // 2, y1)
    y0, y1 = band(bands["head"])
    canvas.rect("GatPoly", centre - half, y0, centre + half, y1)
    y0, y1 = band(bands["contact"])
    canvas.rect("Cont", centre - kit.CONT_SIZE // 2, y0, centre + kit.CONT_SIZE // 2, y1)
    inner, outer = bands["metal"][1], bands["metal"][0]
    if side == "top":
        return height - inner, height - outer
    return inner, outer


def _stub(canvas, x, y_from, y_to, net):
    """Metal1 as wide as a via's landing, so that no notch is left where the via lands."""
    kit = canvas.kit
    half = kit.VIA_SIZE // 2 + kit.VIA_ENCLOSURE
    low, high = sorted((y_from, y_to))
    canvas.rect("Metal1", x - half, low, x + half, high, net=net)


def _dummy(canvas, plan, the_row, l, rows, end):
    """Gate and outer column of an end dummy, joined by a Metal1 cap to the column it shares."""
    kit = canvas.kit
    device, height = plan["device"], plan["height"]
    finger = 0 if end == "left" else len(plan["fingers"]) - 1
    outer = device["columns"][0 if end == "left" else -1]
    shared = device["columns"][1 if end == "left" else -2]
    net = plan["columns"][1 if end == "left" else -2]

    # The cap goes on the side where the neighbouring unit has no gate contact.
    neighbour = plan["fingers"][1 if end == "left" else -2]
    side = OTHER_SIDE[the_row.roles[neighbour].gate_side]
    gate = device["gates"][finger]
    _, far = _gate_contact(canvas, (gate[0] + gate[1]) // 2, l, height, side)
    half = kit.VIA_SIZE // 2 + kit.VIA_ENCLOSURE
    x0, x1 = sorted((outer, shared))
    y0, y1 = (height, far) if side == "top" else (far, 0)

    # The cap reaches down to the last via landing of a shared source column, since the
    # gap beside the wider landing would be a Metal1 notch (M1.b).
    if net == the_row.source:
        landing = kit.VIA_SIZE // 2 + kit.VIA_ENDCAP
        y0, y1 = (min(y0, rows[-1] + landing), y1) if side == "top" else (y0, max(y1, rows[0] - landing))
    canvas.rect("Metal1", x0 - half, y0, x1 + half, y1, net=net)


def draw(canvas, name, spec, device_cells, device_reports):
    kit = canvas.kit
    the_row = row_of(name, spec)
    layout = plan(kit, name, spec)
    device, height, tracks, inner = layout["device"], layout["height"], layout["tracks"], layout["inner"]
    cell = device_cell(name)
    units.matches(kit, device, device_reports[cell])
    half = TRACK_WIDTH // 2

    # ring
    outer = guard.tie_ring(canvas, inner, the_row.ring, the_row.ring_net)
    left, right = outer[0], outer[2]

    # gates and dummies
    canvas.place(device_cells[cell], 0, 0)
    rows = units.via_rows(kit, layout["band"], height)
    for index, letter in enumerate(layout["fingers"]):
        if letter == "D":
            continue
        role = the_row.roles[letter]
        gate = device["gates"][index]
        centre = (gate[0] + gate[1]) // 2
        pad, _ = _gate_contact(canvas, centre, spec["l"], height, role.gate_side)
        y = tracks[(role.gate_side, role.gate)]
        _stub(canvas, centre, pad, y, role.gate)
        canvas.via("Metal1", centre, y, net=role.gate)
    for end in ("left", "right"):
        _dummy(canvas, layout, the_row, spec["l"], rows, end)

    # source and drain columns
    drain_side = {role.drain: role.drain_side for role in the_row.roles.values()}
    for x, net in list(zip(device["columns"], layout["columns"]))[1:-1]:
        if net == the_row.source:
            units.via_column(canvas, x, rows, net)
            continue
        y = tracks[(drain_side[net], net)]
        _stub(canvas, x, height if drain_side[net] == "top" else 0, y, net)
        canvas.via("Metal1", x, y, net=net)

    # source band over the diffusion
    canvas.rect("Metal2", left, layout["band"][0], right, layout["band"][1], net=the_row.source)
    if the_row.source == the_row.ring_net:
        for x in guard.side_centres(kit, inner):
            units.via_column(canvas, x, rows, the_row.source)

    # gate and drain tracks
    for (side, net), y in tracks.items():
        if side != "middle":
            canvas.rect("Metal2", left, y - half, right, y + half, net=net)

    # The mirror's gate track meets its input drain track by Metal3 over a source
    # column near the middle, where neither track has a via of its own.
    if spec["style"] == "mirror":
        sources = [x for x, net in zip(device["columns"][1:-1], layout["columns"][1:-1]) if net == the_row.source]
        x = min(sources, key=lambda column: abs(column - layout["width"] // 2))
        top, bottom = tracks[("top", "G")], tracks[("bottom", "IN")]
        for y in (top, bottom):
            canvas.via("Metal2", x, y, net="IN")
        canvas.rect("Metal3", x - half, bottom, x + half, top, net="IN")

    # ports
    width = guard.ring_width(kit)
    for net in the_row.ports:
        if net == the_row.ring_net:
            canvas.port(net, "Metal1", left, outer[1], left + width, inner[1])
            continue
        y = next(y for (_, track), y in tracks.items() if track == net)
        canvas.port(net, "Metal2", left, y - half, left + width, y + half)
    return layout
