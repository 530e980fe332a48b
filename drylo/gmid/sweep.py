# ---------------------------------------------------------------------------
# sweep.py: gm/ID tables from batch ngspice sweeps
# ---------------------------------------------------------------------------
import gzip
import math
import os
import queue
import shutil
import subprocess
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

import jinja2
import numpy as np

from drylo.errors import DryloError
from drylo.files import write_atomic
from drylo.gmid import table

GENERATOR = "drylo.gmid.sweep"
COMMAND   = "python -m drylo tables"
TEMPLATES = Path(__file__).parent.parent / "templates"

# ---------------------------------------------------------------------------
# Sweep settings
# ---------------------------------------------------------------------------
WIDTH_UM       = 5
FINGERS        = 1
FREQUENCIES_HZ = (1e6, 1e8)             # sid_1mhz_w, sid_white_w
DECK_TIMEOUT_S = 600
DEVICE_KIND    = {device: kind for kind, device in table.DEVICES.items()}
TABLE_CORNERS  = tuple((corner, t) for corner, temperatures in table.CORNERS.items() for t in temperatures)

# Significant digits kept in the file
DIGITS         = 3
VOLT_DECIMALS  = 3                      # vth and vdsat to 1 mV

# Written into each table's header
COLUMN_NOTES = (
    "rows: one a grid point, in the order above, the last axis changing fastest",
    "axes: l_um drawn length in um; vgs_v, vds_v, vsb_v bias magnitudes in V, source at 0 V",
    "id_w: drain terminal current per um of width, A/um",
    "gm_id, gds_id: gm/ID and gds/ID, 1/V",
    "ft_hz: gm/(2 pi cgg), Hz",
    "cgg_w: gate capacitance with both overlaps, F/um; cgs_w, cgd_w: intrinsic plus overlap, F/um",
    "cdb_w: drain junction plus intrinsic drain-bulk capacitance, F/um",
    "vth, vdsat: threshold and saturation voltage magnitudes of the model, V",
    "sid_white_w: drain current noise at 100 MHz, sid_1mhz_w: at 1 MHz, A^2/Hz per um, from .noise",
)

# Operating-point variables of the PSP model inside the kit's subcircuit
OP_VARIABLES = ("ide", "gm", "gds", "cgg", "cgs", "cgd", "cgsol", "cgdol", "cjd", "cdb", "vth", "vdss")


# ---------------------------------------------------------------------------
# Jobs
# ---------------------------------------------------------------------------
def corner_tags():
    return [f"{corner}_{table.temperature_tag(t)}" for corner, t in TABLE_CORNERS]


def tables_of(devices=None, corners=None):
    """Every (device, corner, temperature) of the table set, or the named subset."""
    for name in devices or ():
        if name not in table.DEVICES.values():
            raise DryloError("tables", "--device", f"'{name}'; expected one of {', '.join(table.DEVICES.values())}")
    for name in corners or ():
        if name not in corner_tags():
            raise DryloError("tables", "--corner", f"'{name}'; expected one of {', '.join(corner_tags())}")
    chosen = []
    for device in table.DEVICES.values():
        if devices and device not in devices:
            continue
        for corner, temperature_c in TABLE_CORNERS:
            if corners and f"{corner}_{table.temperature_tag(temperature_c)}" not in corners:
                continue
            chosen.append((device, corner, temperature_c))
    return chosen


def deck_name(device, corner, temperature_c, l_um):
    return f"{device}_{corner}_{table.temperature_tag(temperature_c)}_l{l_um:g}".replace(".", "p")


def format_value(column, value):
    if column in ("vth", "vdsat"):
        return f"{value:.{VOLT_DECIMALS}f}"
    return f"{value:.{DIGITS}g}"


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def render_deck(kit, device, corner, temperature_c, l_um):
    kind = DEVICE_KIND[device]
    sign = 1 if kind == "nmos" else -1
    inner = f"n{device}"
    units = []
    for bulk_index in range(len(table.GRID["vsb_v"])):
        for drain_index, vds in enumerate(table.GRID["vds_v"]):
            name = f"{bulk_index}{drain_index}"
            units.append({
                "name":        name,
                "bulk":        bulk_index,
                "drain_volts": f"{sign * vds:g}",
                "current":     f"i(Vdrain{name})",
                "noise":       f"onoise_n.x{name}.{inner}",
                "saves":       " ".join(f"@n.x{name}.{inner}[{v}]" for v in OP_VARIABLES),
            })
    bulks = [{"index": k, "volts": f"{-sign * vsb:g}"} for k, vsb in enumerate(table.GRID["vsb_v"])]
    steps = [{"volts": f"{sign * vgs:g}"} for vgs in table.GRID["vgs_v"]]
    vgs = table.GRID["vgs_v"]
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                                     undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True)
    text = environment.get_template("gmid_sweep.sp.j2").render(
        deck=deck_name(device, corner, temperature_c, l_um) + ".sp",
        device=device, kind=kind, corner=corner, temperature_c=temperature_c, l_um=f"{l_um:g}",
        library=kit.MOS_CORNER_LIBRARY, width_um=WIDTH_UM, fingers=FINGERS,
        bulks=bulks, units=units, steps=steps, frequencies=[f"{f:g}" for f in FREQUENCIES_HZ],
        gate_stop=f"{sign * vgs[-1]:g}", gate_step=f"{sign * (vgs[1] - vgs[0]):g}",
        noise_file="noise.txt", operating_file="operating.txt")
    return text, units


