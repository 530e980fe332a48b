# ---------------------------------------------------------------------------
# cellbench.py: testbenches and rows of the cells
# ---------------------------------------------------------------------------
import importlib
import math
from pathlib import Path

import jinja2

from drylo.files import write_atomic
from drylo.layout import cells

GENERATOR = "drylo.cellbench"
TEMPLATES = Path(__file__).parent / "templates"

# ---------------------------------------------------------------------------
# Operating points of the benches
# ---------------------------------------------------------------------------
PAIR_CURRENT_PER_SQUARE_UA   = 1.0    # about gm/ID = 15 in sg13_lv_nmos
PAIR_GM_ID                   = 15.0
PAIR_DRAIN_DROP_V            = 0.4
PAIR_SWEEP_MV                = 80
MIRROR_CURRENT_PER_SQUARE_UA = 2.0

# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------
OFFSET_ALLOWANCE   = 1.5      # on the sigma derived from the kit's mismatch parameters
SAMPLES            = 30
SYSTEMATIC_MV      = 0.1      # offset of the extracted pair with no mismatch
RATIO_ERROR_PCT    = 0.5      # mirror, OUT held at V(IN)
AREA_ALLOWANCE     = 1.02     # drawn box over the floorplan


# ---------------------------------------------------------------------------
# Kit mismatch parameters
# ---------------------------------------------------------------------------
def pair_offset(kit, spec):
    """Offset sigma of a pair from the kit's mismatch parameters, with its limit."""
    mm = kit.mismatch_parameters()["nmos"]
    n, w_um, l_um = spec["units"], spec["w"] / 1000, spec["l"] / 1000
    area = n * w_um * l_um
    sigma_vt_mv = mm["delvto"] * 1000 / math.sqrt(area)
    sigma_beta = math.sqrt(mm["factuo"] ** 2 / area
                           + (mm["dw"] * 1e6) ** 2 / (n * w_um ** 2)
                           + (mm["dl"] * 1e6) ** 2 / (n * l_um ** 2))
    id_gm_mv = 1000 / PAIR_GM_ID
    sigma_mv = math.sqrt(2) * math.hypot(sigma_vt_mv, id_gm_mv * sigma_beta)
    return {
        "avt_mv_um": mm["delvto"] * 1000, "abeta_pct_um": mm["factuo"] * 100,
        "dw_nm": round(mm["dw"] * 1e9, 3), "dl_nm": round(mm["dl"] * 1e9, 3),
        "sigma_vt_mv": sigma_vt_mv, "sigma_beta_pct": sigma_beta * 100, "id_gm_mv": id_gm_mv,
        "gm_id": PAIR_GM_ID, "sigma_mv": sigma_mv, "allowance": OFFSET_ALLOWANCE,
        "limit_mv": math.ceil(OFFSET_ALLOWANCE * sigma_mv * 100) / 100,
    }


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def pair_deck(kit, name, spec, record):
    squares = spec["units"] * spec["w"] / spec["l"]
    values = dict(pair_offset(kit, spec), name=name, record=record, units=spec["units"],
                  w_um=f"{spec['w'] / 1000:g}", l_um=f"{spec['l'] / 1000:g}",
                  tail_ua=2 * PAIR_CURRENT_PER_SQUARE_UA * squares,
                  current_per_square_ua=PAIR_CURRENT_PER_SQUARE_UA,
                  drain_drop=PAIR_DRAIN_DROP_V, sweep_mv=PAIR_SWEEP_MV)
    return environment().get_template("pair_offset.sp.j2").render(values), values


def mirror_deck(kit, name, spec, record):
    squares = spec["inputs"] * spec["w"] / spec["l"]
    values = dict(name=name, record=record, inputs=spec["inputs"],
                  reference_ua=MIRROR_CURRENT_PER_SQUARE_UA * squares,
                  current_per_square_ua=MIRROR_CURRENT_PER_SQUARE_UA,
                  ratio=f"{spec['outputs'] / spec['inputs']:g}")
    return environment().get_template("mirror_ratio.sp.j2").render(values), values


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------
def toml_value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return f"{value:g}"


def table(kind, **fields):
    return "\n".join([f"[[{kind}]]"] + [f"{key} = {toml_value(value)}" for key, value in fields.items()])


def rows_and_decks(record_path):
    kit, specs = cells.load(record_path)
    decks, blocks = {}, []
    for name, spec in specs.items():
        box = cells.box_of(kit, name, spec)
        planned = (box[2] - box[0]) * (box[3] - box[1]) / 1e6
        blocks.append(table("spec", name=f"{name}_area", figure=f"{name}.area_um2",
                             max=math.ceil(planned * AREA_ALLOWANCE * 10) / 10, unit="um2",
                             about=f"bounding box, planned {planned:.1f} um2"))

        if spec["kind"] in cells.GENERATORS:
            module = importlib.import_module(f"drylo.cellbenches.{cells.GENERATORS[spec['kind']]}")
            own_decks, own_blocks = module.bench(kit, name, spec, record_path)
            decks.update(own_decks)
            blocks += own_blocks
        elif spec["kind"] == "pair":
            bench = f"{name}_offset"
            decks[bench], values = pair_deck(kit, name, spec, record_path)
            # The systematic offset is microvolts against a limit in millivolts, which signoff
            # would otherwise take for a missing unit prefix.
            blocks.append(table("bench", name=bench, deck=f"benches/cells/{bench}.sp", as_printed=["vos_abs_mv"]))
            blocks.append(table("spec", name=f"{name}_offset_sigma", figure=f"{bench}.vos_mv",
                                 max=values["limit_mv"], unit="mV",
                                 about=f"input offset sigma, derived {values['sigma_mv']:.2f} mV",
                                 samples=SAMPLES, statistic="sigma"))
            blocks.append(table("spec", name=f"{name}_offset_systematic", figure=f"{bench}.vos_abs_mv",
                                 max=SYSTEMATIC_MV, unit="mV", about="input offset with no mismatch"))
        else:
            bench = f"{name}_ratio"
            decks[bench], _ = mirror_deck(kit, name, spec, record_path)
            blocks.append(table("bench", name=bench, deck=f"benches/cells/{bench}.sp"))
            blocks.append(table("spec", name=f"{name}_ratio_error", figure=f"{bench}.ratio_error_abs_pct",
                                 max=RATIO_ERROR_PCT, unit="%", about="current ratio error, OUT at V(IN)"))

    header = (f"# signoff/cells.rows.toml: generated by {GENERATOR} from {record_path} and the kit's mismatch\n"
              "# parameters; change the record, not this file\n")
    return header + "\n" + "\n\n".join(blocks) + "\n", decks


def write(record_path, bench_dir, rows_path, log=print):
    rows, decks = rows_and_decks(record_path)
    for bench, text in decks.items():
        write_atomic(Path(bench_dir) / f"{bench}.sp", text)
    write_atomic(rows_path, rows)
    log(f"{len(decks)} benches in {bench_dir}, rows in {rows_path}")
