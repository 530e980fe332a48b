# ---------------------------------------------------------------------------
# variables.py: tia_ota sizing variables and the record they make
# ---------------------------------------------------------------------------
import math

from drylo.errors import DryloError
from drylo.kits import get_kit
from drylo.topologies.tia_ota.predictor import operating_point
from drylo.topologies.tia_ota.record import FINGER_RANGE_UM, NAME, ROLES, capacitance_ff, resistance_ohm


# ---------------------------------------------------------------------------
# Sizing variables
# ---------------------------------------------------------------------------
class Variable:
    __slots__ = ("low", "high", "log", "step")

    def __init__(self, low, high, log=False, step=None):
        self.low, self.high, self.log, self.step = low, high, log, step

    def __repr__(self):
        return f"Variable({self.low}, {self.high}, log={self.log}, step={self.step})"


SIZING_CORNERS = (
    # name            process  temperature  vdd
    ("tt",            "tt",     27,         1.2),
    ("ss_1v08_m20c",  "ss",    -20,         1.08),
    ("ss_1v08_85c",   "ss",     85,         1.08),
    ("ff_1v32_m20c",  "ff",    -20,         1.32),
    ("ff_1v32_85c",   "ff",     85,         1.32),
    ("sf_1v08_m20c",  "sf",    -20,         1.08),
    ("fs_1v08_m20c",  "fs",    -20,         1.08),
)

# Device groups: the roles that share L and current density, the instance
# whose point reports the group's gm/ID, and the |VDS| and |VSB| at which the
# density is read from the tt table
GROUPS = {
    # group             roles                                                          reported by  vds   vsb
    "sink_family":     (("bias_sink", "tail", "sink", "class_ab_sink", "error_tail"),  "XMNREF",   0.3,  0.0),
    "source_family":   (("bias_source", "load_fixed", "class_ab_source"),              "XMREF",    0.3,  0.0),
    "input_pair":      (("input_pair",),                                               "XM1A",     0.5,  0.15),
    "load_steered":    (("load_steered", "error_load"),                                "XMPSA",    0.3,  0.0),
    "cascode_p":       (("cascode_p",),                                                "XMPCA",    0.3,  0.2),
    "cascode_n":       (("cascode_n",),                                                "XMNCA",    0.3,  0.2),
    "floating_p":      (("floating_p", "replica_floating_p"),                          "XMFPA",    0.3,  0.0),
    "floating_n":      (("floating_n", "replica_floating_n"),                          "XMFNA",    0.3,  0.4),
    "output_p":        (("output_p", "replica_output_p"),                              "XMOPA",    0.5,  0.0),
    "output_n":        (("output_n", "replica_output_n"),                              "XMONA",    0.5,  0.0),
    "error_pair":      (("error_pair",),                                               "XME1",     0.4,  0.15),
    "cascode_bias_n":  (("cascode_bias_n",),                                           "XMVCN",    0.5,  0.0),
    "cascode_bias_p":  (("cascode_bias_p",),                                           "XMVCP",    0.7,  0.0),
}

CURRENT_NAMES  = ("tail_ua", "sink_ua", "output_ua", "error_tail_ua", "class_ab_ua")
PASSIVE_NAMES  = ("miller_pf", "nulling_ohm", "sense_kohm", "lead_ff")
VARIABLE_NAMES = (CURRENT_NAMES + ("load_fixed_share",) + PASSIVE_NAMES
                  + tuple(f"{group}_{axis}" for group in GROUPS for axis in ("gm_id", "l_um")))

# The study re-sizes a record: each variable moves within a window around the
# record's own value, and within the tables and the kit. A study over the whole
# of every range finds no stack that fits 1.08 V in thousands of trials.
WINDOW = {
    # kind          below    above    logarithmic
    "current":     (1 / 1.5, 1.5,     True),
    "share":       (1 / 1.5, 1.5,     False),
    "passive":     (1 / 2,   2,       True),
    "gm_id":       (-4,      4,       False),
    "l_um":        (1 / 1.5, 1.5,     True),
}
LIMITS = {"gm_id": (4.0, 24.0), "l_um": (0.13, 2.0), "share": (0.1, 0.9)}


