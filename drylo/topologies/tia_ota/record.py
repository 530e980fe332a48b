# ---------------------------------------------------------------------------
# record.py: the tia_ota record, its roles and field check
# ---------------------------------------------------------------------------
import math
from pathlib import Path

from drylo.errors import DryloError
from drylo.files import read_json
from drylo.gmid.correction import FINGERS_UM
from drylo.kits import get_kit

HERE             = Path(__file__).resolve().parent
NAME             = "tia_ota"
TEMPLATE         = HERE / "tia_ota.spice.j2"
DEVICES_TEMPLATE = HERE / "tia_ota_devices.sp.j2"
PORTS            = ("INP", "INN", "OUTP", "OUTN", "VCM", "CMS", "CMI", "IBIAS", "VDD", "VSS")
RECORD_FIELDS    = ("topology", "kit", "about", "currents_ua", "devices", "capacitors", "resistors")
OPTIONAL_FIELDS  = ("sizing",)
DEVICE_FIELDS    = ("kind", "w_um", "l_um", "ng", "m")
GRID_NM          = 5
FINGER_RANGE_UM  = (FINGERS_UM[0], FINGERS_UM[-1])      # the finger-width correction's, within the model's

# ---------------------------------------------------------------------------
# Devices by role
# ---------------------------------------------------------------------------
# A matched group is drawn by the row generators of the matched cells, which
# take units of one finger no narrower than their narrowest unit.
ROLES = {
    # role                  kind    matched group   what it does
    "bias_source":        ("pmos", None,           "PMOS reference diode at IBIAS and its unit current sources"),
    "bias_sink":          ("nmos", None,           "NMOS reference diode of every sink"),
    "cascode_bias_n":     ("nmos", None,           "diode that sets the NMOS cascode gates"),
    "cascode_bias_p":     ("pmos", None,           "diode that sets the PMOS cascode gates"),
    "class_ab_source":    ("pmos", None,           "current into the NMOS class-AB stack"),
    "class_ab_sink":      ("nmos", None,           "current out of the PMOS class-AB stack"),
    "replica_floating_n": ("nmos", None,           "replica of the floating NMOS"),
    "replica_output_n":   ("nmos", None,           "replica of the output NMOS"),
    "replica_output_p":   ("pmos", None,           "replica of the output PMOS"),
    "replica_floating_p": ("pmos", None,           "replica of the floating PMOS, in its own well"),
    "tail":               ("nmos", None,           "input pair tail"),
    "input_pair":         ("nmos", "input_pair",   "input pair, one side"),
    "load_fixed":         ("pmos", "loads",        "first-stage load, fixed part"),
    "load_steered":       ("pmos", "loads",        "first-stage load, part steered by the CMFB"),
    "cascode_p":          ("pmos", "cascodes",     "PMOS cascode of the summing branch"),
    "floating_p":         ("pmos", None,           "floating class-AB PMOS, in its own well"),
    "floating_n":         ("nmos", None,           "floating class-AB NMOS"),
    "cascode_n":          ("nmos", "cascodes",     "NMOS cascode of the summing branch"),
    "sink":               ("nmos", "loads",        "summing branch sink, the first-stage pull-down"),
    "output_p":           ("pmos", "output",       "output PMOS"),
    "output_n":           ("nmos", "output",       "output NMOS"),
    "error_tail":         ("nmos", None,           "CMFB error pair tail"),
    "error_pair":         ("nmos", None,           "CMFB error pair, one side"),
    "error_load":         ("pmos", None,           "CMFB error pair diode load"),
}

CAPACITORS = {
    "miller":     "Miller capacitor, one per side",
    "sense_lead": "phase lead across each CMFB sense resistor",
}

RESISTORS = {
    "nulling": "Miller nulling resistor, one per side",
    "sense":   "CMFB sense resistor, one per side",
}

# Intended currents, each the sum over the instances it names
CURRENTS = {
    "reference":     "sunk at IBIAS",
    "tail":          "input pair tail",
    "load_fixed":    "fixed load, one side",
    "load_steered":  "steered load, one side",
    "sink":          "summing branch sink, one side",
    "class_ab_n":    "NMOS class-AB stack",
    "class_ab_p":    "PMOS class-AB stack",
    "error_tail":    "CMFB error pair tail",
    "output":        "output quiescent current, one side",
}


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------
def load(path):
    """The record at `path`, checked field by field against the kit."""
    path = Path(path)
    return check(read_json(path, "the tia_ota record"), path)


