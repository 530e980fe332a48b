# ---------------------------------------------------------------------------
# compare_samplers.py: samplers and warm starts on the tia_ota sizer
# ---------------------------------------------------------------------------
import argparse
import json
import sys
import time
from pathlib import Path

import optuna

from drylo import optimize
from drylo.files import write_atomic
from drylo.topologies import get_topology

ROOT        = Path(__file__).resolve().parents[3]
RECORD      = ROOT / "designs" / "tia_ota_hand.json"
LIMITS      = ROOT / "signoff" / "tia_ota.limits.toml"
CONFIG      = ROOT / "signoff" / "tia_ota.toml"
TABLES      = ROOT / "tests" / "cases" / "gmid"
CORRECTIONS = Path(__file__).resolve().parent / "round2_corrections.json"
SEED        = 1


def start_values(topology, tables, specification, build, repaired):
    """The hand record's values, brought inside every margin once and kept under build/ for the other runs."""
    values = topology.start_values(topology.load(RECORD), tables)
    variables = optimize.ranges(topology, values)
    start = optimize.checked_start(topology, values, variables)
    if not repaired:
        return start, variables
    path = Path(build) / "start.json"
    if path.is_file():
        return json.loads(path.read_text()), variables
    objective = optimize.Objective(topology, tables, specification.rows, {}, variables)
    moved, _, _ = optimize.bring_inside(objective, start, "start", sys.stderr, jobs=optimize.SIZER_JOBS)
    write_atomic(path, json.dumps(moved, indent=1))
    return moved, variables


def timeline(trials, began):
    """Per finished trial in order of number: seconds from the study's start, best feasible area so far."""
    best, rows = None, []
    for trial in sorted(trials, key=lambda item: item.number):
        if optimize.feasible(trial) and (best is None or trial.value < best):
            best = trial.value
        rows.append(((trial.datetime_complete - began).total_seconds(), best))
    return rows


def run(sampler, round_number, warm, trials, build, repaired, carry=None):
    topology = get_topology("tia_ota", "compare")
    tables = optimize.open_tables(TABLES, topology.SIZING_CORNERS)
    specification = optimize.read_specification(LIMITS, CONFIG, topology.NAME)
    start, variables = start_values(topology, tables, specification, build, repaired)
    corrections = {}
    carried = []
    if round_number == 2:
        corrections = json.loads(CORRECTIONS.read_text())["corrections"]
        if warm:
            first = Path(carry) if carry else Path(build) / f"{sampler}-round1-warm0.json"
            carried = json.loads(first.read_text())["carried"][:warm]

    name = f"{sampler}-round{round_number}-warm{warm}" + ("" if repaired else "-unrepaired") + \
        (f"-from-{Path(carry).stem}" if carry else "")
    storage, _ = optimize.open_storage(None, Path(build) / name, topology.NAME)
    began = time.monotonic()
    finished = optimize.run_study(topology, tables, specification, corrections, start, variables, seed=SEED,
                                  trials=trials, storage=storage, study_name=name, label=name, sampler=sampler,
                                  warm=carried, jobs=optimize.SIZER_JOBS)
    seconds = time.monotonic() - began
    first_start = min(trial.datetime_start for trial in finished)
    rows = timeline(finished, first_start)
    first = next((number for number, (_, best) in enumerate(rows) if best is not None), None)
    best = optimize.best_trial(finished)
    closest = optimize.closest_trial(finished, optimize.scales(specification.rows))
    result = {
        "sampler": sampler, "round": round_number, "warm": warm, "repaired": repaired, "trials": trials,
        "seed": SEED, "jobs": optimize.SIZER_JOBS, "seconds": round(seconds, 1), "first_feasible": first,
        "best_area_um2": round(best.value, 1) if best else None,
        "best_trial": best.number if best else None,
        "closest_trial": closest.number,
        "closest_violation": round(optimize.trial_violation(closest, optimize.scales(specification.rows)), 4),
        "seconds_at_trial": [round(stamp, 2) for stamp, _ in rows],
        "best_at_trial": [round(area, 1) if area is not None else None for _, area in rows],
        "optuna": optuna.__version__,
        "carried": optimize.carried_trials(finished, optimize.scales(specification.rows), optimize.WARM_MOST),
    }
    write_atomic(Path(build) / f"{name}.json", json.dumps(result))
    print(f"{name}: {trials} trials in {seconds:.0f} s, first feasible {first}, best "
          f"{result['best_area_um2']} um2")


def table(build):
    """The runs under `build` as one Markdown table, in the order of sampler, round and warm start."""
    order = {name: index for index, name in enumerate(optimize.SAMPLERS)}
    runs = [dict(json.loads(path.read_text()), file=path.stem)
            for path in sorted(Path(build).glob("*-round*-warm*.json"))]
    runs.sort(key=lambda run: (order[run["sampler"]], run["round"], run["warm"], run["repaired"], run["file"]))
    lines = ["| sampler | round | start | trials | time | first feasible | least feasible box | at trial | "
             "least violation | at trial |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for run in runs:
        start = "repaired hand record" if run["round"] == 1 and run["repaired"] else \
            "hand record" if run["round"] == 1 else \
            f"warm, {run['warm']} trials of {run['file'].split('-from-')[1]}" if "-from-" in run["file"] else \
            f"warm, {run['warm']} trials of round 1" if run["warm"] else "repaired hand record"
        first = run["first_feasible"] if run["first_feasible"] is not None else "none"
        area = f"{run['best_area_um2']:.0f} um2" if run["best_area_um2"] is not None else "none"
        at = run["best_trial"] if run["best_trial"] is not None else ""
        lines.append(f"| {run['sampler']} | {run['round']} | {start} | {run['trials']} | {run['seconds']:.0f} s | "
                     f"{first} | {area} | {at} | {run['closest_violation']:.4f} | {run['closest_trial']} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sampler", choices=optimize.SAMPLERS)
    parser.add_argument("--table", action="store_true", help="print the table of the runs under --build")
    parser.add_argument("--round", type=int, choices=(1, 2), default=1)
    parser.add_argument("--warm", type=int, default=0)
    parser.add_argument("--trials", type=int)
    parser.add_argument("--build", default="build/compare")
    parser.add_argument("--unrepaired", action="store_true", help="start from the hand record as it is")
    parser.add_argument("--carry", help="a run's file whose carried trials a warm round 2 starts from")
    args = parser.parse_args()
    if args.table:
        print(table(args.build))
        return
    if args.sampler is None or args.trials is None:
        parser.error("--sampler and --trials are needed for a run")
    run(args.sampler, args.round, args.warm, args.trials, args.build, not args.unrepaired, args.carry)


if __name__ == "__main__":
    main()
