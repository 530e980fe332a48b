# ---------------------------------------------------------------------------
# cells.py: the cells of one record, drawn and netlisted
# ---------------------------------------------------------------------------
import importlib
from pathlib import Path

import gdstk

from drylo.errors import DryloError
from drylo.files import read_json, write_atomic
from drylo.kits import get_kit
from drylo.layout import mirror, pair, pcells, row
from drylo.layout.draw import Canvas

KINDS = {
    "pair":   {"device": "nmos", "fields": ("w", "l", "units"), "module": pair},
    "mirror": {"device": "pmos", "fields": ("w", "l", "inputs", "outputs"), "module": mirror},
}
# Kinds drawn by a generator module of drylo.layout, each with FIELDS, check,
# devices, box, draw and schematic (see caps.py for the calls).
GENERATORS = {
    "cap_pair":   "caps",
    "res_pair":   "resistors",
    "tier":       "units",
    "finger_row": "fingers",
}
GENERATOR = "drylo.layout.cells"


def generator(kind):
    return importlib.import_module(f"drylo.layout.{GENERATORS[kind]}")


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------
def load(path):
    path = Path(path)
    record = read_json(path, "the cell record")
    if not isinstance(record, dict):
        raise DryloError(path, "record", "expected a table with kit and cells")
    kit = get_kit(record.get("kit"), path)
    cells = record.get("cells")
    if not isinstance(cells, dict) or not cells:
        raise DryloError(path, "cells", "expected a table of one or more cells")
    for name, spec in cells.items():
        where = f"cells.{name}"
        if not name.replace("_", "").isalnum():
            raise DryloError(path, where, "expected a cell name of letters, digits and _")
        if not isinstance(spec, dict) or spec.get("kind") not in KINDS and spec.get("kind") not in GENERATORS:
            kind = spec.get("kind") if isinstance(spec, dict) else spec
            raise DryloError(path, f"{where}.kind", f"{kind!r}; expected one of {', '.join([*KINDS, *GENERATORS])}")
        if spec["kind"] in GENERATORS:
            generator(spec["kind"]).check(kit, spec, path, where)
            continue
        expected = KINDS[spec["kind"]]["fields"]
        extra = sorted(set(spec) - set(expected) - {"kind"})
        if extra:
            raise DryloError(path, f"{where}.{extra[0]}", f"unknown field; expected {', '.join(expected)}")
        for field in expected:
            value = spec.get(field)
            if isinstance(value, bool) or not isinstance(value, int):
                raise DryloError(path, f"{where}.{field}", f"{value!r}; expected a whole number")
        pcells.check_device(unit_device(name, spec), kit, path, where)
        if spec["w"] < row.narrowest_unit(kit):
            raise DryloError(path, f"{where}.w", f"{spec['w']} nm; expected at least {row.narrowest_unit(kit)} nm, "
                             "the narrowest unit that the PCell draws as a plain rectangle")
        try:
            row_of(name, spec)
        except DryloError as error:
            raise DryloError(path, f"{where}.{error.field}", error.expected) from None
    return kit, cells


def unit_device(name, spec):
    return {"name": f"{name}_unit", "kind": KINDS[spec["kind"]]["device"],
            "w": spec["w"], "l": spec["l"], "ng": 1}


def row_of(name, spec):
    if spec["kind"] == "pair":
        return pair.row(name, spec["units"])
    return mirror.row(name, spec["inputs"], spec["outputs"])


# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------
def holds_transistors(spec):
    """Cells that check-layout holds to closed rings: the capacitor and resistor pairs hold none."""
    return spec["kind"] not in ("cap_pair", "res_pair")


def devices_of(name, spec):
    """The PCell requests of a cell."""
    if spec["kind"] in GENERATORS:
        return generator(spec["kind"]).devices(name, spec)
    return [unit_device(name, spec)]


def box_of(kit, name, spec):
    """A cell's planned box in nm, without drawing."""
    if spec["kind"] in GENERATORS:
        return tuple(generator(spec["kind"]).box(kit, name, spec))
    device = row.planned_device(kit, KINDS[spec["kind"]]["device"], spec["w"], spec["l"])
    return tuple(row.outline(kit, row_of(name, spec), device)["box"])