def check(record, path="record"):
    """A record read or made elsewhere, checked field by field against the kit; errors name `path`."""
    if not isinstance(record, dict):
        raise DryloError(path, "record", f"expected a table with {', '.join(RECORD_FIELDS)}")
    _fields(path, "record", record, RECORD_FIELDS, OPTIONAL_FIELDS)
    if "sizing" in record and not isinstance(record["sizing"], dict):
        raise DryloError(path, "sizing", "expected a table of the study that made the record")

    if record["topology"] != NAME:
        raise DryloError(path, "topology", f"{record['topology']!r}; expected '{NAME}'")
    kit = get_kit(record["kit"], path)
    if not isinstance(record["about"], str) or not record["about"].strip():
        raise DryloError(path, "about", "expected a line that says what made the record")

    _fields(path, "currents_ua", record["currents_ua"], tuple(CURRENTS))
    for name, value in record["currents_ua"].items():
        _positive(path, f"currents_ua.{name}", value)

    _fields(path, "devices", record["devices"], tuple(ROLES))
    for role, device in record["devices"].items():
        _device(path, kit, role, device)

    _fields(path, "capacitors", record["capacitors"], tuple(CAPACITORS))
    for role, capacitor in record["capacitors"].items():
        _capacitor(path, kit, role, capacitor)

    _fields(path, "resistors", record["resistors"], tuple(RESISTORS))
    for role, resistor in record["resistors"].items():
        _resistor(path, kit, role, resistor)
    return record


def _fields(path, where, table, expected, optional=()):
    if not isinstance(table, dict):
        raise DryloError(path, where, f"expected a table with {', '.join(expected)}")
    for field in table:
        if field not in expected + optional:
            raise DryloError(path, f"{where}.{field}" if where != "record" else field,
                             f"unknown field; expected {', '.join(expected + optional)}")
    for field in expected:
        if field not in table:
            raise DryloError(path, f"{where}.{field}" if where != "record" else field, "missing")