def _kind(name):
    if name in CURRENT_NAMES:
        return "current"
    if name in PASSIVE_NAMES:
        return "passive"
    if name == "load_fixed_share":
        return "share"
    return "l_um" if name.endswith("_l_um") else "gm_id"


def variables(start):
    """The sizing variables and their ranges, a window around the values `start`."""
    ranges = {}
    for name in VARIABLE_NAMES:
        kind = _kind(name)
        below, above, logarithmic = WINDOW[kind]
        value = start[name]
        low, high = (value + below, value + above) if kind == "gm_id" else (value * below, value * above)
        least, most = LIMITS.get(kind, (0, math.inf))
        # A sized record may read a gm/ID a little past the limit at tt, and
        # its own value stays inside its window.
        ranges[name] = Variable(min(max(low, least), value), max(min(high, most), value), log=logarithmic)
    return ranges


FINGER_UM  = 5.0        # the tables' finger width, the widest finger the sizer draws
NULLING_W  = 1.0
SENSE_W    = 0.5
SEGMENT_UM = 20.0       # longest rppd segment


def _grid(value, step_nm):
    return round(value * 1000 / step_nm) * step_nm / 1000


def _units(total_um, least_um):
    """Finger width and count of a device of `total_um`, fingers at most FINGER_UM."""
    count = max(1, math.ceil(total_um / FINGER_UM - 1e-9))
    return max(_grid(total_um / count, 10), least_um), count


def _whole_units(role, units):
    """Units of a mirror output; a matched group's rows take an even count a side."""
    if ROLES[role][1]:
        return max(2, 2 * round(units / 2))
    return max(1, round(units))


