# ---------------------------------------------------------------------------
# resistors.py: two interleaved rppd strings in a ptap ring
# ---------------------------------------------------------------------------
# Segments stand upright, side by side, in the order D A B A B ... A B D. A
# string's segments are joined at alternate ends, so a link of A passes over
# the head of the B segment between its two ends and the other way round. At
# each end one string's links run on the near Metal2 track, over the heads, and
# the other's on the far track beyond them. The strings swap tracks at the other
# end, which gives each as many near links as far ones when the count is odd.
import functools
from dataclasses import dataclass

from drylo.errors import DryloError
from drylo.layout import guard, pcells

FIELDS = ("w", "l", "segments", "joined")
PORTS = {1: ("A", "B", "M", "VSS"), 0: ("A1", "A2", "B1", "B2", "VSS")}
MODEL = "rppd"

TRACK_WIDTH  = 260          # Metal2 link track
RING_OVERLAP = 100          # of a dummy's Metal1 bar into the ring
NEAR_TRACK   = {"top": "A", "bottom": "B"}


@dataclass(frozen=True)
class Link:
    net: str
    side: str               # A or B
    end: str                # top or bottom
    track: str              # near or far
    slots: tuple            # the two segments it joins


@dataclass(frozen=True)
class Plan:
    w: int
    l: int
    segments: int
    joined: int
    order: str              # D, A and B by slot, left to right
    pitch: int
    segment: tuple          # one segment's box: SalBlock across, pSD and EXTBlock along
    head_metal: tuple       # x0, x1 and the near and far distance of a head's Metal1 from the body
    links: tuple
    terminals: tuple        # (port or node, slot, end) of the strings' four ends
    inner: tuple
    box: tuple


# ---------------------------------------------------------------------------
# Record fields
# ---------------------------------------------------------------------------
def check(kit, spec, source, where):
    extra = sorted(set(spec) - set(FIELDS) - {"kind"})
    if extra:
        raise DryloError(source, f"{where}.{extra[0]}", f"unknown field; expected {', '.join(FIELDS)}")
    for field in FIELDS:
        if field not in spec:
            raise DryloError(source, f"{where}.{field}", "missing; expected a whole number")
        value = spec[field]
        if isinstance(value, bool) or not isinstance(value, int):
            raise DryloError(source, f"{where}.{field}", f"{value!r}; expected a whole number")
    pcells.check_device({"name": "segment", "kind": "rppd", "w": spec["w"], "l": spec["l"]}, kit, source, where)
    if spec["segments"] < 1:
        raise DryloError(source, f"{where}.segments", f"{spec['segments']}; expected 1 or more segments a side")
    if spec["joined"] not in (0, 1):
        raise DryloError(source, f"{where}.joined",
                         f"{spec['joined']}; expected 1 for strings that end at a common node M, or 0")


def devices(name, spec):
    return [{"name": segment_name(name), "kind": "rppd", "w": spec["w"], "l": spec["l"]}]


def segment_name(name):
    return f"{name}_segment"


# ---------------------------------------------------------------------------
# Plan, shared by box, shares and draw
# ---------------------------------------------------------------------------
def head(kit):
    """A segment's reach beyond its body at each end: Rppd.c, the contact, Cnt.d and Rppd.b."""
    return kit.RPPD_SALBLOCK_TO_CONT + kit.CONT_SIZE + kit.CONT_IN_GATE + kit.RPPD_PSD_ENCLOSURE


def track_distance(kit, track):
    """A link track's centre, outward from the body's end. The near track lies over the heads' contacts."""
    near = kit.RPPD_SALBLOCK_TO_CONT + kit.CONT_SIZE // 2
    return near if track == "near" else near + TRACK_WIDTH + kit.MX_SPACE


def _ring_clearance(kit, reach, layer_reach):
    """Distance from the body's edge to the ring's inner edge, for the strings' outermost layers."""
    ring_psd = kit.PSD_ENCLOSURE              # the ring's pSD reaches this far inside its inner edge
    return max(reach + kit.EXTBLOCK_TO_PSD + ring_psd,
               layer_reach + kit.PSD_SPACE + ring_psd,
               reach + kit.SALBLOCK_TO_ACTIV)


