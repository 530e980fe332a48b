# ---------------------------------------------------------------------------
# optimize.py: the Optuna sizer and its verification rounds
# ---------------------------------------------------------------------------
import contextlib
import csv
import functools
import hashlib
import json
import math
import multiprocessing
import os
import socket
import sys
import time
import tomllib
import warnings
from collections import namedtuple
from pathlib import Path
from urllib.parse import urlsplit, urlunsplit

import numpy
import optuna
import scipy.optimize
# The heartbeat that Study.optimize keeps for each trial, kept here for the
# trials of a batch, so that the workers of a shared database fail the
# trials of a worker that stopped.
from optuna.storages._heartbeat import get_heartbeat_thread, is_heartbeat_enabled
from optuna.trial import TrialState

from drylo import netlist
from drylo.errors import DryloError
from drylo.files import write_atomic
from drylo.gmid.table import OffGrid, open_corner
from drylo.sim import signoff_sim

# Figures that topology.predict gives at each corner
PREDICTED = ("loopgain.a0_db", "loopgain.gbw_mhz", "loopgain.pm_deg", "cmfb.pm_deg", "cmfb.ugf_mhz", "cmfb.cm_return",
             "noise.vn_1mhz_nv", "dc.idd_ma")

# Rows held as constraints although the limits mark them stretch
ALWAYS = ("cmfb_pm",)

# Margin of each row toward its limit, in the row's own unit or in % of the limit
MARGINS = {
    # row       amount  unit
    "a0":      (0.5,    "dB"),
    "gbw":     (10,     "%"),
    "pm":      (3,      "deg"),
    "noise":   (5,      "%"),
    "idd":     (2,      "%"),
    "cmfb_pm": (3,      "deg"),
}

# Constraints besides the rows
HEADROOM = "headroom"
STARTUP  = "startup"
OFF_GRID = "off_grid"

# Every headroom item is held to the tables' own error, not to 0 V: a point
# read off the tables strays by up to about 30 mV from a simulated one. A
# topology names in HEADROOM_MARGINS the items held otherwise, such as a share.
HEADROOM_MARGIN_V = 0.03

# Optuna refuses NaN as a constraint and takes inf, but TPE ranks the
# infeasible trials by the sum of their violations, and with inf every
# off-grid trial would tie. A finite value above any violation the rows can
# reach keeps the off-grid trials last and in order of their distance.
UNREACHED = 1e9

# Verification runs
SIMULATED_BENCHES = ("dc", "loopgain", "cmfb", "noise")
# The phase margin is least where the crossing is highest, at ff_1v32_m20c,
# and the predictor's phase error grows with the crossing, so that corner is
# simulated with the three of the plan.
SIMULATED_CORNERS = ("tt", "ss_1v08_85c", "ss_1v08_m20c", "ff_1v32_m20c")
SIMULATION_JOBS   = 2

# Sampler
# Multivariate TPE: with some 40 variables it fits one estimator a trial
# where the independent sampler fits one a variable, and at trial 3000 it
# takes about a tenth of the independent sampler's time a trial.
MULTIVARIATE = True
SAMPLERS     = ("tpe", "nsga2", "gp")
WARM_MOST    = 50           # trials of round N that round N + 1 may start from

# Trials are asked for in batches of one a worker process, evaluated side by
# side and told in order, so that a study on two cores repeats itself.
SIZER_JOBS   = 2
SHOWN_EVERY  = 1.0          # seconds between progress lines at the least

# Storage
STORAGE_ATTEMPTS = 5        # openings of a shared database, one second apart

Row           = namedtuple("Row", "name figure bound limit target unit")
Specification = namedtuple("Specification", "rows figures")


# ---------------------------------------------------------------------------
# Rows and margins
# ---------------------------------------------------------------------------
def read_specification(limits, config, name):
    """The binding rows that the sizer holds, and the figure of every row by name."""
    area = area_figure(name)
    rows = []
    figures = {}
    for path, project in ((Path(limits), False), (Path(config), True)):
        specs = list(_specs(path))
        if not specs and not project:
            raise DryloError(path, "spec", "none; expected the locked [[spec]] rows")
        for where, spec in specs:
            figures[spec["name"]] = spec["figure"]
            binding = not spec.get("stretch", False) or spec["name"] in ALWAYS
            if not binding:
                continue
            if spec["figure"] not in PREDICTED and spec["figure"] != area:
                # The project's rows on benches that the predictor does not
                # model are left to signoff; a locked row never is.
                if project:
                    continue
                raise DryloError(path, f"{where}.figure", f"'{spec['figure']}' is binding; expected a figure that "
                                                         f"the sizer predicts ({', '.join(PREDICTED)}) or {area}")
            rows += _rows_of(path, where, spec)

    names = [row.name for row in rows]
    for row in rows:
        if names.count(row.name) > 1:
            raise DryloError(config, row.name, "a row of this name in both files; expected names that differ")
    return Specification(tuple(rows), figures)


def area_figure(name):
    return f"{name}.area_um2"


def _specs(path):
    if not path.is_file():
        raise DryloError(path, "file", "missing; expected the [[spec]] rows of the block")
    try:
        document = tomllib.loads(path.read_bytes().decode("utf-8"))
    except UnicodeDecodeError as error:
        raise DryloError(path, "text", f"not UTF-8 ({error.reason} at byte {error.start})") from None
    except tomllib.TOMLDecodeError as error:
        raise DryloError(path, "toml", f"not readable ({error})") from None

    specs = document.get("spec", [])
    if not isinstance(specs, list) or not all(isinstance(spec, dict) for spec in specs):
        raise DryloError(path, "spec", "expected [[spec]] tables")
    for number, spec in enumerate(specs, 1):
        where = f"spec {number}"
        for field in ("name", "figure"):
            if not isinstance(spec.get(field), str) or not spec[field].strip():
                raise DryloError(path, f"{where}.{field}", f"{spec.get(field)!r}; expected a name")
        where = f"spec {spec['name']}"
        if "min" not in spec and "max" not in spec:
            raise DryloError(path, where, "no min and no max; expected a limit")
        for bound in ("min", "max"):
            if bound in spec and (isinstance(spec[bound], bool) or not isinstance(spec[bound], (int, float))
                                  or not math.isfinite(spec[bound])):
                raise DryloError(path, f"{where}.{bound}", f"{spec[bound]!r}; expected a number")
        if not isinstance(spec.get("stretch", False), bool):
            raise DryloError(path, f"{where}.stretch", f"{spec['stretch']!r}; expected true or false")
        if not isinstance(spec.get("unit", ""), str):
            raise DryloError(path, f"{where}.unit", f"{spec['unit']!r}; expected a unit name")
        yield where, spec