def size(values, tables):
    """The record that the sizing variables `values` make, densities read from the tt tables."""
    kit = get_kit("ihp-sg13g2", "size")
    missing = [name for name in VARIABLE_NAMES if name not in values]
    if missing:
        raise DryloError("size", missing[0], "missing; expected every sizing variable")
    typical = tables["tt"]
    least = FINGER_RANGE_UM[0]
    reference = 10.0
    length = {group: _grid(values[f"{group}_l_um"], 10) for group in GROUPS}

    # Densities in uA/um
    # A finger's density depends on its width, and its width on the density,
    # so the width is found at the tables' finger and then at its own.
    def density(group, finger):
        roles, _, vds, vsb = GROUPS[group]
        table = typical[ROLES[roles[0]][0]].at_finger(finger)
        return table.lookup_by("gm_id", values[f"{group}_gm_id"], length[group], vds, vsb)["id_w"] * 1e6

    def fitted(group, current_ua):
        finger, _ = _units(current_ua / density(group, FINGER_UM), least)
        return _units(current_ua / density(group, finger), least)

    devices = {}

    def place(role, group, current_ua):
        w, m = fitted(group, current_ua)
        if ROLES[role][1] and m % 2:
            m += 1
            w = max(_grid(current_ua / density(group, w) / m, 10), least)
        devices[role] = {"kind": ROLES[role][0], "w_um": w, "l_um": length[group], "ng": 1, "m": m}

    def family(group, first, first_ua, members):
        """A mirror family on one unit: its first role at `first_ua`, members as whole units."""
        finger, count = fitted(group, first_ua)
        unit = first_ua / count
        currents = {}
        for role, current in ((first, first_ua),) + tuple(members.items()):
            units = count if role == first else _whole_units(role, current / unit)
            devices[role] = {"kind": ROLES[role][0], "w_um": finger, "l_um": length[group], "ng": 1, "m": units}
            currents[role] = units * unit
        return currents

    # Currents on their mirror units
    sink = family("sink_family", "bias_sink", reference,
                  {"tail": values["tail_ua"], "sink": values["sink_ua"],
                   "class_ab_sink": values["class_ab_ua"], "error_tail": values["error_tail_ua"]})
    source = family("source_family", "bias_source", reference,
                    {"load_fixed": values["load_fixed_share"] * sink["sink"],
                     "class_ab_source": values["class_ab_ua"]})
    steered_ua = sink["tail"] / 2 + sink["sink"] - source["load_fixed"]
    steered = family("load_steered", "error_load", sink["error_tail"] / 2, {"load_steered": steered_ua})

    # Devices sized by their own current
    place("input_pair", "input_pair", sink["tail"] / 2)
    place("cascode_p", "cascode_p", sink["sink"])
    place("cascode_n", "cascode_n", sink["sink"])
    place("error_pair", "error_pair", sink["error_tail"] / 2)
    place("cascode_bias_n", "cascode_bias_n", reference)
    place("cascode_bias_p", "cascode_bias_p", reference)
    output = values["output_ua"]
    for main, replica, group, current, replica_current in (
            ("output_p", "replica_output_p", "output_p", output, source["class_ab_source"]),
            ("output_n", "replica_output_n", "output_n", output, sink["class_ab_sink"]),
            ("floating_p", "replica_floating_p", "floating_p", sink["sink"] / 2, sink["class_ab_sink"]),
            ("floating_n", "replica_floating_n", "floating_n", sink["sink"] / 2, source["class_ab_source"])):
        place(main, group, current)
        place(replica, group, replica_current)

    # Passives
    miller_side = max(_grid(math.sqrt(values["miller_pf"] * 1000 / kit.CMIM_FF_PER_UM2), 5),
                      kit.CMIM_MIN_SIDE / 1000)
    lead_side = max(_grid(math.sqrt(values["lead_ff"] / kit.CMIM_FF_PER_UM2), 5), kit.CMIM_MIN_SIDE / 1000)
    resistors = {}
    for role, ohm, width in (("nulling", values["nulling_ohm"], NULLING_W),
                             ("sense", values["sense_kohm"] * 1000, SENSE_W)):
        total = ohm * width / kit.RPPD_OHM_PER_SQUARE
        segments = max(1, math.ceil(total / SEGMENT_UM - 1e-9))
        resistors[role] = {"kind": "rppd", "w_um": width, "l_um": max(_grid(total / segments, 5), 0.5),
                           "segments": segments}

    currents = {
        "reference":    reference,
        "tail":         round(sink["tail"], 3),
        "load_fixed":   round(source["load_fixed"], 3),
        "load_steered": round(steered["load_steered"], 3),
        "sink":         round(sink["sink"], 3),
        "class_ab_n":   round(source["class_ab_source"], 3),
        "class_ab_p":   round(sink["class_ab_sink"], 3),
        "error_tail":   round(sink["error_tail"], 3),
        "output":       round(output, 3),
    }
    return {
        "topology":   NAME,
        "kit":        kit.NAME,
        "about":      "sized by drylo size tia_ota",
        "currents_ua": currents,
        "devices":    {role: devices[role] for role in ROLES},
        "capacitors": {"miller":     {"kind": "cap_cmim", "w_um": miller_side, "l_um": miller_side},
                       "sense_lead": {"kind": "cap_cmim", "w_um": lead_side, "l_um": lead_side}},
        "resistors":  resistors,
    }


def finish(record, tables):
    """The record with the output current that its class-AB loop settles at, at tt and 1.2 V."""
    points, _ = operating_point(record, tables["tt"], 1.2)
    record["currents_ua"]["output"] = round(points["XMOPA"].current * 1e6, 3)
    return record


def start_values(record, tables):
    """The sizing variables of an existing record, its gm/ID read at tt."""
    kit = get_kit(record["kit"], "record")
    points, _ = operating_point(record, tables["tt"], 1.2)
    currents = record["currents_ua"]
    values = {
        "tail_ua":          currents["tail"],
        "sink_ua":          currents["sink"],
        "load_fixed_share": currents["load_fixed"] / currents["sink"],
        "output_ua":        currents["output"],
        "error_tail_ua":    currents["error_tail"],
        "class_ab_ua":      currents["class_ab_n"],
        "miller_pf":        capacitance_ff(kit, record["capacitors"]["miller"]) / 1000,
        "nulling_ohm":      resistance_ohm(kit, record["resistors"]["nulling"]),
        "sense_kohm":       resistance_ohm(kit, record["resistors"]["sense"]) / 1000,
        "lead_ff":          capacitance_ff(kit, record["capacitors"]["sense_lead"]),
    }
    for group, (roles, instance, _, _) in GROUPS.items():
        values[f"{group}_gm_id"] = points[instance].values["gm_id"]
        values[f"{group}_l_um"] = record["devices"][roles[0]]["l_um"]
    return values
