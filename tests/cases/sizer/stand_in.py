# ---------------------------------------------------------------------------
# stand_in.py: a three-variable topology with closed-form figures
# ---------------------------------------------------------------------------
import math
from collections import namedtuple

from drylo.errors import DryloError
from drylo.files import read_json
from drylo.gmid.table import OffGrid
from drylo.topologies.tia_ota import SIZING_CORNERS

NAME = "stand_in"

Variable = namedtuple("Variable", "low high log step")

VARIABLES = {
    # name           low    high  log    step
    "w_um": Variable(2,     200,  True,  None),
    "l_um": Variable(0.13,  2.0,  False, 0.005),
    "i_ua": Variable(10,    1000, False, 5),
}

# Speed of each process against tt
SPEED = {"tt": 1.0, "ss": 0.85, "ff": 1.15, "sf": 0.95, "fs": 0.95}

# The gate voltage leaves the tables' range of 0 V to 1.32 V above this
# current density, and an ff corner has no table past this length.
VGS_TOP_V   = 1.32
FF_TOP_L_UM = 1.8


def load(path):
    record = read_json(path, "the stand_in record")
    if not isinstance(record, dict) or record.get("topology") != NAME:
        raise DryloError(path, "topology", f"expected '{NAME}'")
    return record


def start_values(record, tables):
    return dict(record["values"])


def size(values, tables):
    if set(tables) != {corner for corner, *_ in SIZING_CORNERS}:
        raise DryloError(NAME, "tables", "expected the tables of every sizing corner")
    vgs = 0.4 + 0.025 * values["i_ua"] / values["w_um"]
    if vgs > VGS_TOP_V:
        raise OffGrid(NAME, "vgs_v", vgs, 0.0, VGS_TOP_V)
    return {"topology": NAME, "about": "sized by the sizer tests", "values": dict(values)}


def predict(record, tables, corner, vdd):
    if set(tables) != {"nmos", "pmos"}:
        raise DryloError(NAME, "tables", "expected the nmos and pmos tables of one corner")
    w, l, i = (record["values"][name] for name in ("w_um", "l_um", "i_ua"))
    process = next(process for name, process, *_ in SIZING_CORNERS if name == corner)
    temperature = next(temperature for name, _, temperature, _ in SIZING_CORNERS if name == corner)
    if process == "ff" and l > FF_TOP_L_UM:
        raise OffGrid(NAME, "l_um", l, 0.13, FF_TOP_L_UM)

    speed = SPEED[process]
    gbw = speed * 1.5 * i / math.sqrt(l / 0.13)
    return {
        "figures": {
            "loopgain.a0_db":   48 + 12 * math.log10(l / 0.13) - 0.03 * (temperature - 27),
            "loopgain.gbw_mhz": gbw,
            "loopgain.pm_deg":  95 - 0.2 * gbw,
            "cmfb.pm_deg":      75 - 0.1 * w,
            "cmfb.cm_return":   0.3,
            "noise.vn_1mhz_nv": 12 * math.sqrt(20 / w) * (1 + (temperature - 27) / 300),
            "dc.idd_ma":        2.5e-3 * i * vdd / 1.2,
        },
        "headroom_v": {"input": vdd - 0.75 - 0.05 * math.sqrt(i / w), "output": vdd - 0.5},
        "startup_ua": {"low": i / 20 - 5, "high": 10.0},
    }


def area(record):
    values = record["values"]
    return 20 * values["w_um"] * values["l_um"] + 0.5 * values["i_ua"]