def _rows_of(path, where, spec):
    """One row a bound; a row with both bounds takes NAME.min and NAME.max."""
    bounds = [bound for bound in ("min", "max") if bound in spec]
    rows = []
    for bound in bounds:
        name = spec["name"] if len(bounds) == 1 else f"{spec['name']}.{bound}"
        unit = spec.get("unit", "")
        limit = float(spec[bound])
        target = limit
        if spec["name"] in MARGINS:
            amount, margin_unit = MARGINS[spec["name"]]
            if margin_unit == "%":
                amount = abs(limit) * amount / 100
            elif margin_unit != unit:
                raise DryloError(path, f"{where}.unit", f"'{unit}'; expected '{margin_unit}', the unit of the "
                                                       f"sizer's margin for this row")
            target = limit + amount if bound == "min" else limit - amount
        rows.append(Row(name, spec["figure"], bound, limit, target, unit))
    return rows


def shortfall(row, value):
    """How far `value` falls short of the row's target, in the row's unit; 0 or less is met."""
    return row.target - value if row.bound == "min" else value - row.target


# ---------------------------------------------------------------------------
# Constraints of one trial
# ---------------------------------------------------------------------------
# A phase margin's error grows with its loop's crossing, so it is corrected
# by an excess pole, fitted where the simulated margin is least, rather than
# by a ratio: each phase figure, its crossing, and the key of its pole.
PHASES = {
    # phase figure        crossing figure
    "loopgain.pm_deg":   "loopgain.gbw_mhz",
    "cmfb.pm_deg":       "cmfb.ugf_mhz",
}


def excess_key(figure):
    return f"{figure}.excess_pole_mhz"


def corrected(figures, corrections):
    """Figures of one corner with the corrections: ratios, then the excess phase at the raw crossing."""
    result = {figure: value * corrections.get(figure, 1.0) for figure, value in figures.items()}
    for figure, crossing in PHASES.items():
        pole = corrections.get(excess_key(figure))
        if pole and figure in result and crossing in figures:
            result[figure] = figures[figure] - math.degrees(math.atan(figures[crossing] / pole))
    return result


def headroom_margins(topology):
    """The margin that each headroom item is held to, by item name."""
    named = getattr(topology, "HEADROOM_MARGINS", {})
    return lambda item: named.get(item, HEADROOM_MARGIN_V)


def judge(rows, outputs, corrections, area_um2, area_name, margin=lambda item: 0.0):
    """Corrected figures, and each constraint at its worst corner with where it is.

    `outputs` maps each corner to what topology.predict gave there, and
    `margin` gives each headroom item's margin.
    """
    figures = {corner: corrected(output["figures"], corrections) for corner, output in outputs.items()}
    constraints = {}
    worst = {}
    for row in rows:
        if row.figure == area_name:
            constraints[row.name], worst[row.name] = shortfall(row, area_um2), "layout"
            continue
        corner = max(figures, key=lambda corner: shortfall(row, figures[corner][row.figure]))
        constraints[row.name], worst[row.name] = shortfall(row, figures[corner][row.figure]), corner

    for name, field, held in ((HEADROOM, "headroom_v", margin), (STARTUP, "startup_ua", lambda item: 0.0)):
        corner, item = max(((corner, item) for corner in outputs for item in outputs[corner][field]),
                           key=lambda place: held(place[1]) - outputs[place[0]][field][place[1]])
        constraints[name], worst[name] = held(item) - outputs[corner][field][item], f"{corner} {item}"
    constraints[OFF_GRID] = 0.0
    return figures, constraints, worst


def constraint_names(rows):
    return tuple(row.name for row in rows) + (HEADROOM, STARTUP, OFF_GRID)


# TPE ranks the infeasible trials by the sum of their violations, so the
# sampler takes each violation over a scale of its own unit: a row's limit,
# 100 mV of headroom, 10 uA of start-up current.
SCALES = {HEADROOM: 0.1, STARTUP: 10.0, OFF_GRID: 1.0}


def scales(rows):
    """What each violation is divided by to rank the infeasible trials: the limit, or one unit where it is 0."""
    scale = {row.name: abs(row.limit) or 1.0 for row in rows}
    scale.update(SCALES)
    return scale


def sampled(constraints, headroom, scale, margin=lambda item: 0.0):
    """The constraints as the sampler takes them, scaled, with headroom as the sum over every short stack.

    Each stack counts at its worst corner, so that a trial with one short
    stack ranks ahead of a trial with many.
    """
    values = {name: value / scale[name] for name, value in constraints.items()}
    if headroom:
        stacks = {}
        for corner in headroom.values():
            for stack, value in corner.items():
                stacks[stack] = min(stacks.get(stack, value), value)
        values[HEADROOM] = sum(max(margin(stack) - value, 0.0) for stack, value in stacks.items()) / scale[HEADROOM]
    return values


# ---------------------------------------------------------------------------
# Objective
# ---------------------------------------------------------------------------
def area(topology, record):
    """The objective: the planned bounding box in um2."""
    return topology.floorplan(record).area_um2


