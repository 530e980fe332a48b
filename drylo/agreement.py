# ---------------------------------------------------------------------------
# agreement.py: raw predictions against simulation and drawn boxes
# ---------------------------------------------------------------------------
import csv
import json
import math
from pathlib import Path
from typing import NamedTuple

from drylo import crosscheck
from drylo.errors import DryloError
from drylo.files import write_atomic
from drylo.sim import signoff_sim

CONFIG    = "signoff/tia_ota.toml"
RECORD    = "designs/tia_ota.json"
CELLS     = "designs/cells.json"
TABLES    = "tests/cases/gmid"
BENCHES   = ("devices", "loopgain", "noise")
CORNER    = ("tt", "tt", 27, 1.2)       # name, process, temperature, vdd
TOLERANCE = 0.25

# Figures of the configuration's rows at tt, and the devices deck's input pair
ROW_FIGURES = {
    # prediction  line                        row       unit
    "gbw":       ("GBW",                      "gbw",    "MHz"),
    "noise":     ("input noise at 1 MHz",     "noise",  "nV/rtHz"),
}
PAIR_SIDES  = {"A": "gm_1a_us", "B": "gm_1b_us"}
PAIR_BLOCK  = "input_pair"


class Line(NamedTuple):
    """One comparison; measured and ratio are None where nothing is drawn yet."""
    name: str
    unit: str
    predicted: float
    measured: float | None
    source: str
    ratio: float | None
    agrees: bool


# ---------------------------------------------------------------------------
# Judging
# ---------------------------------------------------------------------------
def line(name, unit, predicted, measured, source):
    for label, value in (("predicted", predicted), ("measured", measured)):
        if value is None and label == "measured":
            continue
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise DryloError(source, name, f"{label} value {value!r}; expected a positive number")
    if measured is None:
        return Line(name, unit, float(predicted), None, source, None, False)
    ratio, agrees = crosscheck.agreement(name, float(predicted), float(measured), TOLERANCE)
    return Line(name, unit, float(predicted), float(measured), source, ratio, agrees)


def worst(lines):
    """The compared line furthest from agreement; the first of equals."""
    compared = [item for item in lines if item.ratio is not None]
    if not compared:
        raise DryloError("agreement", "lines", "none compared; expected at least one measured figure")
    return max(compared, key=lambda item: abs(item.ratio - 1))


# ---------------------------------------------------------------------------
# Measured figures
# ---------------------------------------------------------------------------
def read_rows(path, rows, where="tt"):
    """The values of the named rows at one corner from signoff's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise DryloError(path, "file", "missing; expected the values that signoff sim leaves")
    found = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DryloError(path, "line 1", f"{','.join(reader.fieldnames or [])!r}; expected the columns row, "
                                             "where, value")
        for number, entry in enumerate(reader, 2):
            if None in entry or None in entry.values():
                raise DryloError(path, f"line {number}", "wrong number of columns; expected row, where, value, ...")
            if entry["row"] not in rows or entry["where"] != where:
                continue
            try:
                value = float(entry["value"])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise DryloError(path, f"line {number}", f"{entry['row']} is {entry['value']!r}; expected a number")
            found[entry["row"]] = value
    for row in rows:
        if row not in found:
            raise DryloError(path, f"{row} at {where}", "no value; expected it from signoff sim")
    return found


def simulate(out, config=CONFIG):
    return signoff_sim(config, BENCHES, Path(out) / "sim", corners=[CORNER[0]], samples=0, schematic=True,
                       log=Path(out) / "signoff.log", expected=f"the {', '.join(BENCHES)} runs at {CORNER[0]}")


# ---------------------------------------------------------------------------
# Drawn boxes
# ---------------------------------------------------------------------------
def drawn_area_um2(gds):
    import gdstk

    gds = Path(gds)
    if not gds.is_file():
        raise DryloError(gds, "file", "missing; expected the drawn cell")
    tops = gdstk.read_gds(str(gds), unit=1e-9).top_level()
    if len(tops) != 1:
        raise DryloError(gds, "top cell", f"{len(tops)} found; expected one")
    box = tops[0].bounding_box()
    if box is None:
        raise DryloError(gds, tops[0].name, "empty; expected a drawn cell")
    (x0, y0), (x1, y1) = box
    return (x1 - x0) * (y1 - y0) / 1e6


def pair_cell(record):
    """The record's input pair as the floorplan plans it: a row on one diffusion where the units allow, else a
    row of one-finger units."""
    from drylo.topologies import tia_ota

    shared = tia_ota.record_cells(record)["input_pair_rows"]
    if shared is not None:
        return shared
    device = record["devices"][PAIR_BLOCK]
    return {"kind": "pair", "w": round(device["w_um"] * 1000 / device["ng"]), "l": round(device["l_um"] * 1000),
            "units": device["m"] * device["ng"]}


def draw_pair(record, out):
    """Draw the record's input pair row with the generator that the floorplan plans it with; its GDS."""
    from drylo.layout import cells

    folder = Path(out) / "cells"
    cell_record = folder / "cells.json"
    write_atomic(cell_record, json.dumps({"kit": record["kit"], "cells": {PAIR_BLOCK: pair_cell(record)}}) + "\n")
    cells.build(cell_record, folder, folder / "netlists", log=lambda text: None)
    return cells.gds_path(folder, PAIR_BLOCK)


