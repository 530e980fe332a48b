# ---------------------------------------------------------------------------
# resistors.py: value and ratio of the rppd string pairs
# ---------------------------------------------------------------------------
import ast
import operator
from pathlib import Path

from drylo.cellbench import environment, table
from drylo.cellbenches import kitfiles
from drylo.errors import DryloError

MODEL_LIBRARY  = "libs.tech/ngspice/models/resistors_mod.lib"
CORNER_LIBRARY = "libs.tech/ngspice/models/cornerRES.lib"
SUBCIRCUIT     = "rppd"
TYPICAL        = "res_typ"
SHEET          = "rsh_rppd"

FORCE_V          = 0.1
VALUE_ERROR_PCT  = 2.0
RATIO_ERROR_PCT  = 0.5
VALUE_REASON     = ("the formula holds the typical sheet resistance at 27 C, and the other corners "
                    "run at 85 C and -20 C, where the temperature coefficient moves the value by about 1%")
RATIO_REASON     = f"the strings have no supply, so the bench forces a fixed {FORCE_V:g} V at every corner"

# Parameters that the formula reads, by where they stand
SUBCIRCUIT_PARAMETERS = ("weff", "leff", "rzspec", "rz")
MODEL_PARAMETERS      = ("rsh", "xw", "rc")


# ---------------------------------------------------------------------------
# Kit files
# ---------------------------------------------------------------------------
def subcircuit(path):
    """The .param and .model assignments of the rppd subcircuit."""
    parameters, model, inside = {}, {}, False
    for line in kitfiles.logical_lines(kitfiles.read(path, "resistor model library")):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == SUBCIRCUIT:
            inside = True
            continue
        if not inside:
            continue
        if keyword == ".ends":
            break
        if keyword == ".param":
            parameters.update(kitfiles.assignments(line))
        elif keyword == ".model":
            model.update(kitfiles.assignments(line))
    if not inside:
        raise DryloError(path, f".subckt {SUBCIRCUIT}", "not found; expected the kit's rppd subcircuit")
    return parameters, model


def sheet_resistance(path):
    """rsh_rppd of the typical section of the corner library."""
    return kitfiles.section_parameter(path, "resistor corner library", TYPICAL, SHEET, SHEET)


# ---------------------------------------------------------------------------
# Expressions of the subcircuit
# ---------------------------------------------------------------------------
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.USub: operator.neg, ast.UAdd: operator.pos, ast.Gt: operator.gt, ast.Lt: operator.lt,
             ast.GtE: operator.ge, ast.LtE: operator.le}


class Scope:
    """Parameters by name, each evaluated from its expression when first asked for."""

    def __init__(self, path, expressions, given):
        self.path = path
        self.expressions = expressions
        self.values = dict(given)
        self.open = set()

    def __getitem__(self, name):
        name = name.lower()
        if name in self.values:
            return self.values[name]
        if name not in self.expressions:
            raise DryloError(self.path, name, f"not found; expected a parameter of the {SUBCIRCUIT} subcircuit")
        if name in self.open:
            raise DryloError(self.path, name, "defined through itself; expected an expression of other parameters")
        self.open.add(name)
        text = self.expressions[name]
        try:
            tree = ast.parse(text, mode="eval")
        except SyntaxError:
            raise DryloError(self.path, name, f"'{text}'; expected an expression of numbers and parameters") from None
        value = self._evaluate(tree.body, name, text)
        self.open.discard(name)
        self.values[name] = value
        return value

    def _evaluate(self, node, name, text):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) and not isinstance(node.value, bool):
            return float(node.value)
        if isinstance(node, ast.Name):
            return self[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            left, right = self._evaluate(node.left, name, text), self._evaluate(node.right, name, text)
            if isinstance(node.op, ast.Div) and right == 0:
                raise DryloError(self.path, name, f"'{text}' divides by zero")
            return OPERATORS[type(node.op)](left, right)
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](self._evaluate(node.operand, name, text))
        if isinstance(node, ast.Compare) and len(node.ops) == 1 and type(node.ops[0]) in OPERATORS:
            left = self._evaluate(node.left, name, text)
            right = self._evaluate(node.comparators[0], name, text)
            return float(OPERATORS[type(node.ops[0])](left, right))
        raise DryloError(self.path, name, f"'{text}'; expected an expression of numbers and parameters")