class Objective:
    """One trial: sizing, prediction at every sizing corner, constraints and area."""

    def __init__(self, topology, tables, rows, corrections, variables):
        self.topology      = topology
        self.tables        = tables
        self.rows          = rows
        self.corrections   = corrections
        self.names         = constraint_names(rows)
        self.scale         = scales(rows)
        self.area_name     = area_figure(topology.NAME)
        self.distributions = distributions(topology, variables)
        self.margin        = headroom_margins(topology)

    def evaluate(self, values, label):
        """Area, the attributes a trial keeps, and the constraints as the sampler takes them."""
        try:
            record = step(self.topology, "size", label, values, self.tables)
            plan = step(self.topology, "floorplan", label, record) if hasattr(self.topology, "floorplan") else None
            outputs = {}
            for corner, _, _, vdd in self.topology.SIZING_CORNERS:
                arguments = (record, self.tables[corner], corner, vdd) + ((plan,) if plan is not None else ())
                output = step(self.topology, "predict", label, *arguments)
                outputs[corner] = self._checked(output, corner, label)
        except OffGrid as miss:
            return self._off_grid(miss)
        area_um2 = plan.area_um2 if plan is not None else step(self.topology, "area", label, record)

        figures, constraints, worst = judge(self.rows, outputs, self.corrections, area_um2, self.area_name,
                                            self.margin)
        attributes = {
            "predictions": {corner: output["figures"] for corner, output in outputs.items()},
            "headroom_v":  {corner: output["headroom_v"] for corner, output in outputs.items()},
            "startup_ua":  {corner: output["startup_ua"] for corner, output in outputs.items()},
            "figures":     figures,
            "constraints": constraints,
            "worst":       worst,
        }
        return area_um2, attributes, sampled(constraints, attributes["headroom_v"], self.scale, self.margin)

    def _off_grid(self, miss):
        constraints = {name: UNREACHED for name in self.names}
        constraints[OFF_GRID] = float(miss.distance)
        attributes = {"off_grid": {"source": miss.source, "axis": miss.axis, "distance": float(miss.distance),
                                   "message": str(miss)},
                      "constraints": constraints}
        return UNREACHED, attributes, sampled(constraints, None, self.scale)

    def _checked(self, output, corner, label):
        """The predicted figures, headroom and start-up currents as plain floats.

        Figures other than the predicted ones are left out, and the rest must
        be finite: a constraint cannot be NaN.
        """
        source = f"{self.topology.NAME}.predict"
        if not isinstance(output, dict):
            raise DryloError(source, f"{label} at {corner}", "expected a table with figures, headroom_v and "
                                                             "startup_ua")
        needed = {row.figure for row in self.rows if row.figure != self.area_name}
        checked = {}
        for field, required in (("figures", needed), ("headroom_v", ()), ("startup_ua", ("low", "high"))):
            table = output.get(field)
            if not isinstance(table, dict) or not table:
                raise DryloError(source, f"{field} at {corner}, {label}", "expected a table of numbers")
            for name in required:
                if name not in table:
                    raise DryloError(source, f"{field}.{name} at {corner}, {label}", "missing")
            kept = [name for name in table if field != "figures" or name in PREDICTED]
            checked[field] = {}
            for name in kept:
                value = table[name]
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise DryloError(source, f"{field}.{name} at {corner}, {label}",
                                     f"{value!r}; expected a finite number")
                checked[field][name] = float(value)
        return checked


def step(topology, name, label, *arguments):
    """A step of the topology, with any error other than ours made one line."""
    function = functools.partial(area, topology) if name == "area" else getattr(topology, name)
    try:
        return function(*arguments)
    except DryloError:
        raise
    except Exception as error:
        message = " ".join(str(error).split()) or "no message"
        raise DryloError(f"{topology.NAME}.{name}", label,
                         f"{type(error).__name__}: {message}; expected a result or a DryloError") from None


def ranges(topology, start):
    """The variables' ranges: a window around the start where the topology gives one, else its fixed table."""
    if hasattr(topology, "variables"):
        return topology.variables(start)
    return topology.VARIABLES


def distributions(topology, variables):
    """The Optuna distribution of each variable; a stepped range of whole numbers is an integer one."""
    chosen = {}
    for name, variable in variables.items():
        try:
            low, high, log, stride = variable.low, variable.high, variable.log, variable.step
            if stride is not None and all(float(value).is_integer() for value in (low, high, stride)):
                chosen[name] = optuna.distributions.IntDistribution(int(low), int(high), log=log, step=int(stride))
            else:
                chosen[name] = optuna.distributions.FloatDistribution(low, high, log=log, step=stride)
        except (AttributeError, TypeError, ValueError) as error:
            raise DryloError(f"{topology.NAME}.variables", name,
                             f"{variable!r} ({error}); expected Variable(low, high, log, step)") from None
    return chosen


# ---------------------------------------------------------------------------
# Starting record inside every margin
# ---------------------------------------------------------------------------
# The start is moved first one variable at a time, by a share of the
# variable's range on a unit scale (logarithmic where the variable is), up and
# down side by side, keeping the better move where it lowers the sum of the
# scaled violations. Then come linearised steps: each measures how every row,
# stack and start-up current at every corner moves with each variable, and
# asks a linear programme for the least move inside a trust region that brings
# each of them inside its margin, or as near as it can. A step that lowers the
# sum is kept and the region grows; else it shrinks.
REPAIR_SHARES    = (0.1, 0.05, 0.025)   # of each range, the moves of one variable
STALL            = 0.02                 # least gain of a sweep of such moves before the next share
COORDINATE_SHARE = 0.6                  # of the predictions, the most that such moves take
REPAIR_MOST      = 600                  # predictions at the most for the start
POLISH_MOST      = 120                  # and for the closest trial of a study with no feasible one
POLISH_EVERY     = 250                  # trials between two polishes
REPAIR_PROBE     = 0.02                 # of each range, the step of the measured slopes
REPAIR_REGION    = (0.1, 0.005, 0.3)    # start, least and largest trust region, of each range
REPAIR_INSIDE    = 0.02                 # scaled, how far inside its margin each item is aimed
REPAIR_NEAR      = 1.0                  # scaled, items further inside than this are left out of the programme


def violation(constraints):
    """The sum of the scaled violations; 0 is feasible."""
    return sum(max(value, 0.0) for value in constraints.values())


def items(attributes, rows, scale, margin, area_name, area_um2):
    """Every row at every corner, every stack and start-up current, as a scaled shortfall; 0 or less is met."""
    found = {}
    if "off_grid" in attributes:
        return None
    for row in rows:
        if row.figure == area_name:
            found[row.name] = shortfall(row, area_um2) / scale[row.name]
            continue
        for corner, figures in attributes["figures"].items():
            found[f"{row.name} {corner}"] = shortfall(row, figures[row.figure]) / scale[row.name]
    for corner, stacks in attributes["headroom_v"].items():
        for stack, value in stacks.items():
            found[f"headroom {corner} {stack}"] = (margin(stack) - value) / scale[HEADROOM]
    for corner, currents in attributes["startup_ua"].items():
        for state, value in currents.items():
            found[f"startup {corner} {state}"] = -value / scale[STARTUP]
    return found