def _number(path, where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DryloError(path, where, f"{value!r}; expected a number")
    return value


def _positive(path, where, value):
    if _number(path, where, value) <= 0:
        raise DryloError(path, where, f"{value!r}; expected a number above 0")
    return value


def _whole(path, where, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise DryloError(path, where, f"{value!r}; expected a whole number of 1 or more")
    return value


def _nanometres(path, where, value, step=GRID_NM):
    """A length in um as whole nanometres, on the grid of `step` nm."""
    value = _positive(path, where, value)
    nm = value * 1000
    if abs(nm - round(nm)) > 1e-6 or round(nm) % step:
        raise DryloError(path, where, f"{value} um; expected a multiple of {step} nm")
    return round(nm)


def _device(path, kit, role, device):
    where = f"devices.{role}"
    _fields(path, where, device, DEVICE_FIELDS)
    kind, group, _ = ROLES[role]
    if device["kind"] != kind:
        raise DryloError(path, f"{where}.kind", f"{device['kind']!r}; expected '{kind}' for this role")
    w = _nanometres(path, f"{where}.w_um", device["w_um"])
    l = _nanometres(path, f"{where}.l_um", device["l_um"])
    ng = _whole(path, f"{where}.ng", device["ng"])
    _whole(path, f"{where}.m", device["m"])

    if l < kit.MOS_MIN_L:
        raise DryloError(path, f"{where}.l_um", f"{device['l_um']} um; expected at least {kit.MOS_MIN_L / 1000} um")
    finger = w / ng
    if finger < kit.MOS_MIN_W:
        raise DryloError(path, f"{where}.w_um",
                         f"{device['w_um']} um over {ng} fingers; expected at least {kit.MOS_MIN_W / 1000} um a finger")
    if finger % kit.FINGER_STEP:
        raise DryloError(path, f"{where}.w_um", f"{device['w_um']} um over {ng} fingers; expected a finger "
                         f"width that is a multiple of {kit.FINGER_STEP} nm")
    narrowest = kit.CONT_SIZE + 2 * kit.CONT_IN_ACTIV
    if group is not None and finger < narrowest:
        raise DryloError(path, f"{where}.w_um", f"{device['w_um']} um over {ng} fingers; expected units of at least "
                         f"{narrowest / 1000} um, the narrowest that the row generators draw for group {group}")
    least, most = FINGER_RANGE_UM
    if not least * 1000 <= finger <= most * 1000:
        raise DryloError(path, f"{where}.w_um", f"{device['w_um']} um over {ng} fingers; expected a finger of "
                         f"{least:g} um to {most:g} um, the range of the finger-width correction")


def _capacitor(path, kit, role, capacitor):
    where = f"capacitors.{role}"
    _fields(path, where, capacitor, ("kind", "w_um", "l_um"))
    if capacitor["kind"] != "cap_cmim":
        raise DryloError(path, f"{where}.kind", f"{capacitor['kind']!r}; expected 'cap_cmim'")
    for side in ("w_um", "l_um"):
        nm = _nanometres(path, f"{where}.{side}", capacitor[side])
        if not kit.CMIM_MIN_SIDE <= nm <= kit.CMIM_MAX_SIDE:
            raise DryloError(path, f"{where}.{side}", f"{capacitor[side]} um; expected "
                             f"{kit.CMIM_MIN_SIDE / 1000} um to {kit.CMIM_MAX_SIDE / 1000:g} um")
    if capacitance_ff(kit, capacitor) > kit.CMIM_MAX_FF:
        raise DryloError(path, where, f"{capacitance_ff(kit, capacitor):.1f} fF; expected at most "
                         f"{kit.CMIM_MAX_FF} fF in one cap_cmim")


def _resistor(path, kit, role, resistor):
    where = f"resistors.{role}"
    _fields(path, where, resistor, ("kind", "w_um", "l_um", "segments"))
    if resistor["kind"] != "rppd":
        raise DryloError(path, f"{where}.kind", f"{resistor['kind']!r}; expected 'rppd'")
    for side, least in (("w_um", kit.RPPD_MIN_W), ("l_um", kit.RPPD_MIN_L)):
        nm = _nanometres(path, f"{where}.{side}", resistor[side])
        if not least <= nm <= kit.RPPD_MAX_SIDE:
            raise DryloError(path, f"{where}.{side}", f"{resistor[side]} um; expected "
                             f"{least / 1000} um to {kit.RPPD_MAX_SIDE / 1000:g} um")
    _whole(path, f"{where}.segments", resistor["segments"])


# ---------------------------------------------------------------------------
# Hand figures of the record
# ---------------------------------------------------------------------------
def capacitance_ff(kit, capacitor):
    """Area capacitance of one cap_cmim at the typical corner, without its edges."""
    return kit.CMIM_FF_PER_UM2 * capacitor["w_um"] * capacitor["l_um"]


def resistance_ohm(kit, resistor):
    """Body resistance of one rppd string at the typical corner, without its heads."""
    return kit.RPPD_OHM_PER_SQUARE * resistor["segments"] * resistor["l_um"] / resistor["w_um"]


def area_um2(record, counts):
    """Device, MIM and resistor areas side by side, before spacing, wells and routing.

    A MOS finger takes its gate length plus one contacted source or drain of
    0.34 um a side, as the kit's PCell draws it, by its width plus 0.36 um of
    gate end caps. The MIM and resistor bodies take their drawn sides.
    """
    total = 0.0
    for role, device in record["devices"].items():
        finger = device["w_um"] / device["ng"]
        length = device["ng"] * device["l_um"] + (device["ng"] + 1) * 0.34
        total += counts[("device", role)] * device["m"] * length * (finger + 0.36)
    for role, capacitor in record["capacitors"].items():
        total += counts[("capacitor", role)] * capacitor["w_um"] * capacitor["l_um"]
    for role, resistor in record["resistors"].items():
        total += counts[("resistor", role)] * resistor["segments"] * resistor["w_um"] * resistor["l_um"]
    return total
