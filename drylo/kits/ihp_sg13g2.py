# ---------------------------------------------------------------------------
# ihp_sg13g2.py: IHP SG13G2 layers, grid and layout rules
# ---------------------------------------------------------------------------
# Every length is in integer nanometres. The rule names are those of the kit's
# KLayout DRC deck (libs.tech/klayout/tech/drc).

import math
import os
import re
from pathlib import Path

NAME = "ihp-sg13g2"
TECHNOLOGY = "sg13g2"
PCELL_LIBRARY = "SG13_dev"
GRID = 5

# ---------------------------------------------------------------------------
# GDS layers
# ---------------------------------------------------------------------------
LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "nSD":       (7, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "Via1":      (19, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "nBuLay":    (32, 0),
    "Substrate": (40, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "MIM":       (36, 0),
    "Vmim":      (129, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "SalBlock":  (28, 0),
    "PolyRes":   (128, 0),
    "EXTBlock":  (111, 0),
}

# Pins and labels sit on the metal's own layer number.
PIN_DATATYPE = 2
TEXT_DATATYPE = 25

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
# Canvas.via draws Via1 to Via4, which share one size; TopVia1 is larger and drawn by its own generator.
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}

# ---------------------------------------------------------------------------
# Device sizes accepted by the SG13_dev PCells
# ---------------------------------------------------------------------------
MOS_MIN_W = 150             # Act.a, and the PCell's Wmin
MOS_MIN_L = 130             # Gat.a1, Gat.a2
FINGER_STEP = 10            # a finger width off this step loses its contacts
MOS_MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

# ---------------------------------------------------------------------------
# Models
# ---------------------------------------------------------------------------
SPICEINIT          = "libs.tech/ngspice/.spiceinit"
MOS_CORNER_LIBRARY = "cornerMOSlv.lib"
MISMATCH_LIBRARY   = "libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
MISMATCH_PREFIX    = {"nmos": "sg13g2_lv_nmos", "pmos": "sg13g2_lv_pmos"}

# The kit carries no release number, so a table names the files it was made from.
MOS_MODEL_FILES = (
    "libs.tech/ngspice/models/cornerMOSlv.lib",
    "libs.tech/ngspice/models/sg13g2_moslv_mod.lib",
    "libs.tech/ngspice/models/sg13g2_moslv_parm.lib",
    "libs.tech/ngspice/osdi/psp103.osdi",
)


def root():
    from drylo.errors import DryloError

    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise DryloError("environment", "PDK_ROOT", f"not set; expected the folder that holds {NAME}")
    return Path(pdk_root) / NAME


def mismatch_file():
    return root() / MISMATCH_LIBRARY


def mismatch_parameters(path=None):
    """delvto, factuo, dw and dl of each device kind, as the mismatch library writes them."""
    from drylo.errors import DryloError

    path = Path(path) if path else mismatch_file()
    if not path.is_file():
        raise DryloError(path, "file", "missing; expected the kit's MOS mismatch library")
    pattern = re.compile(r"^[ \t]*\.param[ \t]+(\w+)[ \t]*=[ \t]*(.*?)[ \t]*$", re.IGNORECASE | re.MULTILINE)
    lines = {match.group(1).lower(): match.group(2) for match in pattern.finditer(path.read_text())}

    parameters = {}
    for kind, prefix in MISMATCH_PREFIX.items():
        values = {}
        for key in ("delvto", "factuo", "dw", "dl"):
            field = f"{prefix}_{key}_mm"
            if field.lower() not in lines:
                raise DryloError(path, field, "not found; expected a .param line of the kit's mismatch library")
            text = lines[field.lower()]
            try:
                value = float(text)
            except ValueError:
                raise DryloError(path, field, f"'{text}'; expected a plain number") from None
            if not math.isfinite(value) or value < 0:
                raise DryloError(path, field, f"'{text}'; expected a number of 0 or more")
            values[key] = value
        parameters[kind] = values
    return parameters


def spiceinit():
    from drylo.errors import DryloError

    path = root() / SPICEINIT
    if not path.is_file():
        raise DryloError(path, "file", "missing; expected the kit's ngspice start-up file")
    return path


def model_version():
    """The kit's changelog heading, the MOS model revision and a digest of the model files."""
    import hashlib
    import re

    from drylo.errors import DryloError

    digest = hashlib.sha256()
    for name in MOS_MODEL_FILES:
        path = root() / name
        if not path.is_file():
            raise DryloError(path, "file", "missing; expected a MOS model file of the kit")
        digest.update(path.read_bytes())
    corner_text = (root() / MOS_MODEL_FILES[0]).read_text(errors="replace")
    revision = re.search(r"Revision:\s*(\S+)", corner_text)
    changelog = root() / "CHANGELOG.md"
    heading = re.search(r"^## (\[.*)$", changelog.read_text(errors="replace"), re.MULTILINE) \
        if changelog.is_file() else None
    return (f"{NAME}, changelog {heading.group(1).strip() if heading else 'absent'}, "
            f"MOS model revision {revision.group(1) if revision else 'absent'}, "
            f"model files sha256 {digest.hexdigest()[:16]}")

# ---------------------------------------------------------------------------
# Layout rules
# ---------------------------------------------------------------------------
ACTIV_WIDTH = 150           # Act.a
ACTIV_SPACE = 210           # Act.b
ACTIV_MIN_AREA = 122000     # Act.d, in nm2

GATE_SPACE = 180            # Gat.b
GATE_ENDCAP = 180           # Gat.c
GATE_TO_ACTIV = 70          # Gat.d

CONT_SIZE = 160             # Cnt.a
CONT_SPACE = 180            # Cnt.b
CONT_IN_ACTIV = 70          # Cnt.c
CONT_IN_GATE = 70           # Cnt.d
GATE_CONT_TO_ACTIV = 140    # Cnt.e
CONT_TO_GATE = 110          # Cnt.f

M1_WIDTH = 160              # M1.a
M1_SPACE = 180              # M1.b
M1_ENDCAP = 50              # M1.c1
M1_MIN_AREA = 90000         # M1.d, in nm2

VIA_SIZE = 190              # V1.a, V2.a, V3.a
VIA_SPACE = 220             # V1.b, V2.b, V3.b
VIA_ENCLOSURE = 10          # V1.c (5 nm on Metal2 to Metal4, M2.c, V2.c)
VIA_ENDCAP = 50             # V1.c1, M2.c1

MX_WIDTH = 200              # M2.a, M3.a, M4.a
MX_SPACE = 210              # M2.b, M3.b, M4.b
MX_WIDE_SPACE = 240         # M2.e, M3.e, M4.e, for lines wider than 390 nm

PSD_WIDTH = 310             # pSD.a
PSD_SPACE = 310             # pSD.b
PSD_ENCLOSURE = 30          # pSD.c1, P+ Activ in PWell
PSD_TO_NACTIV = 180         # pSD.d
PSD_TO_NGATE = 300          # pSD.j
PSD_IN_NWELL = 180          # pSD.c, P+ Activ in NWell

NWELL_WIDTH = 620           # NW.a
NWELL_SPACE = 620           # NW.b, NWells of one net
NWELL_SPACE_OTHER_NET = 1800  # NW.b1, PWell between NWells of different nets
NWELL_OVER_PACTIV = 310     # NW.c
NWELL_TO_NACTIV = 310       # NW.d
NWELL_OVER_NTAP = 240       # NW.e
NWELL_TO_PTAP = 240         # NW.f

LATCHUP_TIE_DISTANCE = 20000  # LU.a, LU.b

# ---------------------------------------------------------------------------
# Passive devices accepted by the SG13_dev PCells, in nm
# ---------------------------------------------------------------------------
CMIM_MIN_SIDE = 1140        # cmim_minLW
CMIM_MAX_SIDE = 1000000     # cmim_maxLW
CMIM_MAX_FF = 8000          # cmim_maxC
CMIM_FF_PER_UM2 = 1.5       # cmim_caspec, typical
RPPD_MIN_W = 500            # rppd_minW
RPPD_MIN_L = 500            # rppd_minL
RPPD_MAX_SIDE = 1000000     # rppd_maxW, rppd_maxL
RPPD_OHM_PER_SQUARE = 260   # rsh_rppd, typical
PASSIVE_MODELS = {"cap_cmim": "cap_cmim", "rppd": "rppd"}

# ---------------------------------------------------------------------------
# Passive device layout, for the floorplan of the undrawn passives
# ---------------------------------------------------------------------------
# The MIM layer lies between Metal5 and TopMetal1. The cmim PCell draws its
# Metal5 plate MIM.c beyond the MIM, and its TopMetal1 plate TV1.d around the
# TopVia1 array that starts MIM.d inside the MIM: up to TV1.d - MIM.d beyond it.
MIM_IN_METAL5 = 600         # MIM.c, Metal5 enclosure of MIM
MIM_OVER_TOPVIA1 = 360      # MIM.d, MIM enclosure of TopVia1
TOPVIA1_IN_TM1 = 420        # TV1.d, TopMetal1 enclosure of TopVia1
MIM_SPACE = 600             # MIM.b
TM1_SPACE = 1640            # TM1.b
M5_WIDE_SPACE = 600         # M5.f, Metal5 lines wider than 10 um over a parallel run above 10 um
M5_WIDTH = 200              # M5.a
TM1_WIDTH = 1640            # TM1.a
TM1_TO_MIM = 600            # MIM.e, TopMetal1 space to MIM
TOPVIA1_SIZE = 420          # TV1.a
CMIM_VMIM_SPACE = 840       # the cmim PCell's Vmim space, wider than TV1.b
CMIM_MAX_AREA = 5625000000  # MIM.g, in nm2

# An rppd segment is its body, w by l, with a contact head at each end: the
# SalBlock keeps Rppd.c from the head's contacts, the GatPoly encloses them by
# Cnt.d and the pSD encloses the GatPoly by Rppd.b. Across the body the
# SalBlock and EXTBlock reach Sal.c beyond the GatPoly, past the pSD's Rppd.b.
RPPD_SALBLOCK_TO_CONT = 200  # Rppd.c, SalBlock space to Cont, minimum and maximum
RPPD_PSD_ENCLOSURE = 180    # Rppd.b, pSD enclosure of GatPoly
SALBLOCK_OVER_POLY = 200    # Sal.c, SalBlock extension over GatPoly
SALBLOCK_SPACE = 420        # Sal.b
SALBLOCK_TO_ACTIV = 200     # Sal.d, SalBlock space to unrelated Activ or GatPoly
EXTBLOCK_TO_PSD = 310       # EXTB.c, EXTBlock space to pSD

# ---------------------------------------------------------------------------
# Wire capacitance
# ---------------------------------------------------------------------------
# Metal3, the middle of the routing metals Metal2 to Metal4, over substrate:
# 11.994 aF/um2 of area and 31.352 aF/um of fringe an edge (defaultareacap and
# defaultperimeter of metal3 in libs.tech/magic/ihp-sg13g2-extract.tech), on a
# track 0.26 um wide (row.TRACK_WIDTH). Coupling to neighbouring wires is left out.
WIRE_FF_PER_UM = (11.994 * 0.26 + 2 * 31.352) / 1000      # 0.0658 fF/um