class _UnitScale:
    """Each variable on 0 to 1 over its range, logarithmic where the variable is."""

    def __init__(self, distributions):
        self.distributions = distributions
        self.names = list(distributions)

    def to_unit(self, values):
        units = []
        for name in self.names:
            chosen, value = self.distributions[name], values[name]
            if chosen.log:
                units.append(math.log(value / chosen.low) / math.log(chosen.high / chosen.low))
            else:
                units.append((value - chosen.low) / (chosen.high - chosen.low))
        return numpy.clip(numpy.array(units), 0.0, 1.0)

    def from_unit(self, units):
        values = {}
        for name, unit in zip(self.names, numpy.clip(units, 0.0, 1.0)):
            chosen = self.distributions[name]
            if chosen.log:
                value = chosen.low * math.exp(unit * math.log(chosen.high / chosen.low))
            else:
                value = chosen.low + unit * (chosen.high - chosen.low)
            if chosen.step is not None:
                value = min(chosen.low + round((value - chosen.low) / chosen.step) * chosen.step, chosen.high)
            values[name] = int(round(value)) if isinstance(chosen, optuna.distributions.IntDistribution) else \
                float(value)
        return values


def _step(current, slopes, region):
    """The least move inside `region` that brings each near item inside, slack where it cannot; or None."""
    names = [name for name, value in current.items() if value > -REPAIR_NEAR and name in slopes]
    if not names:
        return None
    count = len(next(iter(slopes.values())))
    # Variables: the move as up and down parts, then one slack an item
    cost = numpy.concatenate([numpy.full(2 * count, 1e-3), numpy.ones(len(names))])
    matrix = numpy.zeros((len(names), 2 * count + len(names)))
    bound = numpy.zeros(len(names))
    for row, name in enumerate(names):
        matrix[row, :count] = slopes[name]
        matrix[row, count:2 * count] = -slopes[name]
        matrix[row, 2 * count + row] = -1.0
        bound[row] = -REPAIR_INSIDE - current[name]
    limits = [(0, region)] * (2 * count) + [(0, None)] * len(names)
    solved = scipy.optimize.linprog(cost, A_ub=matrix, b_ub=bound, bounds=limits, method="highs")
    if solved.status != 0:
        return None
    return solved.x[:count] - solved.x[count:2 * count]


def bring_inside(objective, start, label, log, most=REPAIR_MOST, jobs=1, evaluate=None, coordinates=True):
    """The start, moved until every constraint holds with its margin: values, violation, predictions made.

    Far from every margin, moves of one variable at a time gain most for
    their predictions; near them, the linearised steps do. `coordinates`
    takes the first before the second.
    """
    scale_of = _UnitScale(objective.distributions)

    with contextlib.nullcontext(evaluate) if evaluate else _Evaluators(objective, jobs) as evaluate:
        def measured(candidates):
            found = []
            for values, (area_um2, attributes, constraints) in zip(candidates, evaluate(
                    [(values, label) for values in candidates])):
                found.append((violation(constraints), items(attributes, objective.rows, objective.scale,
                                                            objective.margin, objective.area_name, area_um2)))
            return found

        current = dict(start)
        (worst, levels), = measured([current])
        count = 1
        if worst <= 0:
            print(f"{label}: meets every row and margin", file=log)
            return current, worst, count
        if levels is None:
            print(f"{label}: off the tables' grid; left as it is", file=log)
            return current, worst, count
        print(f"{label}: misses by {worst:.4g} (scaled); moving it inside every margin", file=log)

        # Moves of one variable
        for share in REPAIR_SHARES if coordinates else ():
            improved = True
            while improved and 0 < worst and count < most * COORDINATE_SHARE:
                before, improved = worst, False
                units = scale_of.to_unit(current)
                for index in range(len(units)):
                    candidates = []
                    for sign in (1, -1):
                        moved = units.copy()
                        moved[index] = min(max(moved[index] + sign * share, 0.0), 1.0)
                        values = scale_of.from_unit(moved)
                        if values != current:
                            candidates.append(values)
                    if not candidates or count + len(candidates) > most * COORDINATE_SHARE:
                        continue
                    tried = measured(candidates)
                    count += len(candidates)
                    best = min(range(len(tried)), key=lambda k: tried[k][0])
                    if tried[best][0] < worst and tried[best][1] is not None:
                        current, (worst, levels), improved = candidates[best], tried[best], True
                        units = scale_of.to_unit(current)
                    if worst <= 0:
                        break
                improved = improved and worst < (1 - STALL) * before
                print(f"{label}: moves of {share:g} of each range, {count} predictions, misses by {worst:.4g}",
                      file=log)

        # Linearised steps
        region = REPAIR_REGION[0]
        slopes = None
        while worst > 0 and region >= REPAIR_REGION[1]:
            units = scale_of.to_unit(current)
            if slopes is None:
                if count + len(units) + 2 > most:
                    break
                probes = []
                for index in range(len(units)):
                    moved = units.copy()
                    moved[index] += REPAIR_PROBE if units[index] + REPAIR_PROBE <= 1 else -REPAIR_PROBE
                    probes.append(moved)
                results = measured([scale_of.from_unit(moved) for moved in probes])
                count += len(probes)
                slopes = {name: numpy.array([(probed[name] - levels[name]) / (moved[index] - units[index])
                                             if probed is not None else 0.0
                                             for index, (moved, (_, probed)) in enumerate(zip(probes, results))])
                          for name in levels}
            elif count + 2 > most:
                break

            # The whole move and half of it, side by side
            move = _step(levels, slopes, region)
            if move is None:
                break
            candidates = [scale_of.from_unit(units + share * move) for share in (1.0, 0.5)]
            tried = measured(candidates)
            count += len(candidates)
            best = min(range(len(tried)), key=lambda index: tried[index][0])
            if tried[best][0] < worst and tried[best][1] is not None:
                current, (worst, levels) = candidates[best], tried[best]
                region = min(region * (1.5 if best == 0 else 1.0), REPAIR_REGION[2])
                slopes = None
            else:
                region /= 4
            print(f"{label}: {count} predictions, misses by {worst:.4g}, trust region {region:.3g}", file=log)

    if worst > 0:
        print(f"{label}: still misses by {worst:.4g} after {count} predictions", file=log)
    else:
        print(f"{label}: meets every row and margin after {count} predictions", file=log)
    return current, worst, count


def checked_start(topology, values, variables):
    """The hand record's values, each inside its variable's range and on its step."""
    source = f"{topology.NAME}.start_values"
    if not isinstance(values, dict):
        raise DryloError(source, "values", "expected a table of the variables")
    for name in values:
        if name not in variables:
            raise DryloError(source, name, f"not a variable; expected {', '.join(variables)}")
    start = {}
    for name, chosen in distributions(topology, variables).items():
        if name not in values:
            raise DryloError(source, name, "missing")
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DryloError(source, name, f"{value!r}; expected a number")
        inside = chosen.low <= value <= chosen.high
        if chosen.step is not None:
            steps = (value - chosen.low) / chosen.step
            inside = inside and abs(steps - round(steps)) < 1e-9
        if not inside:
            on_step = f" on a step of {chosen.step:g}" if chosen.step is not None else ""
            raise DryloError(source, name, f"{value:g}; expected {chosen.low:g} to {chosen.high:g}{on_step}, "
                                           "the variable's range")
        start[name] = int(round(value)) if isinstance(chosen, optuna.distributions.IntDistribution) else float(value)
    return start