def kit_parameters(kit, model_path=None, corner_path=None):
    """The expressions and model values of the rppd formula, read from the kit's libraries."""
    model_path = Path(model_path) if model_path else kit.root() / MODEL_LIBRARY
    corner_path = Path(corner_path) if corner_path else kit.root() / CORNER_LIBRARY
    expressions, model = subcircuit(model_path)
    for name in SUBCIRCUIT_PARAMETERS:
        if name not in expressions:
            raise DryloError(model_path, name, f"not found; expected a .param of the {SUBCIRCUIT} subcircuit")
    for name in MODEL_PARAMETERS:
        if name not in model:
            raise DryloError(model_path, name, f"not found; expected a parameter of the {SUBCIRCUIT} model card")
    return {"model_path": model_path, "corner_path": corner_path, "expressions": expressions, "model": model,
            "rsh_rppd": sheet_resistance(corner_path)}


def segment(parameters, w_nm, l_nm):
    """One segment's resistance as the kit's schematic model computes it at zero bias and 27 C."""
    # r3_cmc scales its r0 by 1 - dfinf*sqrt(dp) and its body current by the same factor at zero
    # bias, so the two cancel and dfinf and dp stay out of the formula.
    path = parameters["model_path"]
    scope = Scope(path, parameters["expressions"],
                  {"w": w_nm * 1e-9, "l": l_nm * 1e-9, "b": 0.0, "postsim": 0.0})
    model_scope = Scope(path, dict(parameters["model"], **parameters["expressions"]),
                        dict(scope.values, **{SHEET: parameters["rsh_rppd"]}))
    weff_um, leff_um = scope["weff"] * 1e6, scope["leff"] * 1e6
    xw_um, rsh, rc = model_scope["xw"], model_scope["rsh"], model_scope["rc"]
    for name, value in (("rsh", rsh), ("leff", leff_um), ("weff", weff_um + xw_um)):
        if value <= 0:
            raise DryloError(path, name, f"{value:g}; expected a value above 0")
    if rc < 0:
        raise DryloError(path, "rc", f"{rc:g}; expected a value of 0 or more")
    body = rsh * leff_um / (weff_um + xw_um)
    return {"rsh": rsh, "weff_um": weff_um, "leff_um": leff_um, "xw_um": xw_um,
            "rz_ohm": rc, "body_ohm": body, "ohm": body + 2 * rc}


# ---------------------------------------------------------------------------
# Bench and rows
# ---------------------------------------------------------------------------
def bench(kit, name, spec, record_path):
    parameters = kit_parameters(kit)
    one = segment(parameters, spec["w"], spec["l"])
    expressions = parameters["expressions"]
    joined = spec["joined"] == 1
    values = dict(one, name=name, record=record_path, joined=joined,
                  segments=spec["segments"], w_um=f"{spec['w'] / 1000:g}", l_um=f"{spec['l'] / 1000:g}",
                  model_file=MODEL_LIBRARY, corner_file=CORNER_LIBRARY, typical=TYPICAL,
                  weff_text=expressions["weff"], leff_text=expressions["leff"],
                  rzspec_text=expressions["rzspec"], rz_text=expressions["rz"],
                  rsh_text=parameters["model"]["rsh"], rc_text=parameters["model"]["rc"],
                  string_ohm=one["ohm"] * spec["segments"], force=FORCE_V)
    deck = environment().get_template("res_pair.sp.j2").render(values)

    bench_name = f"{name}_strings"
    blocks = [
        table("bench", name=bench_name, deck=f"benches/cells/{bench_name}.sp"),
        table("spec", name=f"{name}_value_error", figure=f"{bench_name}.value_error_abs_pct",
              max=VALUE_ERROR_PCT, unit="%", corners=["tt"], reason=VALUE_REASON,
              about=f"worse string against the model formula, {values['string_ohm']:.0f} ohm"),
        table("spec", name=f"{name}_ratio_error", figure=f"{bench_name}.ratio_error_abs_pct",
              max=RATIO_ERROR_PCT, unit="%", reason=RATIO_REASON, about="string A over string B"),
    ]
    return {bench_name: deck}, blocks
