# ---------------------------------------------------------------------------
# demo.py: a short sizing run, its netlist and its rows at tt
# ---------------------------------------------------------------------------
import shlex
import sys
from pathlib import Path

from drylo import agreement, optimize
from drylo.errors import DryloError
from drylo.files import write_atomic
from drylo.sim import signoff_sim

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------
START   = Path("designs") / "tia_ota_demo.json"
LIMITS  = Path("signoff") / "tia_ota.limits.toml"
CONFIG  = Path("signoff") / "tia_ota.toml"
TABLES  = Path("tests") / "cases" / "gmid"
OUT     = Path("build") / "demo"
TRIALS  = 100
SEED    = 1
SAMPLER = "nsga2"
JOBS    = 2
CORNER  = ("tt", 1.2)

# The benches of the binding rows, and the rows judged at tt: the power-up
# row names its own corners, tt among them.
BENCHES = ("dc", "loopgain", "cmfb", "noise", "tia", "cmfb_step", "powerup")

# Outputs that the demo may write, all under its folder
WRITTEN = ("tia_ota.json", "tia_ota.spice", "devices.sp", "table.txt")


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------
def binding_rows(limits=LIMITS, config=CONFIG):
    """Every binding row with a bench: (name, figure, min, max, unit), locked rows first."""
    rows = []
    for path in (limits, config):
        for _, spec in optimize._specs(Path(path)):
            binding = not spec.get("stretch", False) or spec["name"] in optimize.ALWAYS
            if binding and spec["figure"].split(".")[0] in BENCHES:
                rows.append((spec["name"], spec["figure"], spec.get("min"), spec.get("max"), spec.get("unit", "")))
    return rows


def table(rows, predicted, simulated):
    """Predicted against simulated at tt, a line a row, and the count of rows met."""
    lines = [f"{'row':22}{'predicted':>12}{'simulated':>12}  {'limit':18}{'unit':10}result"]
    met = 0
    for name, figure, low, high, unit in rows:
        value = simulated[name]
        limit = " to ".join(f"{bound:g}" for bound in (low, high) if bound is not None)
        limit = f"at least {low:g}" if high is None else f"at most {high:g}" if low is None else limit
        inside = (low is None or value >= low) and (high is None or value <= high)
        met += inside
        guess = f"{predicted[figure]:12.4g}" if figure in predicted else f"{'not modelled':>12}"
        lines.append(f"{name:22}{guess}{value:12.4g}  {limit:18}{unit:10}{'met' if inside else 'MISSED'}")
    lines.append(f"demo: {met} of {len(rows)} binding rows met at {CORNER[0]} on the schematic")
    return "\n".join(lines), met


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
def run(topology, out=OUT, trials=TRIALS, log=None):
    """Size from the demo's start, write the record and its netlist under `out`, and simulate its rows at tt."""
    log = log or sys.stderr
    out = Path(out)
    for protected in (Path("designs") / f"{topology.NAME}.json", Path("netlists") / f"{topology.NAME}.spice"):
        if out.resolve() == protected.parent.resolve():
            raise DryloError("demo", "--out", f"{out}; expected a folder other than that of {protected}")
    command = ["python", "-m", "drylo", "demo", "--out", str(out), "--trials", str(trials)]
    print(f"[1/3] sizing {START} with {SAMPLER}, {trials} trials, seed {SEED}, on {JOBS} workers", file=log)
    tables = optimize.open_tables(TABLES, topology.SIZING_CORNERS)
    record = optimize.size(topology, record=START, limits=LIMITS, config=CONFIG, tables=tables, trials=trials,
                           seed=SEED, rounds=0, build=out, command=shlex.join(command), log=log, sampler=SAMPLER,
                           jobs=JOBS)
    optimize.publish(topology, record, out / "tia_ota.json", out / "tia_ota.spice", out / "devices.sp", out)

    print(f"[2/3] signoff sim {' '.join(BENCHES)} --schematic at {CORNER[0]}", file=log)
    spec = signoff_sim(CONFIG, BENCHES, out / "sim", corners=[CORNER[0]], jobs=JOBS, defines=[f"netlists={out}"],
                       log=out / "signoff.log", expected=f"the figures of the {', '.join(BENCHES)} benches")

    print("[3/3] predicted against simulated", file=log)
    rows = binding_rows()
    simulated = agreement.read_rows(spec / "values.csv", [row[0] for row in rows], CORNER[0])
    predicted = topology.predict(record, tables[CORNER[0]], *CORNER)["figures"]
    text, met = table(rows, predicted, simulated)
    text = (f"# {shlex.join(command)}: {out / 'tia_ota.json'}, {record['sizing']['area_um2']:.0f} um2 planned\n"
            f"{text}\n")
    write_atomic(out / "table.txt", text)
    print(text, end="")
    return met, len(rows)