# ---------------------------------------------------------------------------
# Storage
# ---------------------------------------------------------------------------
def shown_url(url):
    """The storage URL without its password, as messages and records give it."""
    parts = urlsplit(url)
    if parts.password is None:
        return url
    host = parts.netloc.rpartition("@")[2]
    return urlunsplit(parts._replace(netloc=f"{parts.username}:***@{host}"))


def journal_path(build, name):
    return Path(build) / "sizer" / f"{name}.journal"


def open_storage(url, build, name, resume=False):
    """The study storage: a journal file under `build`, fresh unless resumed, or the shared database at `url`."""
    if url is None:
        path = journal_path(build, name)
        path.parent.mkdir(parents=True, exist_ok=True)
        if not resume:
            path.unlink(missing_ok=True)
            Path(f"{path}.lock").unlink(missing_ok=True)
        backend = optuna.storages.journal.JournalFileBackend(str(path))
        return optuna.storages.journal.JournalStorage(backend), str(path)

    # A worker that stops beating for the grace period has its trial failed by
    # the others, so that nobody waits on it for ever. Workers that start
    # together on an empty database race to create its tables, and the losers
    # try again.
    from sqlalchemy.exc import DBAPIError

    for attempt in range(STORAGE_ATTEMPTS):
        if attempt:
            time.sleep(1)
        try:
            with warnings.catch_warnings():
                warnings.simplefilter("ignore", optuna.exceptions.ExperimentalWarning)
                return optuna.storages.RDBStorage(url, heartbeat_interval=60, grace_period=180), shown_url(url)
        except DBAPIError as error:
            failure = error
        except Exception as error:
            failure = error
            break
    message = " ".join(str(failure).split())[:200] or "no message"
    raise DryloError("--storage", shown_url(url), f"not usable ({type(failure).__name__}: {message}); "
                                                  "expected a database URL that SQLAlchemy can open")


def _source_digest(topology):
    """The topology's own files: its module, or every file of its package."""
    path = Path(topology.__file__)
    files = sorted(item for item in path.parent.iterdir() if item.is_file()) if path.name == "__init__.py" else [path]
    digest = hashlib.sha256()
    for item in files:
        digest.update(item.name.encode() + b"\0" + item.read_bytes())
    return digest.hexdigest()


def _fingerprint(topology, specification, corrections, start, variables, seed, trials):
    inputs = {
        "topology":    topology.NAME,
        "source":      _source_digest(topology),
        "variables":   {name: [variable.low, variable.high, variable.log, variable.step]
                        for name, variable in variables.items()},
        "rows":        [list(row) for row in specification.rows],
        "corrections": corrections,
        "start":       start,
        "seed":        seed,
        "trials":      trials,
    }
    return hashlib.sha256(json.dumps(inputs, sort_keys=True).encode()).hexdigest()


# ---------------------------------------------------------------------------
# Study
# ---------------------------------------------------------------------------
class Progress:
    """One line on stderr, rewritten after a trial once a second at the most."""

    def __init__(self, label, total, stream=None):
        self.label  = label
        self.total  = total
        self.stream = stream or sys.stderr
        self.start  = time.monotonic()
        self.shown  = None
        self.width  = 0

    def update(self, done, best, force=False):
        now = time.monotonic()
        if not force and self.shown is not None and now - self.shown < SHOWN_EVERY:
            return
        self.shown = now
        elapsed = int(now - self.start)
        clock = f"{elapsed // 3600}:{elapsed // 60 % 60:02d}:{elapsed % 60:02d}"
        area_text = f"{best:.0f} um2" if best is not None else "none yet"
        line = f"{self.label}: trial {done}/{self.total}, best feasible {area_text}, {clock}"
        self.stream.write("\r" + line.ljust(self.width))
        self.stream.flush()
        self.width = len(line)

    def close(self):
        if self.shown is not None:
            self.stream.write("\n")
            self.stream.flush()
        self.shown, self.width = None, 0


def feasible(trial):
    return trial.state == TrialState.COMPLETE and bool(trial.constraints) and \
        all(value <= 0 for value in trial.constraints.values())


def best_trial(trials):
    """The feasible trial of least area, the earliest on a tie."""
    return min((trial for trial in trials if feasible(trial)), key=lambda trial: (trial.value, trial.number),
               default=None)


def trial_violation(trial, scale):
    """A trial's violation, each constraint at its worst corner divided by its scale."""
    constraints = trial.user_attrs.get("constraints", {})
    return sum(max(value, 0.0) / scale.get(name, 1.0) for name, value in constraints.items())


def closest_trial(trials, scale):
    """The trial of least violation, each violation divided by its row's limit."""
    finished = [trial for trial in trials if trial.state == TrialState.COMPLETE and "constraints" in trial.user_attrs]
    return min(finished, key=lambda trial: (trial_violation(trial, scale), trial.number), default=None)


def make_sampler(name, seed):
    """The sampler of that name with its seed; GPSampler needs torch, which only its users install."""
    if name == "tpe":
        return optuna.samplers.TPESampler(seed=seed, multivariate=MULTIVARIATE)
    if name == "nsga2":
        return optuna.samplers.NSGAIISampler(seed=seed)
    if name == "gp":
        try:
            import torch  # noqa: F401
        except ImportError:
            raise DryloError("--sampler", "gp", "torch is not installed; expected it in the venv for Optuna's "
                                                "GPSampler") from None
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", optuna.exceptions.ExperimentalWarning)
            return optuna.samplers.GPSampler(seed=seed)
    raise DryloError("--sampler", name, f"unknown; expected one of {', '.join(SAMPLERS)}")


def carried_trials(trials, scale, count):
    """The `count` best trials to start the next round from: feasible ones by area, then the least violation."""
    finished = [trial for trial in trials if trial.state == TrialState.COMPLETE and "constraints" in trial.user_attrs]
    ranked = sorted(finished, key=lambda trial: (not feasible(trial), trial.value if feasible(trial) else
                                                 trial_violation(trial, scale), trial.number))
    return [dict(trial.params) for trial in ranked[:count]]