@functools.lru_cache(maxsize=1 << 12)
def _plan(kit, w, l, segments, joined):
    grid = kit.GRID
    across = kit.SALBLOCK_OVER_POLY
    along = head(kit)
    pitch = w + 2 * across + kit.SALBLOCK_SPACE
    order = "D" + "AB" * segments + "D"

    # links at alternate ends, A's on slots 1, 3, ... and B's on 2, 4, ...
    links = []
    for k in range(1, segments):
        end = "top" if k % 2 else "bottom"
        for side, first in (("A", 2 * k - 1), ("B", 2 * k)):
            track = "near" if NEAR_TRACK[end] == side else "far"
            links.append(Link(f"{side}_{k}", side, end, track, (first, first + 2)))

    # string ends
    last_end = "top" if segments % 2 else "bottom"
    ports = PORTS[joined]
    if joined:
        names = ("A", "M", "B", "M")
    else:
        names = ports[:4]
    terminals = ((names[0], 1, "bottom"), (names[1], 2 * segments - 1, last_end),
                 (names[2], 2, "bottom"), (names[3], 2 * segments, last_end))

    # ring, clear of the EXTBlock and pSD of the segments and of the far tracks' Metal1
    side_clearance = _ring_clearance(kit, across, kit.RPPD_PSD_ENCLOSURE)
    pad_reach = track_distance(kit, "far") + kit.VIA_SIZE // 2 + kit.VIA_ENDCAP
    end_clearance = {}
    for end in ("bottom", "top"):
        clearance = _ring_clearance(kit, along, along)
        if any(link.end == end and link.track == "far" for link in links):
            clearance = max(clearance, pad_reach + kit.M1_SPACE)
        end_clearance[end] = -(-clearance // grid) * grid
    side_clearance = -(-side_clearance // grid) * grid
    inner = (-side_clearance, -end_clearance["bottom"],
             (len(order) - 1) * pitch + w + side_clearance, l + end_clearance["top"])

    near = kit.RPPD_SALBLOCK_TO_CONT - kit.CONT_IN_GATE
    far = kit.RPPD_SALBLOCK_TO_CONT + kit.CONT_SIZE + kit.CONT_IN_GATE
    inset = kit.CONT_IN_GATE - kit.M1_ENDCAP
    return Plan(w=w, l=l, segments=segments, joined=joined, order=order, pitch=pitch,
                segment=(-across, -along, w + across, l + along), head_metal=(inset, w - inset, near, far),
                links=tuple(links), terminals=terminals, inner=inner,
                box=tuple(guard.ring_box(kit, inner, "ptap")))


def plan(kit, spec):
    return _plan(kit, spec["w"], spec["l"], spec["segments"], spec["joined"])


def box(kit, name, spec):
    return plan(kit, spec).box


def outward(the_plan, end, distance):
    """The y of a point `distance` beyond the body's end."""
    return -distance if end == "bottom" else the_plan.l + distance


def head_box(the_plan, slot, end):
    """A segment's head Metal1, as the PCell draws it."""
    x = slot * the_plan.pitch
    x0, x1, near, far = the_plan.head_metal
    y0, y1 = sorted((outward(the_plan, end, near), outward(the_plan, end, far)))
    return (x + x0, y0, x + x1, y1)


def centre(kit, the_plan, slot):
    return slot * the_plan.pitch + the_plan.w // 2 // kit.GRID * kit.GRID


def shares(kit, name, spec):
    the_plan = plan(kit, spec)
    x0, y0, x1, y1 = the_plan.box
    ix0, iy0, ix1, iy1 = the_plan.inner
    sx0, sy0, sx1, sy1 = the_plan.segment
    segment = (sx1 - sx0) * (sy1 - sy0)
    channels = 0
    for end, band in (("bottom", sy0 - iy0), ("top", iy1 - sy1)):
        if any(link.end == end for link in the_plan.links):
            channels += (ix1 - ix0) * band
    found = {
        "resistor strings":       segment * 2 * the_plan.segments,
        "dummies":                segment * 2,
        "rings and well spacing": (x1 - x0) * (y1 - y0) - (ix1 - ix0) * (iy1 - iy0),
        "routing channels":       channels,
    }
    found["spacing"] = (x1 - x0) * (y1 - y0) - sum(found.values())
    return found


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------
def _check_device(kit, name, the_plan, report):
    """The PCell's segment against the plan, so that box() stays the drawn box."""
    w, l = the_plan.w, the_plan.l
    expected = {
        "box":      list(the_plan.segment),
        "PolyRes":  [[0, 0, w, l]],
        "Metal1":   sorted(list(head_box(the_plan, 0, end)) for end in ("bottom", "top")),
    }
    found = {"box": report["box"], "PolyRes": report["layers"].get("PolyRes"),
             "Metal1": sorted(report["layers"].get("Metal1", []))}
    for key, value in expected.items():
        if found[key] != value:
            raise DryloError(name, f"rppd {key}", f"the PCell drew {found[key]}; expected {value}")


def _link(canvas, the_plan, link):
    kit = canvas.kit
    y = outward(the_plan, link.end, track_distance(kit, link.track))
    xs = [centre(kit, the_plan, slot) for slot in link.slots]
    half = TRACK_WIDTH // 2
    reach = kit.VIA_SIZE // 2 + kit.VIA_ENDCAP
    canvas.rect("Metal2", xs[0] - reach, y - half, xs[1] + reach, y + half, net=link.net)
    for x in xs:
        canvas.via("Metal1", x, y, net=link.net)
        if link.track == "far":
            # Metal1 stub from the head to the via, as wide as the via's landing
            stub = kit.VIA_SIZE // 2 + kit.VIA_ENCLOSURE
            head = outward(the_plan, link.end, track_distance(kit, "near"))
            lo, hi = sorted((y, head))
            canvas.rect("Metal1", x - stub, lo, x + stub, hi, net=link.net)


def draw(canvas, name, spec, device_cells, device_reports):
    kit = canvas.kit
    the_plan = plan(kit, spec)
    segment = segment_name(name)
    _check_device(kit, name, the_plan, device_reports[segment])
    inner = the_plan.inner

    # segments
    for slot in range(len(the_plan.order)):
        canvas.place(device_cells[segment], slot * the_plan.pitch, 0)

    # ring, with the dummies' heads tied to it
    outer = guard.ptap_ring(canvas, inner, "VSS")
    for slot, edge in ((0, inner[0] - RING_OVERLAP), (len(the_plan.order) - 1, inner[2] + RING_OVERLAP)):
        for end in ("bottom", "top"):
            x0, y0, x1, y1 = head_box(the_plan, slot, end)
            canvas.rect("Metal1", min(edge, x0), y0, max(edge, x1), y1, net="VSS")

    # links
    for link in the_plan.links:
        _link(canvas, the_plan, link)

    # ports on the end heads, and M on a bar between the last heads
    labelled = set()
    for net, slot, end in the_plan.terminals:
        if net == "M":
            if net in labelled:
                continue
            first = head_box(the_plan, slot, end)
            second = head_box(the_plan, slot + 1, end)
            canvas.rect("Metal1", first[0], first[1], second[2], second[3], net="M")
            canvas.port("M", "Metal1", first[2], first[1], second[0], second[3])
        else:
            canvas.port(net, "Metal1", *head_box(the_plan, slot, end))
        labelled.add(net)
    ring = guard.ring_width(kit)
    canvas.port("VSS", "Metal1", outer[0], outer[1], outer[0] + ring, inner[1])
    return {"box": the_plan.box, "plan": the_plan}


# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------
def strings(the_plan):
    """Each side's segments as (slot, first node, second node), from its first end to its last."""
    found = {}
    for side, start in (("A", 0), ("B", 2)):
        first, last = the_plan.terminals[start][0], the_plan.terminals[start + 1][0]
        nodes = [first] + [f"{side}_{k}" for k in range(1, the_plan.segments)] + [last]
        slots = [index for index, letter in enumerate(the_plan.order) if letter == side]
        found[side] = [(slot, nodes[k], nodes[k + 1]) for k, slot in enumerate(slots)]
    return found


def schematic(kit, name, spec):
    the_plan = plan(kit, spec)
    sizes = f"w={spec['w'] / 1000:g}u l={spec['l'] / 1000:g}u b=0 m=1"
    cards = []
    for side, segments in strings(the_plan).items():
        for index, (_, first, second) in enumerate(segments, 1):
            cards.append(f"X{side}{index} {first} {second} VSS {MODEL} {sizes}")
    for index in (1, 2):
        cards.append(f"XD{index} VSS VSS VSS {MODEL} {sizes}")
    return PORTS[spec["joined"]], cards