def cell_lines(build, record_path=CELLS):
    """The matched cells' planned boxes against the ones that `make layout-cells` drew in build/."""
    from drylo.layout import cells
    from drylo.layout.floorplan import cell_box

    kit, specs = cells.load(record_path)
    lines = []
    for name, spec in specs.items():
        gds = cells.gds_path(build, name)
        x0, y0, x1, y1 = cell_box(kit, name, spec)
        lines.append(line(f"area, cell {name}", "um2", (x1 - x0) * (y1 - y0) / 1e6, drawn_area_um2(gds), gds))
    return lines


# ---------------------------------------------------------------------------
# Check
# ---------------------------------------------------------------------------
def predictions(record, tables):
    from drylo.topologies import tia_ota

    plan = tia_ota.floorplan(record)
    name, _, _, vdd = CORNER
    output = tia_ota.predict(record, tables, name, vdd, plan)
    block = next((item for item in plan.blocks if item.name == PAIR_BLOCK), None)
    if block is None:
        raise DryloError("floorplan", PAIR_BLOCK, "no such block; expected the input pair row")
    return {
        "gm_us":     output["details"]["gm1_ms"] * 1e3,
        "gbw":       output["figures"]["loopgain.gbw_mhz"],
        "noise":     output["figures"]["noise.vn_1mhz_nv"],
        "pair_um2":  block.width_um * block.height_um,
        "box_um2":   plan.area_um2,
    }


def pair_lines(gm_us, spec):
    """The input pair's predicted gm against the devices deck's, a line for each side."""
    log, printed = crosscheck.run_figures(spec, "devices", CORNER[0])
    return [line(f"input pair gm, side {side}", "uS", gm_us, crosscheck.figure(printed, name, log), log)
            for side, name in PAIR_SIDES.items()]


def compare(predicted, spec, pair_gds, cells_built):
    """Every line: the pair's gm a side, GBW, noise, and the areas drawn so far."""
    lines = pair_lines(predicted["gm_us"], spec)
    values = Path(spec) / "values.csv"
    rows = read_rows(values, tuple(row for _, row, _ in ROW_FIGURES.values()))
    lines += [line(label, unit, predicted[name], rows[row], values)
              for name, (label, row, unit) in ROW_FIGURES.items()]
    lines.append(line(f"area, {PAIR_BLOCK} row", "um2", predicted["pair_um2"], drawn_area_um2(pair_gds), pair_gds))
    lines += cell_lines(cells_built)
    lines.append(line("area, tia_ota box", "um2", predicted["box_um2"], None, "floorplan"))
    return lines


def report(lines):
    verdict = {True: "within", False: "OUTSIDE"}
    text = [f"{'figure':30}{'unit':>9}{'predicted':>12}{'measured':>12}{'ratio':>9}  {TOLERANCE * 100:g} %"]
    for item in lines:
        if item.ratio is None:
            text.append(f"{item.name:30}{item.unit:>9}{item.predicted:12.4g}{'not drawn':>12}{'':>9}  open")
        else:
            text.append(f"{item.name:30}{item.unit:>9}{item.predicted:12.4g}{item.measured:12.4g}"
                        f"{item.ratio:9.3f}  {verdict[item.agrees]}")
    least = worst(lines)
    compared = [item for item in lines if item.ratio is not None]
    misses = [item for item in compared if not item.agrees]
    text.append(f"worst: {least.name}, ratio {least.ratio:.3f}")
    text.append(f"check-prediction: {'PASS' if not misses else 'FAIL'}, {len(compared) - len(misses)} of "
                f"{len(compared)} compared lines within {TOLERANCE * 100:g} %")
    return "\n".join(text), not misses


def check(out="build/check_prediction", record_path=RECORD, tables_folder=TABLES, cells_built="build",
          config=CONFIG, log=print):
    from drylo.gmid.table import open_corner
    from drylo.topologies import tia_ota

    record = tia_ota.load(record_path)
    _, process, temperature, _ = CORNER
    predicted = predictions(record, open_corner(tables_folder, process, temperature))
    log(f"[1/3] signoff sim {' '.join(BENCHES)} --schematic at {CORNER[0]}")
    spec = simulate(out, config)
    log(f"[2/3] {PAIR_BLOCK} row drawn at the record's sizes")
    pair_gds = draw_pair(record, out)
    log("[3/3] compared")
    text, passed = report(compare(predicted, spec, pair_gds, cells_built))
    write_atomic(Path(out) / "report.txt", text + "\n")
    log(text)
    return passed