def run_study(topology, tables, specification, corrections, start, variables, *, seed, trials, storage,
              study_name, shared=False, label="sizer", stale=False, sampler="tpe", warm=(), jobs=1, polish=True):
    """Run the study until it holds `trials` trials and return them all.

    The start is the first trial and the `warm` values, earlier rounds' best,
    come next.
    """
    # Optuna logs a failed trial with its traceback before it raises the
    # error again; the error is reported as one line instead.
    optuna.logging.set_verbosity(optuna.logging.ERROR)

    # Workers sharing one study each take their own seed, or they would draw
    # the same trials; such a study is not repeatable.
    sampler_seed = seed
    if shared:
        worker = f"{seed} {socket.gethostname()} {os.getpid()}".encode()
        sampler_seed = int.from_bytes(hashlib.sha256(worker).digest()[:4], "big")
    chosen_sampler = make_sampler(sampler, sampler_seed)

    with warnings.catch_warnings():
        warnings.simplefilter("ignore", optuna.exceptions.ExperimentalWarning)
        study = optuna.create_study(storage=storage, study_name=study_name, sampler=chosen_sampler,
                                    direction="minimize", load_if_exists=True)
        fingerprint = _fingerprint(topology, specification, corrections, [start, *warm, sampler, jobs, polish],
                                   variables, seed, trials)

        # A resumed journal may hold a round that an earlier run left with
        # other corrections; only this run uses the file, so it starts afresh.
        if stale and study.user_attrs.get("inputs", fingerprint) != fingerprint:
            optuna.delete_study(study_name=study_name, storage=storage)
            study = optuna.create_study(storage=storage, study_name=study_name, sampler=chosen_sampler,
                                        direction="minimize")
        if study.user_attrs.setdefault("inputs", fingerprint) != fingerprint:
            raise DryloError(study_name, "inputs", "the stored study was made from another record, topology, "
                                                   "rows, corrections, seed or trial count; expected a fresh storage")
        study.set_user_attr("inputs", fingerprint)
        for values in (start, *warm):
            study.enqueue_trial(values, skip_if_exists=True)

        objective = Objective(topology, tables, specification.rows, corrections, variables)
        progress = Progress(label, trials)
        started = (TrialState.COMPLETE, TrialState.FAIL, TrialState.PRUNED, TrialState.RUNNING)
        polished_from = set()
        try:
            with _Evaluators(objective, jobs) as evaluate:
                while (count := len(study.get_trials(deepcopy=False, states=started))) < trials:
                    if is_heartbeat_enabled(study._storage):
                        optuna.storages.fail_stale_trials(study)
                    with warnings.catch_warnings():
                        warnings.filterwarnings("ignore", "Heartbeat of storage is supposed to be used with")
                        batch = [study.ask(objective.distributions) for _ in range(min(jobs, trials - count))]
                    try:
                        with contextlib.ExitStack() as beating:
                            for trial in batch:
                                beating.enter_context(get_heartbeat_thread(trial._trial_id, study._storage))
                            results = evaluate([(trial.params, f"trial {trial.number}") for trial in batch])
                    except BaseException:
                        for trial in batch:
                            study.tell(trial, state=TrialState.FAIL)
                        raise
                    for trial, (area_um2, attributes, constraints) in zip(batch, results):
                        for name, value in attributes.items():
                            trial.set_user_attr(name, value)
                        for name, value in constraints.items():
                            trial.set_constraint(name, value)
                        study.tell(trial, area_um2)
                    if progress.shown is None or time.monotonic() - progress.shown >= SHOWN_EVERY:
                        frozen = study.get_trials(deepcopy=False)
                        candidate = best_trial(frozen)
                        progress.update(sum(1 for item in frozen if item.state.is_finished()),
                                        candidate.value if candidate else None)

                    # A study with no feasible trial yet has its closest trial
                    # brought inside every margin by the start's repair, and
                    # that record comes next.
                    done = count + len(batch)
                    if polish and done // POLISH_EVERY > count // POLISH_EVERY and done < trials:
                        frozen = study.get_trials(deepcopy=False)
                        closest = closest_trial([item for item in frozen if item.number not in polished_from],
                                                objective.scale)
                        if best_trial(frozen) is None and closest is not None:
                            polished_from.add(closest.number)
                            progress.close()
                            polished, _, _ = bring_inside(objective, closest.params, f"{label}: trial {done}, "
                                                          f"closest {closest.number}", sys.stderr, most=POLISH_MOST,
                                                          evaluate=evaluate, coordinates=False)
                            study.enqueue_trial(polished, skip_if_exists=True)
            _wait_for_workers(study)
        finally:
            finished = study.get_trials(deepcopy=False)
            candidate = best_trial(finished)
            progress.update(sum(1 for item in finished if item.state.is_finished()),
                            candidate.value if candidate else None, force=True)
            progress.close()
    return study.get_trials(deepcopy=False)


# The objective of the running study, which forked workers inherit
_OBJECTIVE = None


def _evaluate(job):
    values, label = job
    return _OBJECTIVE.evaluate(values, label)


class _Evaluators:
    """Evaluate a batch of trials here, or in forked worker processes that share the loaded tables."""

    def __init__(self, objective, jobs):
        self.objective, self.jobs, self.pool = objective, jobs, None

    def __enter__(self):
        global _OBJECTIVE
        if self.jobs > 1:
            _OBJECTIVE = self.objective
            self.pool = multiprocessing.get_context("fork").Pool(self.jobs)
            return lambda jobs: self.pool.map(_evaluate, jobs)
        return lambda jobs: [self.objective.evaluate(values, label) for values, label in jobs]

    def __exit__(self, *failure):
        global _OBJECTIVE
        if self.pool is not None:
            self.pool.terminate()
            self.pool.join()
        _OBJECTIVE = None


def _wait_for_workers(study):
    """Wait for the trials that other workers still run, so that every worker picks the same best."""
    while study.get_trials(deepcopy=False, states=(TrialState.RUNNING,)):
        optuna.storages.fail_stale_trials(study)
        time.sleep(SHOWN_EVERY)


