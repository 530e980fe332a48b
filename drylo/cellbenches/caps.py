# ---------------------------------------------------------------------------
# caps.py: capacitance and ratio testbench of a cap_pair
# ---------------------------------------------------------------------------
import re

from drylo.cellbench import environment, table
from drylo.cellbenches import kitfiles
from drylo.errors import DryloError

CORNER_LIBRARY = "libs.tech/ngspice/models/cornerCAP.lib"
MODEL_LIBRARY  = "libs.tech/ngspice/models/capacitors_mod.lib"
TYPICAL        = "cap_typ"
CORE_MODEL     = "cmim_core"

FREQUENCY_HZ    = 1e6
VALUE_ERROR_PCT = 2.0
RATIO_ERROR_PCT = 0.5


# ---------------------------------------------------------------------------
# Kit parameters
# ---------------------------------------------------------------------------
def area_capacitance(path):
    """cap_carea of the typical section of cornerCAP.lib, in F/um2."""
    return kitfiles.section_parameter(path, "capacitor corner library", TYPICAL, "cap_carea", f"{TYPICAL}.cap_carea")


def sidewall_capacitance(path):
    """CJSW of the cmim_core model in capacitors_mod.lib, in F/um."""
    text = kitfiles.read(path, "capacitor model library")
    model = re.search(rf"^\s*\.model\s+{CORE_MODEL}\s+C\s*\((.*?)\)", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if model is None:
        raise DryloError(path, CORE_MODEL, "not found; expected a .model line of the kit's MIM core")
    value = re.search(r"\bCJSW\s*=\s*(\S*)", model.group(1), re.IGNORECASE)
    if value is None:
        raise DryloError(path, f"{CORE_MODEL}.CJSW", "not found; expected a parameter of the model")
    return kitfiles.number(path, f"{CORE_MODEL}.CJSW", value.group(1))


def formula(kit, spec, corner_library=None, model_library=None):
    """The typical capacitance of one side: units * (CJ * w * l + CJSW * 2 (w + l))."""
    corner_library = corner_library or kit.root() / CORNER_LIBRARY
    model_library = model_library or kit.root() / MODEL_LIBRARY
    area_f_um2 = area_capacitance(corner_library)
    sidewall_f_um = sidewall_capacitance(model_library)
    w_um, l_um = spec["w"] / 1000, spec["l"] / 1000
    unit_ff = (area_f_um2 * w_um * l_um + sidewall_f_um * 2 * (w_um + l_um)) * 1e15
    return {"area_ff_um2": area_f_um2 * 1e15, "sidewall_af_um": sidewall_f_um * 1e18,
            "unit_ff": unit_ff, "capacitor_ff": spec["units"] * unit_ff}


# ---------------------------------------------------------------------------
# Deck and rows
# ---------------------------------------------------------------------------
def bench(kit, name, spec, record_path):
    values = dict(formula(kit, spec), name=name, record=record_path, units=spec["units"],
                  w_um=f"{spec['w'] / 1000:g}", l_um=f"{spec['l'] / 1000:g}",
                  corner_library=CORNER_LIBRARY, model_library=MODEL_LIBRARY,
                  joined=spec["joined"], frequency_hz=f"{FREQUENCY_HZ:.0e}".replace("+0", ""))
    deck = environment().get_template("cap_pair.sp.j2").render(values)
    bench_name = f"{name}_match"
    blocks = [
        table("bench", name=bench_name, deck=f"benches/cells/{bench_name}.sp"),
        table("spec", name=f"{name}_value_error", figure=f"{bench_name}.value_error_abs_pct",
              max=VALUE_ERROR_PCT, unit="%",
              about=f"capacitance of the worse side against the formula, {values['capacitor_ff']:.1f} fF",
              corners=["tt"], reason="the formula reads the typical capacitor section"),
        table("spec", name=f"{name}_ratio_error", figure=f"{bench_name}.ratio_error_abs_pct",
              max=RATIO_ERROR_PCT, unit="%", about="capacitance ratio error of A to B",
              reason="the pair has no supply, so a corner changes only its temperature"),
    ]
    return {bench_name: deck}, blocks
