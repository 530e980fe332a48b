# ---------------------------------------------------------------------------
# fingers.py: finger widths against the tables, and their correction
# ---------------------------------------------------------------------------
import math
import sys
import time
from pathlib import Path

import jinja2
import numpy as np

from drylo.errors import DryloError
from drylo.files import write_atomic
from drylo.gmid import correction, plot, sweep, table

GENERATOR = "drylo.gmid.fingers"
COMMAND   = "python -m drylo tables --fingers"

# ---------------------------------------------------------------------------
# Study settings
# ---------------------------------------------------------------------------
FINGERS_UM = (0.3, 0.5) + correction.FINGERS_UM
LENGTHS_UM = table.GRID["l_um"]
VDS_V      = (0.1, 0.6, 1.32)
VSB_V      = (0, 0.4, 0.8)
GM_ID      = (5, 10, 15, 20)
CORNERS    = tuple((corner, temperature) for corner, temperatures in table.CORNERS.items()
                   for temperature in temperatures)
GATE_STEP  = 0.005
REFERENCE  = sweep.WIDTH_UM
VARIABLES  = ("ids", "gm", "gds")

# Columns and rows of the document's tables
SHOWN_FINGERS_UM = (0.3, 0.5, 1, 2, 5, 10)
SHOWN_LENGTHS_UM = (0.13, 0.25, 0.5, 1, 2, 5)


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def units():
    biases = [(l, w, d, b) for l in LENGTHS_UM for w in FINGERS_UM
              for d in range(len(VDS_V)) for b in range(len(VSB_V))]
    return [{"index": k, "l_um": l_um, "w_um": w_um, "drain": drain, "bulk": bulk}
            for k, (l_um, w_um, drain, bulk) in enumerate(biases)]


def render(kit, device, corner, temperature_c):
    kind = sweep.DEVICE_KIND[device]
    sign = 1 if kind == "nmos" else -1
    chosen = units()
    for unit in chosen:
        unit["saves"] = " ".join(f"@n.x{unit['index']}.n{device}[{v}]" for v in VARIABLES)
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(sweep.TEMPLATES),
                                     undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True)
    name = f"{device}_{corner}_{table.temperature_tag(temperature_c)}_fingers"
    text = environment.get_template("gmid_fingers.sp.j2").render(
        deck=name + ".sp", device=device, kind=kind, corner=corner, temperature_c=temperature_c,
        library=kit.MOS_CORNER_LIBRARY, units=chosen,
        drains=[{"index": k, "volts": f"{sign * v:g}"} for k, v in enumerate(VDS_V)],
        bulks=[{"index": k, "volts": f"{-sign * v:g}"} for k, v in enumerate(VSB_V)],
        gate_stop=f"{sign * table.GRID['vgs_v'][-1]:g}", gate_step=f"{sign * GATE_STEP:g}",
        operating_file="operating.txt")
    return name, text, chosen


# ---------------------------------------------------------------------------
# Operating point at a gm/ID
# ---------------------------------------------------------------------------
def at_gm_id(vgs, ids, gm, target):
    """VGS and ID where gm/ID falls through `target` above its peak, or None off that branch."""
    ratio = gm / ids
    start = len(ratio) - 1
    while start > 0 and ratio[start - 1] > ratio[start]:
        start -= 1
    branch = ratio[start:]
    if not branch[-1] <= target <= branch[0]:
        return None
    row = start + int(np.flatnonzero(branch >= target)[-1])
    if row == len(ratio) - 1:
        return float(vgs[row]), float(ids[row])
    fraction = (ratio[row] - target) / (ratio[row] - ratio[row + 1])
    gate = vgs[row] + fraction * (vgs[row + 1] - vgs[row])
    current = math.exp(math.log(ids[row]) + fraction * (math.log(ids[row + 1]) - math.log(ids[row])))
    return float(gate), float(current)


def spread(values):
    """Least and greatest of the values found; a cell with none is an error."""
    found = [v for v in values if v is not None and math.isfinite(v)]
    if not found:
        raise DryloError("fingers", "spread", "no operating point reached the asked gm/ID")
    return min(found), max(found)


def operating_points(vgs, data, chosen):
    """Per (L, finger, drain, bulk): the (VGS, ID) at each gm/ID of the study, or None."""
    found = {}
    for unit in chosen:
        ids, gm = np.abs(data[:, unit["index"], 0]), np.abs(data[:, unit["index"], 1])
        key = (unit["l_um"], unit["w_um"], unit["drain"], unit["bulk"])
        found[key] = [at_gm_id(vgs, ids, gm, target) for target in GM_ID]
    return found


def summarise(found):
    """Per (L, finger): the spread of the density ratio and VGS shift against the 5 um finger."""
    summary = {}
    for l_um in LENGTHS_UM:
        for w_um in FINGERS_UM:
            ratios, shifts = [], []
            for drain in range(len(VDS_V)):
                for bulk in range(len(VSB_V)):
                    points = found[(l_um, w_um, drain, bulk)]
                    references = found[(l_um, REFERENCE, drain, bulk)]
                    for point, reference in zip(points, references):
                        if point is None or reference is None:
                            continue
                        ratios.append((point[1] / w_um) / (reference[1] / REFERENCE))
                        shifts.append(1000 * (point[0] - reference[0]))
            summary[(l_um, w_um)] = {"density": spread(ratios), "vgs_mv": spread(shifts), "points": len(ratios)}
    return summary