# ---------------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------------
def misses(trial, rows):
    """Each constraint that the trial misses: name, value, target, short by, unit and where."""
    attributes = trial.user_attrs
    constraints = attributes["constraints"]
    if OFF_GRID in attributes:
        miss = attributes["off_grid"]
        return [(OFF_GRID, None, None, miss["distance"], miss["axis"], miss["source"])]

    found = []
    for row in rows:
        short = constraints[row.name]
        if short > 0:
            where = attributes["worst"][row.name]
            value = trial.value if where == "layout" else attributes["figures"][where][row.figure]
            found.append((row.name, value, row.target, short, row.unit, where))
    for name, field, unit in ((HEADROOM, "headroom_v", "V"), (STARTUP, "startup_ua", "uA")):
        short = constraints[name]
        if short > 0:
            where = attributes["worst"][name]
            corner, item = where.split(" ", 1)
            value = attributes[field][corner][item]
            found.append((name, value, value + short, short, unit, where))
    return found


def miss_table(found):
    """The misses as aligned lines."""
    lines = [f"  {'row':14} {'value':>14} {'target':>14} {'short by':>14}  at"]
    for name, value, target, short, unit, where in found:
        if name == OFF_GRID:
            lines.append(f"  {name:14} {'':>14} {'':>14} {short:>10.4g} {unit:3}  {where}")
            continue
        lines.append(f"  {name:14} {value:>10.4g} {unit:3} {target:>10.4g} {unit:3} {short:>10.4g} {unit:3}  {where}")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Verification by simulation
# ---------------------------------------------------------------------------
def simulated_rows(rows):
    """The rows whose figures the verification benches give."""
    return tuple(row for row in rows if row.figure.split(".")[0] in SIMULATED_BENCHES)


def simulate(topology, record_path, folder, config):
    """Render the candidate into `folder` and run its benches; the path of the values signoff leaves."""
    folder = Path(folder)
    netlist.write(topology, record_path, folder / f"{topology.NAME}.spice", folder / "devices.sp")
    spec = signoff_sim(config, SIMULATED_BENCHES, folder / "sim", corners=SIMULATED_CORNERS, jobs=SIMULATION_JOBS,
                       defines=[f"netlists={folder}"], log=folder / "signoff.log",
                       expected=f"the figures of the {', '.join(SIMULATED_BENCHES)} benches")
    return spec / "values.csv"


