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


def run(sampler, round_number, warm, trials, build, repaired):
    topology = get_topology("tia_ota", "compare")
    tables = optimize.open_tables(TABLES, topology.SIZING_CORNERS)
    specification = optimize.read_specification(LIMITS, CONFIG, topology.NAME)
    start, variables = start_values(topology, tables, specification, build, repaired)
    corrections = {}
    carried = []
    if round_number == 2:
        corrections = json.loads(CORRECTIONS.read_text())["corrections"]
        if warm:
            first = json.loads((Path(build) / f"{sampler}-round1-warm0.json").read_text())
            carried = first["carried"][:warm]

    name = f"{sampler}-round{round_number}-warm{warm}" + ("" if repaired else "-unrepaired")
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
    result = {
        "sampler": sampler, "round": round_number, "warm": warm, "repaired": repaired, "trials": trials,
        "seed": SEED, "jobs": optimize.SIZER_JOBS, "seconds": round(seconds, 1), "first_feasible": first,
        "best_area_um2": round(best.value, 1) if best else None,
        "best_trial": best.number if best else None,
        "seconds_at_trial": [round(stamp, 2) for stamp, _ in rows],
        "best_at_trial": [round(area, 1) if area is not None else None for _, area in rows],
        "optuna": optuna.__version__,
        "carried": optimize.carried_trials(finished, optimize.scales(specification.rows), optimize.WARM_MOST),
    }
    write_atomic(Path(build) / f"{name}.json", json.dumps(result))
    print(f"{name}: {trials} trials in {seconds:.0f} s, first feasible {first}, best "
          f"{result['best_area_um2']} um2")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sampler", choices=optimize.SAMPLERS, required=True)
    parser.add_argument("--round", type=int, choices=(1, 2), default=1)
    parser.add_argument("--warm", type=int, default=0)
    parser.add_argument("--trials", type=int, required=True)
    parser.add_argument("--build", default="build/compare")
    parser.add_argument("--unrepaired", action="store_true", help="start from the hand record as it is")
    args = parser.parse_args()
    run(args.sampler, args.round, args.warm, args.trials, args.build, not args.unrepaired)


if __name__ == "__main__":
    main()
