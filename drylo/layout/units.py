# ---------------------------------------------------------------------------
# units.py: unmatched multi-finger transistors in one tier
# ---------------------------------------------------------------------------
# Each device is one PCell with shared diffusion. Its gates are contacted below
# the diffusion and leave to the gate tracks under the tier. Its source and
# drain columns meet Metal2 over the diffusion: the ring's net on a wide band
# across the ring, a net of this device alone on a track of its own above that,
# and a net that several devices share on a track above the tier. A gate net
# with a drain track is joined to it by a Metal3 strap.

import functools
import re

from drylo.errors import DryloError
from drylo.layout import guard, pcells, row

FIELDS        = ("ring", "ring_net", "devices")
DEVICE_FIELDS = ("name", "kind", "w", "l", "fingers", "d", "g", "s", "b")
RINGS         = {"ptap": "nmos", "ntap": "pmos"}
NET_NAME      = re.compile(r"[A-Za-z][A-Za-z0-9_]*\Z")

# The PMOS PCell draws pSD 180 nm beyond its diffusion, so neighbouring devices are kept
# close enough for their pSD to overlap; a gap of 360 to 670 nm would fail pSD.b.
NARROWEST_FINGER = 1000     # nm
DEVICE_GAP       = 300      # between neighbouring diffusions
TOP_FIRST        = 400      # from the tallest diffusion to the first track above
LEAST_BAND       = 600      # least height of the ring-net band over the diffusion
BOTTOM_FIRST     = row.FIRST_TRACK
TRACK_WIDTH      = row.TRACK_WIDTH
TRACK_PITCH      = row.TRACK_PITCH
RING_CLEARANCE   = row.RING_CLEARANCE


# ---------------------------------------------------------------------------
# Field check
# ---------------------------------------------------------------------------
def _whole(value, source, field, least, what):
    if isinstance(value, bool) or not isinstance(value, int):
        raise DryloError(source, field, f"{value!r}; expected a whole number")
    if value < least:
        raise DryloError(source, field, f"{value}; expected {what} of at least {least}")
    return value


def _net(value, source, field):
    if not isinstance(value, str) or not NET_NAME.match(value):
        raise DryloError(source, field, f"{value!r}; expected a net name of letters, digits and _")
    return value


def check(kit, spec, source, where):
    extra = sorted(set(spec) - set(FIELDS) - {"kind"})
    if extra:
        raise DryloError(source, f"{where}.{extra[0]}", f"unknown field; expected {', '.join(FIELDS)}")
    ring = spec.get("ring")
    if ring not in RINGS:
        raise DryloError(source, f"{where}.ring", f"{ring!r}; expected ptap or ntap")
    ring_net = _net(spec.get("ring_net"), source, f"{where}.ring_net")
    devices = spec.get("devices")
    if not isinstance(devices, list) or not devices:
        raise DryloError(source, f"{where}.devices", "expected a list of one or more devices")

    names = set()
    for index, device in enumerate(devices):
        at = f"{where}.devices[{index}]"
        if not isinstance(device, dict):
            raise DryloError(source, at, f"expected a table of {', '.join(DEVICE_FIELDS)}")
        extra = sorted(set(device) - set(DEVICE_FIELDS))
        if extra:
            raise DryloError(source, f"{at}.{extra[0]}", f"unknown field; expected {', '.join(DEVICE_FIELDS)}")
        missing = [field for field in DEVICE_FIELDS if field not in device]
        if missing:
            raise DryloError(source, f"{at}.{missing[0]}", "missing")

        # name and kind
        name = device["name"]
        if not isinstance(name, str) or not name.replace("_", "").isalnum():
            raise DryloError(source, f"{at}.name", f"{name!r}; expected a name of letters, digits and _")
        if name in names:
            raise DryloError(source, f"{at}.name", f"'{name}' is given twice")
        names.add(name)
        if device["kind"] != RINGS[ring]:
            raise DryloError(source, f"{at}.kind", f"{device['kind']!r}; expected {RINGS[ring]} in a {ring} ring")

        # sizes
        _whole(device["fingers"], source, f"{at}.fingers", 1, "a finger count")
        w = _whole(device["w"], source, f"{at}.w", NARROWEST_FINGER, "a finger width in nm")
        l = _whole(device["l"], source, f"{at}.l", kit.MOS_MIN_L, "a length in nm")
        for field, value in (("w", w), ("l", l)):
            if value % kit.FINGER_STEP:
                raise DryloError(source, f"{at}.{field}", f"{value} nm; expected a multiple of {kit.FINGER_STEP} nm")
        pcells.check_device(_request(name, device), kit, source, at)

        # nets
        for field in ("d", "g", "s", "b"):
            _net(device[field], source, f"{at}.{field}")
        if device["kind"] == "nmos" and device["b"] != ring_net:
            raise DryloError(source, f"{at}.b", f"'{device['b']}'; expected the ring net '{ring_net}', "
                             "since an NMOS has no well of its own")


