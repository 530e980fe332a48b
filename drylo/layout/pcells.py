# ---------------------------------------------------------------------------
# pcells.py: kit device cells from the SG13_dev PCells
# ---------------------------------------------------------------------------
# The same file runs twice: as a module, where it checks the request and starts
# KLayout, and as the script that `klayout -zz -r` runs, where `request`,
# `gds_out` and `json_out` arrive from -rd.

import json
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

MOS_KINDS     = ("nmos", "pmos")
TAP_KINDS     = ("ptap1", "ntap1")
PASSIVE_KINDS = ("cmim", "rppd")


# ---------------------------------------------------------------------------
# Request checks
# ---------------------------------------------------------------------------
def _whole(value, source, field):
    if isinstance(value, bool) or not isinstance(value, int):
        from drylo.errors import DryloError
        raise DryloError(source, field, f"{value!r} is not a whole number of nanometres")
    return value


def check_device(device, kit, source, where):
    from drylo.errors import DryloError

    if not isinstance(device, dict):
        raise DryloError(source, where, "expected a table with name, kind, w, l and ng")
    name = device.get("name")
    if not isinstance(name, str) or not name.replace("_", "").isalnum():
        raise DryloError(source, f"{where}.name", f"{name!r} is not a cell name of letters, digits and _")
    kind = device.get("kind")
    kinds = MOS_KINDS + TAP_KINDS + PASSIVE_KINDS
    if kind not in kinds:
        raise DryloError(source, f"{where}.kind", f"{kind!r}; expected one of {', '.join(kinds)}")

    if kind in PASSIVE_KINDS:
        least = kit.CMIM_MIN_SIDE if kind == "cmim" else kit.RPPD_MIN_W
        most = kit.CMIM_MAX_SIDE if kind == "cmim" else kit.RPPD_MAX_SIDE
        for field in ("w", "l"):
            value = _whole(device.get(field), source, f"{where}.{field}")
            floor = least if kind == "cmim" or field == "w" else kit.RPPD_MIN_L
            if value < floor or value > most:
                raise DryloError(source, f"{where}.{field}", f"{value} nm; expected {floor} nm to {most} nm")
            if value % kit.GRID:
                raise DryloError(source, f"{where}.{field}", f"{value} nm; expected a multiple of {kit.GRID} nm")
        return

    if kind in TAP_KINDS:
        for field in ("w", "l"):
            value = _whole(device.get(field), source, f"{where}.{field}")
            if value < kit.CONT_SIZE + 2 * kit.CONT_IN_ACTIV:
                raise DryloError(source, f"{where}.{field}",
                                 f"{value} nm; expected at least {kit.CONT_SIZE + 2 * kit.CONT_IN_ACTIV} nm")
        return

    w = _whole(device.get("w"), source, f"{where}.w")
    l = _whole(device.get("l"), source, f"{where}.l")
    ng = device.get("ng")
    if isinstance(ng, bool) or not isinstance(ng, int) or ng < 1:
        raise DryloError(source, f"{where}.ng", f"{ng!r}; expected a whole number of 1 or more")
    if w < kit.MOS_MIN_W * ng:
        raise DryloError(source, f"{where}.w",
                         f"{w} nm on {ng} finger(s) gives fingers below the minimum width of {kit.MOS_MIN_W} nm")
    if l < kit.MOS_MIN_L:
        raise DryloError(source, f"{where}.l", f"{l} nm is below the minimum length of {kit.MOS_MIN_L} nm")
    if l % kit.FINGER_STEP:
        raise DryloError(source, f"{where}.l", f"{l} nm; expected a multiple of {kit.FINGER_STEP} nm")
    if w % ng or (w // ng) % kit.FINGER_STEP:
        raise DryloError(source, f"{where}.w",
                         f"{w} nm over {ng} fingers; expected a finger width that is a multiple of "
                         f"{kit.FINGER_STEP} nm")


def check_request(devices, kit_name, source):
    from drylo.errors import DryloError
    from drylo.kits import get_kit

    kit = get_kit(kit_name, source)
    if not isinstance(devices, list) or not devices:
        raise DryloError(source, "devices", "expected a list of one or more devices")
    names = set()
    for index, device in enumerate(devices):
        check_device(device, kit, source, f"devices[{index}]")
        if device["name"] in names:
            raise DryloError(source, f"devices[{index}].name", f"'{device['name']}' is given twice")
        names.add(device["name"])
    return kit


# ---------------------------------------------------------------------------
# KLayout run
# ---------------------------------------------------------------------------
def klayout_path(kit):
    from drylo.errors import DryloError

    path = os.environ.get("KLAYOUT_PATH", "")
    if not path:
        raise DryloError("environment", "KLAYOUT_PATH", "not set; expected the kit's klayout folder")
    library = Path(path) / "python" / "sg13g2_pycell_lib"
    if not library.is_dir():
        raise DryloError("environment", "KLAYOUT_PATH",
                         f"'{path}' holds no python/sg13g2_pycell_lib; expected the {kit.NAME} klayout folder")
    return path


def build(devices, outdir, kit_name="ihp-sg13g2", source="devices"):
    """Write outdir/devices.gds and outdir/devices.json, or neither."""
    from drylo.errors import DryloError

    kit = check_request(devices, kit_name, source)
    path = klayout_path(kit)
    klayout = shutil.which("klayout")
    if klayout is None:
        raise DryloError("environment", "klayout", "not on PATH; expected KLayout 0.30")

    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=outdir, prefix=".pcells-") as work:
        work = Path(work)
        request = work / "request.json"
        request.write_text(json.dumps({"kit": kit_name, "devices": devices}))
        gds_tmp, json_tmp = work / "devices.gds", work / "devices.json"
        # The kit's PCell library writes and deletes fixed file names in the temporary folder
        # while it loads, so runs that share one folder break each other.
        env = dict(os.environ, KLAYOUT_PATH=path, TMPDIR=str(work))
        run = subprocess.run(
            [klayout, "-zz", "-r", str(Path(__file__).resolve()),
             "-rd", f"root={Path(__file__).resolve().parents[2]}", "-rd", f"request={request}", "-rd", f"gds_out={gds_tmp}", "-rd", f"json_out={json_tmp}"],
            env=env, capture_output=True, text=True, timeout=600)
        lines = [line for line in (run.stdout + run.stderr).splitlines() if line.strip()]
        failures = [line for line in lines if line.startswith("PCELL ERROR")]
        if failures:
            field, _, expected = failures[0][len("PCELL ERROR "):].partition(": ")
            raise DryloError(source, field, expected)
        if run.returncode != 0 or not gds_tmp.is_file() or not json_tmp.is_file():
            last = lines[-1] if lines else "no output"
            raise DryloError(source, "klayout", f"the PCell run failed ({last})")
        os.replace(gds_tmp, outdir / "devices.gds")
        os.replace(json_tmp, outdir / "devices.json")
    return json.loads((outdir / "devices.json").read_text())