def draw(kit, name, spec, devices_gds, devices_json):
    """The cell as a gdstk library, with the canvas that records its wires."""
    library = gdstk.Library(unit=1e-9, precision=1e-9)
    source = gdstk.read_gds(str(devices_gds), unit=1e-9)
    if spec["kind"] in GENERATORS:
        canvas = Canvas(name, kit)
        wanted = {device["name"] for device in devices_of(name, spec)}
        found = {cell.name: cell for cell in source.cells if cell.name in wanted}
        missing = sorted(wanted - set(found))
        if missing:
            raise DryloError(devices_gds, missing[0], "no such cell; expected a device of the cell")
        drawn = generator(spec["kind"]).draw(canvas, name, spec, found, devices_json["cells"])
        library.add(canvas.cell, *canvas.cell.dependencies(True))
        return library, canvas, drawn
    unit_name = unit_device(name, spec)["name"]
    cell = next((c for c in source.cells if c.name == unit_name), None)
    if cell is None:
        raise DryloError(devices_gds, unit_name, "no such cell; expected the unit device")
    device = devices_json["cells"][unit_name]

    canvas = Canvas(name, kit)
    the_row = row_of(name, spec)
    drawn = row.draw(canvas, the_row, cell, device)
    if spec["kind"] == "mirror":
        _diode_strap(canvas, the_row, drawn, device)
    library.add(canvas.cell, *canvas.cell.dependencies(True))
    return library, canvas, drawn


def _diode_strap(canvas, the_row, drawn, device):
    """Metal3 from the gate track to the input drain track, at the row's centre."""
    kit = canvas.kit
    width = device["activ"][2] - device["activ"][0]
    centre = ((len(the_row.sequence) - 1) * drawn["pitch"] + width) // 2 // kit.GRID * kit.GRID
    top = drawn["tracks"][("top", "G")]
    bottom = drawn["tracks"][("bottom", "IN")]
    for y in (top, bottom):
        canvas.via("Metal2", centre, y, net="IN")
    half = row.TRACK_WIDTH // 2
    canvas.rect("Metal3", centre - half, bottom, centre + half, top, net="IN")


# ---------------------------------------------------------------------------
# Schematic
# ---------------------------------------------------------------------------
def _micron(nm):
    return f"{nm / 1000:g}u"


def schematic(kit, name, spec, record_path):
    if spec["kind"] in GENERATORS:
        ports, cards = generator(spec["kind"]).schematic(kit, name, spec)
        lines = [f"* {name}: generated by {GENERATOR} from {record_path}; change the record, not this file",
                 f".subckt {name} {' '.join(ports)}", *cards, f".ends {name}"]
        return "\n".join(lines) + "\n"
    module = KINDS[spec["kind"]]["module"]
    model = kit.MOS_MODELS[KINDS[spec["kind"]]["device"]]
    sizes = f"w={_micron(spec['w'])} l={_micron(spec['l'])} ng=1 m=1"
    lines = [f"* {name}: generated by {GENERATOR} from {record_path}; change the record, not this file",
             f".subckt {name} {' '.join(module.PORTS)}"]
    counts = {}
    for letter in row_of(name, spec).sequence:
        counts[letter] = counts.get(letter, 0) + 1
        drain, gate, source, bulk = module.terminals(letter)
        lines.append(f"X{letter}{counts[letter]} {drain} {gate} {source} {bulk} {model} {sizes}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------
def gds_path(build_dir, name):
    return Path(build_dir) / name / f"{name}.gds"


def build(record_path, build_dir, netlist_dir, only=None, log=print):
    kit, cells = load(record_path)
    names = list(cells) if not only else list(only)
    for name in names:
        if name not in cells:
            raise DryloError(record_path, "cells", f"'{name}' is not in the record")
    for count, name in enumerate(names, 1):
        spec = cells[name]
        log(f"[{count}/{len(names)}] {name}: PCells")
        folder = Path(build_dir) / name
        for stale in (gds_path(build_dir, name), folder / "devices.gds", folder / "devices.json"):
            stale.unlink(missing_ok=True)
        devices = pcells.build(devices_of(name, spec), folder, kit.NAME, source=record_path)

        log(f"[{count}/{len(names)}] {name}: layout and schematic")
        library, canvas, _ = draw(kit, name, spec, folder / "devices.gds", devices)
        temporary = folder / f".{name}.gds.part"
        library.write_gds(str(temporary))
        temporary.replace(gds_path(build_dir, name))
        write_atomic(Path(netlist_dir) / f"{name}.spice", schematic(kit, name, spec, record_path))
    return names