# ---------------------------------------------------------------------------
# Devices and schematic
# ---------------------------------------------------------------------------
def _request(cell, device):
    return {"name": cell, "kind": device["kind"], "w": device["w"] * device["fingers"], "l": device["l"],
            "ng": device["fingers"]}


def device_cell(name, device):
    return f"{name}_{device['name']}"


def devices(name, spec):
    return [_request(device_cell(name, device), device) for device in spec["devices"]]


def ports(spec):
    """The devices' nets in order of appearance, with the ring's net last."""
    nets = []
    for device in spec["devices"]:
        for field in ("d", "g", "s", "b"):
            if device[field] not in nets and device[field] != spec["ring_net"]:
                nets.append(device[field])
    return (*nets, spec["ring_net"])


def _micron(nm):
    return f"{nm / 1000:g}u"


def schematic(kit, name, spec):
    cards = []
    for device in spec["devices"]:
        terminals = " ".join(device[field] for field in ("d", "g", "s", "b"))
        sizes = (f"w={_micron(device['w'] * device['fingers'])} l={_micron(device['l'])} "
                 f"ng={device['fingers']} m=1")
        cards.append(f"X{device['name']} {terminals} {kit.MOS_MODELS[device['kind']]} {sizes}")
    return ports(spec), cards


# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------
def _key(spec):
    return (spec["ring"], spec["ring_net"],
            tuple(tuple(device[field] for field in DEVICE_FIELDS) for device in spec["devices"]))


def finger_device(kit, fingers, w, l):
    """Diffusion width, gate and column places of the multi-finger device that the PCell draws."""
    start = kit.CONT_SIZE + kit.CONT_TO_GATE + kit.CONT_IN_ACTIV
    between = 2 * kit.CONT_TO_GATE + kit.CONT_SIZE
    pitch = l + between
    column = kit.CONT_IN_ACTIV + kit.CONT_SIZE // 2
    return {"width": 2 * start + fingers * l + (fingers - 1) * between, "height": w,
            "gates": tuple((start + index * pitch, start + index * pitch + l) for index in range(fingers)),
            "columns": tuple(column + index * pitch for index in range(fingers + 1))}


def gate_bar(kit):
    """Gate contact rows below the diffusion, as row.py places them: contact, Metal1 bar and poly head bands."""
    contact = max(kit.GATE_CONT_TO_ACTIV, kit.M1_SPACE + kit.M1_ENDCAP)
    return {"contact": (-contact - kit.CONT_SIZE, -contact),
            "metal": (-contact - kit.CONT_SIZE - kit.M1_ENDCAP, -contact + kit.M1_ENDCAP),
            "head": (-contact - kit.CONT_SIZE - kit.CONT_IN_GATE, -contact + kit.CONT_IN_GATE)}


def column_nets(device):
    """The net of each source and drain column, source first."""
    return [device["s"] if index % 2 == 0 else device["d"] for index in range(device["fingers"] + 1)]