# ---------------------------------------------------------------------------
# Study run
# ---------------------------------------------------------------------------
def run_one(kit, folder, device, corner, temperature_c):
    name, text, chosen = render(kit, device, corner, temperature_c)
    deck = sweep.ngspice(kit, folder, name, text)
    names, data = sweep.read_numbers(folder / "operating.txt", deck, skip_header=True)
    saved = [name for unit in chosen for name in unit["saves"].split()]
    steps = round(table.GRID["vgs_v"][-1] / GATE_STEP) + 1
    if data.ndim != 2 or data.shape != (steps, 1 + len(saved)):
        raise DryloError(deck, "operating.txt", f"shape {data.shape}; expected ({steps}, {1 + len(saved)})")
    if [n.lower() for n in names[1:]] != [n.lower() for n in saved]:
        raise DryloError(deck, "operating.txt", "columns are not the saved operating-point variables in order")
    vgs = np.abs(data[:, 0])
    return operating_points(vgs, data[:, 1:].reshape(steps, len(chosen), len(VARIABLES)), chosen)


def run(kit, build_folder, jobs, report):
    """The summary of every device and corner, one deck a worker at a time."""
    decks = [(device, corner, temperature_c) for corner, temperature_c in CORNERS
             for device in table.DEVICES.values()]
    start = time.monotonic()
    report(f"tables: finger study, {len(decks)} decks on {jobs} workers")

    def done(job, count):
        device, corner, temperature_c = job
        report(f"tables: {count:2d}/{len(decks)}  finger study of {device} {corner} {temperature_c:g} C  "
               f"({time.monotonic() - start:.0f} s)")

    return sweep.run_jobs(decks, jobs, Path(build_folder) / "fingers",
                          lambda folder, job: summarise(run_one(kit, folder, *job)), done)


def write(kit, build_folder, doc_folder, out_folder, jobs=1, report=None):
    """The study's document and the correction beside the tables, both or neither."""
    report = report or (lambda line: print(line, file=sys.stderr, flush=True))
    summaries = run(kit, build_folder, jobs, report)
    sections = []
    for corner, temperature_c in CORNERS:
        for device in table.DEVICES.values():
            sections.append(_section(len(sections) + 2, device, corner, temperature_c,
                                     summaries[(device, corner, temperature_c)]))

    text = "\n".join([
        f"<!-- generated by `{COMMAND}` ({GENERATOR}); regenerate, do not edit -->",
        "# Finger width against the gm/ID tables",
        "",
        "## 1. Study",
        "",
        f"The tables are taken on one {REFERENCE:g} um finger. This study runs single fingers of "
        f"{', '.join(f'{w:g}' for w in FINGERS_UM)} um at every L of the tables, "
        f"|VDS| = {', '.join(f'{v:g}' for v in VDS_V)} V and |VSB| = {', '.join(f'{v:g}' for v in VSB_V)} V, "
        f"and finds each at gm/ID = {', '.join(str(g) for g in GM_ID)} on the branch above the gm/ID peak. "
        f"Each cell gives, over those biases and gm/ID values, the range of the finger's current density over "
        f"the {REFERENCE:g} um finger's, and the range of its VGS minus the {REFERENCE:g} um finger's in mV. "
        f"The tables below show {', '.join(f'{w:g}' for w in SHOWN_FINGERS_UM)} um at L = "
        f"{', '.join(f'{l:g}' for l in SHOWN_LENGTHS_UM)} um. The middle of each range, for every L and for "
        f"fingers of {correction.FINGERS_UM[0]:g} um to {correction.FINGERS_UM[-1]:g} um, is the correction "
        f"that the predictor reads, {correction.FILE_NAME} beside the tables. "
        f"`{COMMAND}` ran at {plot.commit_label()}, on a kit named as: {kit.model_version()}.",
        "",
        *sections,
    ])
    rows = [(device, corner, temperature_c, l_um, w_um, summary[(l_um, w_um)])
            for (device, corner, temperature_c), summary in sorted(summaries.items())
            for l_um in LENGTHS_UM for w_um in correction.FINGERS_UM]
    correction_text = correction.text(kit.model_version(), COMMAND, GENERATOR, REFERENCE, VDS_V, VSB_V, GM_ID, rows)
    path = Path(doc_folder) / "fingers.md"
    corrected = Path(out_folder) / correction.FILE_NAME
    correction.parse(correction_text, corrected)
    write_atomic(corrected, correction_text)
    write_atomic(path, text)
    report(f"tables: wrote {corrected} and {path}")
    return path, corrected


def _section(number, device, corner, temperature_c, summary):
    header = "| L, um | " + " | ".join(f"{w:g} um" for w in SHOWN_FINGERS_UM) + " |"
    rule = "|---|" + "---|" * len(SHOWN_FINGERS_UM)
    rows = []
    for l_um in SHOWN_LENGTHS_UM:
        cells = []
        for w_um in SHOWN_FINGERS_UM:
            entry = summary[(l_um, w_um)]
            low, high = entry["density"]
            first, last = entry["vgs_mv"]
            cells.append(f"{low:.2f} to {high:.2f}, {first:+.0f} to {last:+.0f} mV")
        rows.append(f"| {l_um:g} | " + " | ".join(cells) + " |")
    return "\n".join([f"## {number}. {device}, {corner} {temperature_c:g} C", "",
                      "The ranges are given in the following table.", "", header, rule, *rows, ""])
