# ---------------------------------------------------------------------------
# draw.py: shapes on the 5 nm grid, in integer nanometres
# ---------------------------------------------------------------------------
import gdstk

from drylo.errors import DryloError


class Canvas:
    """One gdstk cell that accepts only whole, on-grid nanometres."""

    def __init__(self, name, kit):
        self.kit = kit
        self.cell = gdstk.Cell(name)
        self.wires = []
        self.ports = {}

    # -----------------------------------------------------------------------
    # Primitives
    # -----------------------------------------------------------------------
    def _check(self, *values):
        for value in values:
            if isinstance(value, bool) or not isinstance(value, int) or value % self.kit.GRID:
                raise DryloError(self.cell.name, "coordinate",
                                 f"{value!r} is not a whole multiple of the {self.kit.GRID} nm grid")

    def rect(self, layer, x0, y0, x1, y1, datatype=None, net=None):
        self._check(x0, y0, x1, y1)
        if x1 <= x0 or y1 <= y0:
            raise DryloError(self.cell.name, layer, f"empty rectangle ({x0}, {y0}, {x1}, {y1})")
        number, default = self.kit.LAYERS[layer]
        shape = gdstk.rectangle((x0, y0), (x1, y1), layer=number,
                                datatype=default if datatype is None else datatype)
        self.cell.add(shape)
        if net is not None:
            self.wires.append((net, layer, (x0, y0, x1, y1)))
        return shape

    def place(self, cell, x, y, flip=False):
        """Place a cell at (x, y); flip turns it upside down (y to -y)."""
        self._check(x, y)
        reference = gdstk.Reference(cell, (x, y), x_reflection=flip)
        self.cell.add(reference)
        return reference

    # -----------------------------------------------------------------------
    # Vias and contacts
    # -----------------------------------------------------------------------
    def via(self, lower, x, y, net=None):
        """A via from metal `lower` to the metal above, centred at (x, y), with landing pads."""
        kit = self.kit
        upper = kit.METALS[kit.METALS.index(lower) + 1]
        half = kit.VIA_SIZE // 2
        cut = kit.VIA_SIZE - half
        self.rect(kit.VIAS[lower], x - half, y - half, x + cut, y + cut)
        side = half + kit.VIA_ENCLOSURE
        end = half + kit.VIA_ENDCAP
        self.rect(lower, x - side, y - end, x + cut + kit.VIA_ENCLOSURE, y + cut + kit.VIA_ENDCAP, net=net)
        self.rect(upper, x - end, y - side, x + cut + kit.VIA_ENDCAP, y + cut + kit.VIA_ENCLOSURE, net=net)

    def contacts(self, x0, y0, x1, y1):
        """A row or column of contacts centred in the box, at the smallest legal pitch."""
        kit = self.kit
        pitch = kit.CONT_SIZE + kit.CONT_SPACE
        horizontal = (x1 - x0) >= (y1 - y0)
        length = (x1 - x0) if horizontal else (y1 - y0)
        count = max(1, (length + kit.CONT_SPACE) // pitch)
        used = count * pitch - kit.CONT_SPACE
        start = (length - used) // 2 // kit.GRID * kit.GRID
        for index in range(count):
            offset = start + index * pitch
            if horizontal:
                cx0, cy0 = x0 + offset, (y0 + y1 - kit.CONT_SIZE) // 2 // kit.GRID * kit.GRID
            else:
                cx0, cy0 = (x0 + x1 - kit.CONT_SIZE) // 2 // kit.GRID * kit.GRID, y0 + offset
            self.rect("Cont", cx0, cy0, cx0 + kit.CONT_SIZE, cy0 + kit.CONT_SIZE)
        return count

    # -----------------------------------------------------------------------
    # Ports
    # -----------------------------------------------------------------------
    def port(self, name, layer, x0, y0, x1, y1):
        number, _ = self.kit.LAYERS[layer]
        self.rect(layer, x0, y0, x1, y1, datatype=self.kit.PIN_DATATYPE)
        self.cell.add(gdstk.Label(name, ((x0 + x1) // 2, (y0 + y1) // 2), layer=number,
                                  texttype=self.kit.TEXT_DATATYPE))
        self.ports[name] = (layer, (x0, y0, x1, y1))

    def wire_length(self, net):
        """Drawn length of a net's wires, each taken along its longer side."""
        total = 0
        for name, _, (x0, y0, x1, y1) in self.wires:
            if name == net:
                total += max(x1 - x0, y1 - y0)
        return total
