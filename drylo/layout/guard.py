# ---------------------------------------------------------------------------
# guard.py: closed substrate and well tie rings
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Geometry, shared by the drawing below and the floorplans that don't draw
# ---------------------------------------------------------------------------
# Ring width: one contact and its diffusion enclosure on both sides.
def ring_width(kit):
    return kit.CONT_SIZE + 2 * kit.CONT_IN_ACTIV


def tie_box(kit, inner):
    """The outer edge of the tie diffusion whose inner edge is the box `inner`."""
    width = ring_width(kit)
    return (inner[0] - width, inner[1] - width, inner[2] + width, inner[3] + width)


def margin(kit, ring):
    """How far a ring's implant or well reaches beyond its tie: pSD (pSD.c1) for ptap, NWell (NW.e) for ntap."""
    return kit.PSD_ENCLOSURE if ring == "ptap" else kit.NWELL_OVER_NTAP


def ring_box(kit, inner, ring):
    """The box of all that a ring of kind `ring` draws around the box `inner`."""
    outer = tie_box(kit, inner)
    grow = margin(kit, ring)
    return (outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------
def _ring(canvas, layer, x0, y0, x1, y1, width, net=None):
    canvas.rect(layer, x0, y0, x1, y0 + width, net=net)
    canvas.rect(layer, x0, y1 - width, x1, y1, net=net)
    canvas.rect(layer, x0, y0 + width, x0 + width, y1 - width, net=net)
    canvas.rect(layer, x1 - width, y0 + width, x1, y1 - width, net=net)


def _tie(canvas, inner, net):
    kit = canvas.kit
    width = ring_width(kit)
    x0, y0, x1, y1 = tie_box(kit, inner)
    _ring(canvas, "Activ", x0, y0, x1, y1, width)
    _ring(canvas, "Metal1", x0, y0, x1, y1, width, net=net)

    # contacts: full rows along top and bottom, columns between them
    margin = kit.CONT_IN_ACTIV
    gap = kit.CONT_SPACE - kit.CONT_IN_ACTIV
    canvas.contacts(x0 + margin, y0 + margin, x1 - margin, y0 + width - margin)
    canvas.contacts(x0 + margin, y1 - width + margin, x1 - margin, y1 - margin)
    canvas.contacts(x0 + margin, inner[1] + gap, x0 + width - margin, inner[3] - gap)
    canvas.contacts(x1 - width + margin, inner[1] + gap, x1 - margin, inner[3] - gap)
    return (x0, y0, x1, y1)


# ---------------------------------------------------------------------------
# Rings
# ---------------------------------------------------------------------------
def ptap_ring(canvas, inner, net="VSS"):
    """A closed p+ substrate tie whose inner edge is the box `inner`; returns its outer box."""
    kit = canvas.kit
    outer = _tie(canvas, inner, net)
    _ring(canvas, "pSD", *ring_box(kit, inner, "ptap"), ring_width(kit) + 2 * margin(kit, "ptap"))
    return outer


def ntap_ring(canvas, inner, net="VDD"):
    """A closed n+ well tie in one NWell over the ring and all it holds; returns the NWell box."""
    _tie(canvas, inner, net)
    well = ring_box(canvas.kit, inner, "ntap")
    canvas.rect("NWell", *well)
    return well



# ---------------------------------------------------------------------------
# Shared rings of a tier
# ---------------------------------------------------------------------------
def reach(kit, ring):
    """From a ring's inner edge to the outer edge of all that it draws."""
    return ring_width(kit) + margin(kit, ring)


def well_pitch(kit):
    """Between the inner boxes of neighbouring ntap rings on different nets, their wells NW.b1 apart."""
    return 2 * reach(kit, "ntap") + kit.NWELL_SPACE_OTHER_NET


def rings_in_line(kit, widths, x0, y0, y1):
    """Inner boxes of rings of the given inner widths, left to right from x0, one well pitch apart."""
    boxes = []
    for width in widths:
        boxes.append((x0, y0, x0 + width, y1))
        x0 += width + well_pitch(kit)
    return boxes


def tier_box(kit, inners, ring):
    """The box of all that the rings around `inners` draw."""
    boxes = [ring_box(kit, inner, ring) for inner in inners]
    return (min(box[0] for box in boxes), min(box[1] for box in boxes),
            max(box[2] for box in boxes), max(box[3] for box in boxes))


def side_centres(kit, inner):
    """The x of the middle of a ring's left and right sides, where vias land."""
    width = ring_width(kit)
    return inner[0] - width + width // 2, inner[2] + width - width // 2


def tie_ring(canvas, inner, ring, net):
    """A ptap or ntap ring around `inner` on `net`; returns the outer box of its tie."""
    if ring == "ptap":
        return ptap_ring(canvas, inner, net)
    ntap_ring(canvas, inner, net)
    return tie_box(canvas.kit, inner)