def read_values(path, specification, corners=SIMULATED_CORNERS):
    """The simulated figures by corner from signoff's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise DryloError(path, "file", "missing; expected the values that signoff sim leaves")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DryloError(path, "line 1", f"{','.join(reader.fieldnames or [])}; expected the columns row, "
                                             "where, value")
        simulations = {corner: {} for corner in corners}
        for number, entry in enumerate(reader, 2):
            if entry["row"] not in specification.figures:
                raise DryloError(path, f"line {number}", f"row '{entry['row']}'; expected a row of the configuration")
            if entry["where"] not in simulations:
                raise DryloError(path, f"line {number}", f"corner '{entry['where']}'; expected one of "
                                                         f"{', '.join(corners)}")
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                value = math.nan
            if not math.isfinite(value):
                raise DryloError(path, f"line {number}", f"{entry['row']} is '{entry['value']}'; expected a number")
            simulations[entry["where"]][specification.figures[entry["row"]]] = value

    for row in simulated_rows(specification.rows):
        for corner in corners:
            if row.figure not in simulations[corner]:
                raise DryloError(path, f"{row.name} at {corner}", f"no value; expected {row.figure} from signoff sim")
    return simulations


def simulated_misses(rows, simulations):
    """Each row with a simulated figure that misses its target at its worst simulated corner."""
    found = []
    for row in simulated_rows(rows):
        corner = max(simulations, key=lambda corner: shortfall(row, simulations[corner][row.figure]))
        value = simulations[corner][row.figure]
        if shortfall(row, value) > 0:
            found.append((row.name, value, row.target, shortfall(row, value), row.unit, corner))
    return found


def corrections_from(rows, simulations, predictions):
    """Each figure's correction, fitted at the corner where its row is worst in simulation.

    A phase figure takes the excess pole that turns its raw prediction into
    the simulated margin at the raw crossing; a margin predicted low takes
    none. Any other figure takes simulated over raw predicted.
    """
    factors = {}
    for row in simulated_rows(rows):
        if row.figure in factors or excess_key(row.figure) in factors:
            continue
        corner = max(simulations, key=lambda corner: shortfall(row, simulations[corner][row.figure]))
        simulated, predicted = simulations[corner][row.figure], predictions[corner][row.figure]
        if row.figure in PHASES:
            if not 0 < simulated < 180:
                raise DryloError("corrections", row.figure, f"simulated {simulated:.4g} deg at {corner}; expected a "
                                                            "margin between 0 and 180 deg to fit an excess pole to")
            excess = predicted - simulated
            crossing = predictions[corner][PHASES[row.figure]]
            factors[excess_key(row.figure)] = crossing / math.tan(math.radians(excess)) if excess > 0 else None
            continue
        ratio = simulated / predicted if predicted else math.nan
        if not math.isfinite(ratio) or ratio <= 0:
            raise DryloError("corrections", row.figure, f"simulated {simulated:.4g} over predicted {predicted:.4g} "
                                                        f"at {corner}; expected a ratio above 0")
        factors[row.figure] = ratio
    return factors


# ---------------------------------------------------------------------------
# Rounds
# ---------------------------------------------------------------------------
# What the sizer takes from a topology module
CONTRACT = {
    # name             what it is
    "NAME":           "the topology's name",
    "variables":      "the table of Variable(low, high, log, step) by name around a record's values",
    "SIZING_CORNERS": "(corner, process, temperature_c, vdd) of each sizing corner",
    "load":           "the record loader",
    "start_values":   "the values of a record",
    "size":           "a record from values and tables",
    "predict":        "the figures, headroom and start-up currents of a record at one corner",
}
# A topology may also give HEADROOM_MARGINS, the items held to another margin
# than the tables' error, and finish(record, tables), the chosen record as it
# is written, with the figures that its operating point settles at.


def check_topology(topology):
    """Every name that the sizer takes from the topology, in its shape."""
    source = getattr(topology, "__name__", "topology")
    for name, what in CONTRACT.items():
        if name == "variables" and hasattr(topology, "VARIABLES"):
            continue
        if not hasattr(topology, name):
            raise DryloError(source, name, f"missing; expected {what}")
    corners = topology.SIZING_CORNERS
    if not corners or not all(isinstance(corner, tuple) and len(corner) == 4 for corner in corners):
        raise DryloError(source, "SIZING_CORNERS", f"{corners!r}; expected {CONTRACT['SIZING_CORNERS']}")


def open_tables(folder, corners):
    """The gm/ID tables of each sizing corner, by corner name."""
    return {corner: open_corner(folder, process, temperature) for corner, process, temperature, _ in corners}


def size(topology, *, record, limits, config, tables, trials, seed, rounds, build, storage=None, command="",
         log=None, resume=False, sampler="tpe", warm=0, warm_trials=None, jobs=SIZER_JOBS):
    """The best feasible record with its sizing table, simulated at the verification corners in each round."""
    log = log or sys.stderr
    if not 0 <= warm <= WARM_MOST:
        raise DryloError("size", "--warm", f"{warm}; expected 0 to {WARM_MOST} trials")
    warm_trials = trials if warm_trials is None else warm_trials
    check_topology(topology)
    specification = read_specification(limits, config, topology.NAME)
    hand = topology.load(record)
    values = step(topology, "start_values", "the record", hand, tables)
    variables = ranges(topology, values)
    start = checked_start(topology, values, variables)
    missing = [corner for corner in SIMULATED_CORNERS if corner not in tables] if rounds else []
    if missing:
        raise DryloError(f"{topology.NAME}.SIZING_CORNERS", missing[0], "missing; expected every corner that the "
                                                                       "verification simulates")

    opened, where = open_storage(storage, build, topology.NAME, resume)
    corrections = {figure: 1.0 for figure in dict.fromkeys(row.figure for row in specification.rows)
                   if figure in PREDICTED}
    objective = Objective(topology, tables, specification.rows, corrections, variables)
    start, missed, made = bring_inside(objective, start, "start", log, jobs=jobs)
    history = []
    carried = []
    for number in range(1, max(rounds, 1) + 1):
        study_name = f"{topology.NAME}-seed{seed}-round{number}"
        trials_run = run_study(topology, tables, specification, corrections, start, variables, seed=seed,
                               trials=trials if number == 1 else warm_trials, storage=opened,
                               study_name=study_name, shared=storage is not None, label=f"round {number}",
                               stale=resume and storage is None, sampler=sampler, warm=carried, jobs=jobs)
        carried = carried_trials(trials_run, scales(specification.rows), warm)
        best = best_trial(trials_run)
        if best is None:
            _no_feasible(trials_run, specification.rows, number, log)
            raise DryloError(where, study_name, f"no feasible trial of {len(trials_run)}; expected one that meets "
                                                "every row with its margin (the closest is listed above)")
        chosen = step(topology, "size", f"trial {best.number}", best.params, tables)
        if hasattr(topology, "finish"):
            chosen = step(topology, "finish", f"trial {best.number}", chosen, tables)
        predictions = predict_all(topology, chosen, tables, f"trial {best.number}")
        entry = {"round": number, "corrections": dict(corrections), "predictions": predictions,
                 "constraints": best.user_attrs["constraints"], "simulations": None}
        history.append(entry)
        print(f"round {number}: best feasible trial {best.number}, {best.value:.0f} um2", file=log)
        if not rounds:
            break

        folder = Path(build) / "candidates" / str(number)
        record_path = folder / f"{topology.NAME}.json"
        write_atomic(record_path, format_record(chosen))
        print(f"round {number}: simulating {folder} at {', '.join(SIMULATED_CORNERS)}", file=log)
        simulations = read_values(simulate(topology, record_path, folder, config), specification)
        entry["simulations"] = simulations
        found = simulated_misses(specification.rows, simulations)
        if not found:
            print(f"round {number}: every simulated row met with its margin", file=log)
            break
        print(f"round {number}: simulation misses {', '.join(miss[0] for miss in found)}\n{miss_table(found)}",
              file=log)
        # The last candidate is kept with its misses: signoff lists them at every corner.
        if number == rounds:
            entry["misses"] = [{"row": name, "value": value, "target": target, "corner": corner}
                               for name, value, target, _, _, corner in found]
            print(f"round {number}: last round; the record keeps these misses", file=log)
            break
        corrections.update(corrections_from(specification.rows, simulations, predictions))
        shown = ", ".join(f"{figure} {'none' if factor is None else f'{factor:.4g}'}"
                          for figure, factor in corrections.items())
        print(f"round {number}: corrections {shown}", file=log)

    chosen["sizing"] = {"command": command, "sampler": sampler, "warm": warm, "jobs": jobs, "seed": seed,
                        "trials": trials, "warm_trials": warm_trials,
                        "start": {"predictions": made, "violation": missed}, "rounds": history,
                        "area_um2": best.value}
    return chosen


def predict_all(topology, record, tables, label):
    """The raw predicted figures of a record at every sizing corner."""
    return {corner: step(topology, "predict", label, record, tables[corner], corner, vdd)["figures"]
            for corner, _, _, vdd in topology.SIZING_CORNERS}


def _no_feasible(trials, rows, number, log):
    closest = closest_trial(trials, scales(rows))
    if closest is None:
        print(f"round {number}: no trial finished", file=log)
        return
    print(f"round {number}: no feasible trial; the closest is trial {closest.number}, which misses:\n"
          f"{miss_table(misses(closest, rows))}", file=log)


# ---------------------------------------------------------------------------
# Outputs
# ---------------------------------------------------------------------------
def format_record(record):
    """JSON laid out as the hand records are: tables of numbers on one line, keys in columns."""
    return _json(record, 0) + "\n"


def _plain(item):
    return not isinstance(item, (dict, list))


def _json(value, depth):
    if isinstance(value, dict) and value and (depth < 2 or not all(_plain(item) for item in value.values())):
        indent = "  " * (depth + 1)
        width = max(len(json.dumps(key)) for key in value) + 1 if depth else 0
        items = [f"{indent}{(json.dumps(key) + ':').ljust(width)} {_json(item, depth + 1)}"
                 for key, item in value.items()]
        return "{\n" + ",\n".join(items) + "\n" + "  " * depth + "}"
    if isinstance(value, list) and value and not all(_plain(item) for item in value):
        indent = "  " * (depth + 1)
        return "[\n" + ",\n".join(indent + _json(item, depth + 1) for item in value) + "\n" + "  " * depth + "]"
    return json.dumps(value, separators=(", ", ": "))


def publish(topology, record, out, netlist_path, devices_path, build):
    """Check the record by rendering it under `build`, then write it and its netlist."""
    name = topology.NAME
    text = format_record(record)
    folder = Path(build) / "sizer"
    staged = folder / f"{name}.json"
    write_atomic(staged, text)
    netlist.write(topology, staged, folder / f"{name}.spice", folder / "devices.sp")
    write_atomic(out, text)
    netlist.write(topology, out, netlist_path, devices_path)