# ---------------------------------------------------------------------------
# One ngspice run
# ---------------------------------------------------------------------------
# ngspice goes on past a control command that it refuses, such as a save
# with too many arguments, and then writes what it has.
REFUSED = ("error", "too many args")


def _ngspice_message(log_text):
    for line in log_text.splitlines():
        stripped = line.strip()
        lowered = stripped.lower()
        if any(word in lowered for word in REFUSED) and not lowered.startswith("no. of"):
            return stripped
    return ""


def ngspice(kit, folder, name, text):
    """Run one deck in an emptied `folder` with the kit's start-up file; any error ends the run."""
    for entry in folder.iterdir() if folder.exists() else ():
        if entry.is_file():
            entry.unlink()
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit.spiceinit(), folder / ".spiceinit")
    deck = folder / f"{name}.sp"
    deck.write_text(text)

    environment = dict(os.environ, PDK_ROOT=str(kit.root().parent), PDK=kit.NAME, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=DECK_TIMEOUT_S)
    except FileNotFoundError:
        raise DryloError(deck, "ngspice", "not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise DryloError(deck, "ngspice", f"no result after {DECK_TIMEOUT_S} s") from None
    log_text = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(log_text)
    message = _ngspice_message(log_text)
    if result.returncode != 0 or message:
        raise DryloError(deck, "ngspice", message or f"exit status {result.returncode}")
    return deck


def run_deck(kit, folder, device, corner, temperature_c, l_um):
    """Run one length's deck in `folder` and return its rows as a (units, steps, columns) array."""
    text, units = render_deck(kit, device, corner, temperature_c, l_um)
    deck = ngspice(kit, folder, deck_name(device, corner, temperature_c, l_um), text)
    return _read_outputs(deck, folder, units)


def read_numbers(path, deck, skip_header):
    if not path.is_file() or path.stat().st_size == 0:
        raise DryloError(deck, path.name, "missing or empty; ngspice wrote no result")
    lines = path.read_text().splitlines()
    names = lines[0].split() if skip_header else []
    body = lines[1:] if skip_header else lines
    try:
        data = np.array([[float(x) for x in line.split()] for line in body if line.strip()])
    except ValueError as error:
        raise DryloError(deck, path.name, f"unparsed line ({error})") from None
    return names, data


def _read_outputs(deck, folder, units):
    vgs = np.asarray(table.GRID["vgs_v"])
    count = len(units)

    # operating points
    names, data = read_numbers(folder / "operating.txt", deck, skip_header=True)
    expected = 1 + count * len(OP_VARIABLES)
    if data.ndim != 2 or data.shape != (len(vgs), expected):
        raise DryloError(deck, "operating.txt", f"shape {data.shape}; expected ({len(vgs)}, {expected})")
    saved = [name for unit in units for name in unit["saves"].split()]
    if [name.lower() for name in names[1:]] != [name.lower() for name in saved]:
        raise DryloError(deck, "operating.txt", "columns are not the saved operating-point variables in order")
    if not np.allclose(np.abs(data[:, 0]), vgs, atol=1e-9):
        raise DryloError(deck, "operating.txt", "gate sweep off the table's VGS axis")
    operating = data[:, 1:].reshape(len(vgs), count, len(OP_VARIABLES)).transpose(1, 0, 2)
    op = {v: operating[:, :, k] for k, v in enumerate(OP_VARIABLES)}

    # noise, two frequencies a gate step
    _, noise = read_numbers(folder / "noise.txt", deck, skip_header=False)
    if noise.ndim != 2 or noise.shape != (2 * len(vgs), 1 + count):
        raise DryloError(deck, "noise.txt", f"shape {noise.shape}; expected ({2 * len(vgs)}, {1 + count})")
    if not (np.allclose(noise[0::2, 0], FREQUENCIES_HZ[0]) and np.allclose(noise[1::2, 0], FREQUENCIES_HZ[1])):
        raise DryloError(deck, "noise.txt", "frequencies are not the two of the sweep")
    density_1mhz = noise[0::2, 1:].T ** 2
    density_white = noise[1::2, 1:].T ** 2

    # table columns
    identity = np.abs(op["ide"])
    gm = np.abs(op["gm"])
    gds = np.abs(op["gds"])
    cgg = op["cgg"] + op["cgsol"] + op["cgdol"]
    with np.errstate(divide="ignore", invalid="ignore"):
        columns = {
            "id_w":        identity / WIDTH_UM,
            "gm_id":       gm / identity,
            "gds_id":      gds / identity,
            "ft_hz":       gm / (2 * math.pi * cgg),
            "cgg_w":       cgg / WIDTH_UM,
            "cgs_w":       (op["cgs"] + op["cgsol"]) / WIDTH_UM,
            "cgd_w":       (op["cgd"] + op["cgdol"]) / WIDTH_UM,
            "cdb_w":       (op["cjd"] + op["cdb"]) / WIDTH_UM,
            "vth":         np.abs(op["vth"]),
            "vdsat":       np.abs(op["vdss"]),
            "sid_white_w": density_white / WIDTH_UM,
            "sid_1mhz_w":  density_1mhz / WIDTH_UM,
        }
    block = np.stack([columns[c] for c in table.COLUMNS], axis=-1)
    if not np.all(np.isfinite(block)):
        raise DryloError(deck, "result", "a value is not finite")
    return block


# ---------------------------------------------------------------------------
# Table file
# ---------------------------------------------------------------------------
def table_text(kit, device, corner, temperature_c, blocks):
    """The CSV text of one table from its decks' blocks, keyed by L."""
    header = [
        f"# generated by `{COMMAND}` ({GENERATOR}); regenerate, do not edit",
        f"# kit: {kit.model_version()}",
        f"# device: {device}",
        f"# corner: {corner}",
        f"# temperature_c: {temperature_c:g}",
        f"# width_um: {WIDTH_UM:g}",
        f"# fingers: {FINGERS}",
        f"# command: {COMMAND}; ngspice -b on {kit.MOS_CORNER_LIBRARY} section mos_{corner}, one deck a length",
    ]
    header += [f"# grid {axis}: " + " ".join(f"{v:g}" for v in table.GRID[axis]) for axis in table.AXES]
    header += ["# order: " + " ".join(table.AXES)]
    header += [f"# {line}" for line in COLUMN_NOTES]
    lines = header + [",".join(table.COLUMNS)]

    # Rows in C order of the axes; a deck's block is (vsb, vds) units by vgs steps.
    count_vds = len(table.GRID["vds_v"])
    for l_um in table.GRID["l_um"]:
        block = blocks[l_um]
        for step in range(len(table.GRID["vgs_v"])):
            for drain in range(count_vds):
                for bulk in range(len(table.GRID["vsb_v"])):
                    row = block[bulk * count_vds + drain, step]
                    lines.append(",".join(format_value(c, v) for c, v in zip(table.COLUMNS, row)))
    return "\n".join(lines) + "\n"


def compress(text):
    return gzip.compress(text.encode(), compresslevel=9, mtime=0)


# ---------------------------------------------------------------------------
# Whole run
# ---------------------------------------------------------------------------
def run_jobs(jobs_list, workers, build_folder, work, done):
    """`work(folder, job)` for every job, one run folder a worker; the results by job, or the first error."""
    folders = queue.Queue()
    for k in range(workers):
        folders.put(Path(build_folder) / f"worker{k}")

    def one(job):
        folder = folders.get()
        try:
            return job, work(folder, job)
        finally:
            folders.put(folder)

    results = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        pending = {pool.submit(one, job) for job in jobs_list}
        while pending:
            finished, pending = wait(pending, return_when=FIRST_COMPLETED)
            for future in finished:
                if future.exception() is not None:
                    for other in pending:
                        other.cancel()
                    raise future.exception()
                job, result = future.result()
                results[job] = result
                done(job, len(results))
    return results


def run(kit, out_folder, build_folder, jobs, devices=None, corners=None, report=None):
    """Sweep every chosen table with `jobs` workers; write the tables only if every deck ran."""
    report = report or (lambda line: print(line, file=sys.stderr, flush=True))
    chosen = tables_of(devices, corners)
    decks = [(device, corner, temperature_c, l_um)
             for device, corner, temperature_c in chosen for l_um in table.GRID["l_um"]]

    start = time.monotonic()
    report(f"tables: {len(decks)} decks for {len(chosen)} tables on {jobs} workers")

    def done(job, count):
        device, corner, temperature_c, l_um = job
        report(f"tables: {count:3d}/{len(decks)}  {device} {corner} {temperature_c:g} C  L {l_um:g} um  "
               f"({time.monotonic() - start:.0f} s)")

    blocks = run_jobs(decks, jobs, build_folder, lambda folder, job: run_deck(kit, folder, *job), done)

    written = []
    for device, corner, temperature_c in chosen:
        per_length = {l_um: blocks[(device, corner, temperature_c, l_um)] for l_um in table.GRID["l_um"]}
        path = Path(out_folder) / table.file_name(device, corner, temperature_c)
        write_atomic(path, compress(table_text(kit, device, corner, temperature_c, per_length)))
        written.append(path)
    total = sum(p.stat().st_size for p in written)
    report(f"tables: wrote {len(written)} tables, {total / 1e6:.2f} MB, in {time.monotonic() - start:.0f} s")
    return written
