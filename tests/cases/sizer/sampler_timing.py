# ---------------------------------------------------------------------------
# sampler_timing.py: TPE time per trial as the study grows
# ---------------------------------------------------------------------------
import argparse
import math
import time

import optuna

VARIABLES   = 40
CONSTRAINTS = 10
MARKS       = (100, 1000, 3000)
WINDOW      = 10          # trials averaged at each mark


def objective(trial):
    values = [trial.suggest_float(f"x{index:02d}", 0.1, 10.0, log=index % 2 == 0) for index in range(VARIABLES)]
    for index in range(CONSTRAINTS):
        share = values[index::CONSTRAINTS]
        trial.set_constraint(f"c{index}", 1.0 - sum(math.log(value) for value in share) / len(share))
    return sum(values)


def measure(multivariate, trials):
    """Print the time a trial at each mark as the study passes it, then the whole time."""
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    mode = "multivariate" if multivariate else "independent"
    sampler = optuna.samplers.TPESampler(seed=1, multivariate=multivariate)
    study = optuna.create_study(sampler=sampler)
    times = []
    for number in range(1, trials + 1):
        start = time.perf_counter()
        trial = study.ask()
        study.tell(trial, objective(trial))
        times.append(time.perf_counter() - start)
        if number in MARKS:
            print(f"{mode:12}  trial {number:5}  {sum(times[-WINDOW:]) / WINDOW * 1000:8.1f} ms a trial", flush=True)
    print(f"{mode:12}  {trials} trials  {sum(times):8.1f} s in all", flush=True)


def measure_after(multivariate, history):
    """Print the time a trial of the WINDOW trials after a history of random trials.

    The random history costs little, so the time at trial 3000 is had in
    minutes where a whole study takes hours with the independent sampler.
    """
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    mode = "multivariate" if multivariate else "independent"
    study = optuna.create_study(sampler=optuna.samplers.RandomSampler(seed=1))
    for _ in range(history - WINDOW):
        trial = study.ask()
        study.tell(trial, objective(trial))
    study.sampler = optuna.samplers.TPESampler(seed=1, multivariate=multivariate)
    start = time.perf_counter()
    for _ in range(WINDOW):
        trial = study.ask()
        study.tell(trial, objective(trial))
    seconds = (time.perf_counter() - start) / WINDOW
    print(f"{mode:12}  trial {history:5}  {seconds * 1000:8.1f} ms a trial after random trials", flush=True)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--trials", type=int, default=MARKS[-1])
    parser.add_argument("--multivariate", action="store_true")
    parser.add_argument("--after", action="store_true", help="time each mark after a random history")
    args = parser.parse_args()
    if args.after:
        for mark in MARKS:
            measure_after(args.multivariate, mark)
        return
    measure(args.multivariate, args.trials)


if __name__ == "__main__":
    main()