@functools.lru_cache(maxsize=1 << 12)
def _plan(kit, key):
    ring, ring_net, records = key
    fields = [dict(zip(DEVICE_FIELDS, record)) for record in records]
    grid = kit.GRID

    # blocks: the shared ring first, then one for each foreign-bulk device
    shared = [device for device in fields if device["b"] == ring_net]
    foreign = [device for device in fields if device["b"] != ring_net]
    groups = ([(ring_net, shared)] if shared else []) + [(device["b"], [device]) for device in foreign]
    ring_nets = [net for net, _ in groups]

    # devices left to right, each block inside its own inner box
    placed, widths = [], []
    for index, (net, members) in enumerate(groups):
        x = RING_CLEARANCE
        for device in members:
            shape = finger_device(kit, device["fingers"], device["w"], device["l"])
            placed.append(dict(device, block=index, ring_net=net, x=x, **shape))
            x += shape["width"] + DEVICE_GAP
        widths.append(x - DEVICE_GAP + RING_CLEARANCE)

    # A column net of one device only is joined over its diffusion, above the ring-net
    # band; one that several devices share takes a track above the tier.
    users = {}
    for index, device in enumerate(placed):
        for net in column_nets(device):
            users.setdefault(net, set()).add(index)
    tallest = max(device["height"] for device in placed)
    top, bottom = [], []
    for device in placed:
        device["local"] = {}
        for net in column_nets(device):
            if net == device["ring_net"] or net in device["local"] or net in top:
                continue
            if len(users[net]) == 1 and net not in ring_nets:
                device["local"][net] = len(device["local"])
            else:
                top.append(net)
        if device["g"] not in bottom:
            bottom.append(device["g"])

    # The ring-net band is wide, since the source current of the whole tier runs along it
    # and a drop between two sources is a mirror error. Local tracks stack down from the
    # top of the tallest diffusion and the band ends a wide-metal space below them.
    landing = kit.VIA_SIZE // 2 + kit.VIA_ENDCAP
    locals_most = max(len(device["local"]) for device in placed)
    band_clear = landing + kit.MX_WIDE_SPACE
    highest = max(tallest - TRACK_PITCH // 2, LEAST_BAND + band_clear + (locals_most - 1) * TRACK_PITCH)
    band = (0, highest - (locals_most - 1) * TRACK_PITCH - band_clear if locals_most else tallest)
    for device in placed:
        device["local"] = {net: highest - level * TRACK_PITCH for net, level in device["local"].items()}
    first = max(tallest + TOP_FIRST, highest + TRACK_PITCH)
    tracks = {("top", net): first + index * TRACK_PITCH for index, net in enumerate(top)}
    tracks.update({("bottom", net): -BOTTOM_FIRST - index * TRACK_PITCH for index, net in enumerate(bottom)})

    # rings clear of the outermost via landing by a Metal1 space and a margin, as in row.py
    clearance = kit.VIA_SIZE // 2 + kit.VIA_ENDCAP + kit.M1_SPACE + 200
    top_reach = tracks[("top", top[-1])] if top else max(highest, tallest)
    y0 = (tracks[("bottom", bottom[-1])] - clearance) // grid * grid
    y1 = -(-(top_reach + clearance) // grid) * grid
    blocks = [{"net": net, "inner": inner, "outer": guard.tie_box(kit, inner)}
              for net, inner in zip(ring_nets, guard.rings_in_line(kit, widths, 0, y0, y1))]
    for device in placed:
        device["x"] += blocks[device["block"]]["inner"][0]

    # Metal3 straps join the gate track of a net to its drain, over a gate of a device that
    # drives the net, where no ring joins them.
    straps, used = [], []
    for net in bottom:
        if net in ring_nets:
            continue
        owner = next((device for device in placed if net in device["local"]), None)
        if owner is None and ("top", net) not in tracks:
            continue
        owner = owner or next(device for device in placed if net in column_nets(device))
        centres = [owner["x"] + (gate[0] + gate[1]) // 2 for gate in owner["gates"]]
        nearest = centres[len(centres) // 2]
        centres.sort(key=lambda x: abs(x - nearest))
        x = next((x for x in centres if all(abs(x - other) >= TRACK_PITCH for other in used)), None)
        if x is None:
            raise DryloError(owner["name"], "straps", f"no gate of the device is free for the strap of {net}")
        used.append(x)
        upper = owner["local"].get(net, tracks.get(("top", net)))
        straps.append((net, x, tracks[("bottom", net)], upper))

    box = guard.tier_box(kit, [block["inner"] for block in blocks], ring)
    return {"ring": ring, "ring_net": ring_net, "devices": placed, "blocks": blocks, "tracks": tracks,
            "band": band, "tallest": tallest, "straps": straps, "box": box}


def plan(kit, spec):
    return _plan(kit, _key(spec))


def box(kit, name, spec):
    return plan(kit, spec)["box"]


def shares(kit, name, spec):
    layout = plan(kit, spec)
    x0, y0, x1, y1 = layout["box"]
    gates = sum(device["fingers"] * device["l"] * device["height"] for device in layout["devices"])
    diffusion = sum(device["width"] * device["height"] for device in layout["devices"]) - gates
    inner_area, channels = 0, 0
    for block in layout["blocks"]:
        ix0, iy0, ix1, iy1 = block["inner"]
        inner_area += (ix1 - ix0) * (iy1 - iy0)
        channels += (ix1 - ix0) * ((iy1 - iy0) - layout["tallest"])
    return {"gates": gates, "diffusion and contacts": diffusion,
            "rings and well spacing": (x1 - x0) * (y1 - y0) - inner_area,
            "routing channels": channels,
            "spacing": inner_area - channels - gates - diffusion}


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------
def matches(kit, device, report):
    """Raise unless the PCell drew the planned diffusion, gates and columns."""
    expected = [0, 0, device["width"], device["height"]]
    gates = [(gate[0], gate[2]) for gate in report["gates"]]
    columns = sorted((box[0] + box[2]) // 2 for box in
                     (terminal["box"] for terminal in report["terminals"] if terminal["kind"] == "diffusion"))
    if report["activ"] != expected or gates != list(device["gates"]) or columns != list(device["columns"]):
        raise DryloError(report["name"], "geometry", f"diffusion {report['activ']}, gates {gates} and columns "
                         f"{columns}; expected {expected}, {list(device['gates'])} and {list(device['columns'])}")


def _gates(canvas, device, tracks):
    kit = canvas.kit
    bands = gate_bar(kit)
    x, l = device["x"], device["l"]
    half = max(row.GATE_HEAD, l) // 2
    centres = [x + (gate[0] + gate[1]) // 2 for gate in device["gates"]]

    # poly heads and contacts
    for centre in centres:
        canvas.rect("GatPoly", centre - l // 2, bands["head"][1], centre + l // 2, 0)
        canvas.rect("GatPoly", centre - half, bands["head"][0], centre + half, bands["head"][1])
        canvas.rect("Cont", centre - kit.CONT_SIZE // 2, bands["contact"][0],
                    centre + kit.CONT_SIZE // 2, bands["contact"][1])

    # Metal1 bar, at least the minimum area for a single finger
    height = bands["metal"][1] - bands["metal"][0]
    left, right = centres[0] - kit.CONT_SIZE // 2, centres[-1] + kit.CONT_SIZE // 2
    least = -(-kit.M1_MIN_AREA // height // (2 * kit.GRID)) * 2 * kit.GRID
    if right - left < least:
        middle = (left + right) // 2
        left, right = middle - least // 2, middle + least // 2
    net = device["g"]
    canvas.rect("Metal1", left, bands["metal"][0], right, bands["metal"][1], net=net)

    # A stub as wide as the via's landing leaves no notch between the landing and the bar.
    y = tracks[("bottom", net)]
    half = kit.VIA_SIZE // 2 + kit.VIA_ENCLOSURE
    for centre in centres:
        canvas.rect("Metal1", centre - half, y, centre + half, bands["metal"][0], net=net)
        canvas.via("Metal1", centre, y, net=net)


def via_rows(kit, band, height):
    """Heights of a column of vias into the ring-net band, within the band and the diffusion."""
    landing = kit.VIA_SIZE // 2 + kit.VIA_ENDCAP
    pitch = kit.VIA_SIZE + kit.VIA_SPACE
    first, last = band[0] + landing, min(band[1], height) - landing
    return list(range(first, last + 1, pitch)) or [first]


def via_column(canvas, x, rows, net):
    """Vias up a Metal1 column, on a strip as wide as their landings so that no notch is left between them."""
    kit = canvas.kit
    half = kit.VIA_SIZE // 2 + kit.VIA_ENCLOSURE
    landing = kit.VIA_SIZE // 2 + kit.VIA_ENDCAP
    canvas.rect("Metal1", x - half, rows[0] - landing, x + half, rows[-1] + landing, net=net)
    for y in rows:
        canvas.via("Metal1", x, y, net=net)


def _columns(canvas, device, tracks, band):
    kit = canvas.kit
    half = TRACK_WIDTH // 2
    rows = via_rows(kit, band, device["height"])
    for offset, net in zip(device["columns"], column_nets(device)):
        centre = device["x"] + offset
        if net == device["ring_net"]:
            via_column(canvas, centre, rows, net)
            continue
        y = device["local"].get(net, tracks.get(("top", net)))
        if y > device["height"]:
            canvas.rect("Metal1", centre - kit.M1_WIDTH // 2, device["height"], centre + kit.M1_WIDTH // 2, y,
                        net=net)
        canvas.via("Metal1", centre, y, net=net)

    # local tracks over the device
    for net, y in device["local"].items():
        canvas.rect("Metal2", device["x"], y - half, device["x"] + device["width"], y + half, net=net)


def draw(canvas, name, spec, device_cells, device_reports):
    kit = canvas.kit
    layout = plan(kit, spec)
    tracks, band = layout["tracks"], layout["band"]
    half = TRACK_WIDTH // 2

    # rings
    for block in layout["blocks"]:
        guard.tie_ring(canvas, block["inner"], layout["ring"], block["net"])

    # devices
    for device in layout["devices"]:
        cell = device_cell(name, device)
        matches(kit, device, device_reports[cell])
        canvas.place(device_cells[cell], device["x"], 0)
        _gates(canvas, device, tracks)
        _columns(canvas, device, tracks, band)

    # ring-net band over each block's diffusion
    for index, block in enumerate(layout["blocks"]):
        members = [device for device in layout["devices"] if device["block"] == index]
        if not any(device["s"] == block["net"] or device["d"] == block["net"] for device in members):
            continue
        outer = block["outer"]
        canvas.rect("Metal2", outer[0], band[0], outer[2], band[1], net=block["net"])
        for x in guard.side_centres(kit, block["inner"]):
            via_column(canvas, x, via_rows(kit, band, band[1]), block["net"])

    # tracks across the tier, joined to the rings of their net
    left, right = layout["blocks"][0]["outer"][0], layout["blocks"][-1]["outer"][2]
    for (side, net), y in tracks.items():
        canvas.rect("Metal2", left, y - half, right, y + half, net=net)
        for block in layout["blocks"]:
            if block["net"] == net:
                for x in guard.side_centres(kit, block["inner"]):
                    canvas.via("Metal1", x, y, net=net)

    # straps
    for net, x, bottom, top in layout["straps"]:
        for y in (top, bottom):
            canvas.via("Metal2", x, y, net=net)
        canvas.rect("Metal3", x - half, bottom, x + half, top, net=net)

    # ports, on a track's left end or on the ring
    width = guard.ring_width(kit)
    local = {net: (device["x"], y) for device in layout["devices"] for net, y in device["local"].items()}
    for net in ports(spec):
        y = tracks.get(("top", net), tracks.get(("bottom", net)))
        if y is not None:
            canvas.port(net, "Metal2", left, y - half, left + width, y + half)
            continue
        if net in local:
            x, y = local[net]
            canvas.port(net, "Metal2", x, y - half, x + width, y + half)
            continue
        block = next(block for block in layout["blocks"] if block["net"] == net)
        outer, inner = block["outer"], block["inner"]
        canvas.port(net, "Metal1", outer[0], outer[1], outer[0] + width, inner[1])
    return layout