# ---------------------------------------------------------------------------
# Inside KLayout
# ---------------------------------------------------------------------------
def _box(box):
    return [box.left, box.bottom, box.right, box.top]


def _parameters(device):
    um = lambda nm: f"{nm / 1000:g}u"
    if device["kind"] in MOS_KINDS:
        return {"w": um(device["w"]), "l": um(device["l"]), "ng": str(device["ng"])}
    if device["kind"] == "rppd":
        # one straight body: no bends, the kit's least head spacing
        return {"w": um(device["w"]), "l": um(device["l"]), "b": "0", "ps": "0.18u"}
    return {"w": um(device["w"]), "l": um(device["l"])}


def _layer_boxes(pya, layout, cell, layers):
    """The bounding box of each merged polygon, by layer name, for every kit layer the cell draws on."""
    found = {}
    for name, (number, datatype) in layers.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        region = pya.Region(cell.begin_shapes_rec(index)).merged()
        if not region.is_empty():
            found[name] = sorted(_box(polygon.bbox()) for polygon in region.each())
    return found


def _terminals(pya, layout, cell, layers):
    def region(name):
        number, datatype = layers[name]
        index = layout.find_layer(number, datatype)
        if index is None:
            return pya.Region()
        return pya.Region(cell.begin_shapes_rec(index)).merged()

    activ, poly, metal1 = region("Activ"), region("GatPoly"), region("Metal1")
    terminals = []
    for polygon in metal1.each():
        piece = pya.Region(polygon)
        if not (piece & poly).is_empty():
            kind = "gate"
        elif not (piece & activ).is_empty():
            kind = "diffusion"
        else:
            kind = "metal"
        terminals.append({"kind": kind, "box": _box(polygon.bbox())})
    terminals.sort(key=lambda t: (t["box"][0], t["box"][1]))
    gates = sorted((_box(p.bbox()) for p in (poly & activ).each()), key=lambda b: b[0])
    return terminals, gates, _box(activ.bbox()) if not activ.is_empty() else None


def _draw(root, request_path, gds_path, json_path):
    import pya

    sys.path.insert(0, root)
    from drylo.kits import get_kit

    request = json.loads(Path(request_path).read_text())
    kit = get_kit(request["kit"])
    library = pya.Library.library_by_name(kit.PCELL_LIBRARY)
    if library is None:
        print(f"PCELL ERROR KLAYOUT_PATH: the PCell library {kit.PCELL_LIBRARY} did not load")
        sys.exit(1)

    layout = pya.Layout()
    layout.technology_name = kit.TECHNOLOGY
    report = {"kit": kit.NAME, "cells": {}}
    for index, device in enumerate(request["devices"]):
        proxy = layout.create_cell(device["kind"], kit.PCELL_LIBRARY, _parameters(device))
        if proxy is None or proxy.bbox().empty():
            print(f"PCELL ERROR devices[{index}]: the PCell {device['kind']} wrote no cell")
            sys.exit(1)
        cell = layout.create_cell(device["name"])
        cell.copy_tree(proxy)
        terminals, gates, activ = _terminals(pya, layout, cell, kit.LAYERS)
        report["cells"][device["name"]] = dict(
            device, box=_box(cell.bbox()), activ=activ, gates=gates, terminals=terminals,
            layers=_layer_boxes(pya, layout, cell, kit.LAYERS))

    keep = {layout.cell(name).cell_index() for name in report["cells"]}
    for index in [c.cell_index() for c in layout.each_cell() if c.cell_index() not in keep]:
        if layout.is_valid_cell_index(index):
            layout.delete_cell(index)

    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(gds_path), options)
    Path(json_path).write_text(json.dumps(report, indent=1))


if __name__ == "__main__" and "request" in globals():
    _draw(root, request, gds_out, json_out)  # noqa: F821
