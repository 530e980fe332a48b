# ---------------------------------------------------------------------------
# montecarlo.py: mismatch samples of every sampled row
# ---------------------------------------------------------------------------
import math
import re
import statistics
import tomllib
from collections import namedtuple
from pathlib import Path

from drylo.errors import DryloError
from drylo.sim import signoff_sim

STATISTICS = ("sigma", "mean", "sigma/mean", "3sigma")
FIGURE     = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
SAMPLE     = re.compile(r"^(?P<corner>\w+)_sample_(?P<number>\d+)$")

Sampled = namedtuple("Sampled", "name figure bound limit unit statistic samples stretch")
Summary = namedtuple("Summary", "row count mean sigma worst worst_sample judged meets")


# ---------------------------------------------------------------------------
# Rows with samples
# ---------------------------------------------------------------------------
def _document(path):
    path = Path(path)
    if not path.is_file():
        raise DryloError(path, "file", "missing; expected a sign-off configuration")
    try:
        return tomllib.loads(path.read_bytes().decode("utf-8"))
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise DryloError(path, "toml", f"not readable ({error})") from None


def sampled_rows(config):
    """Every [[spec]] row of the included files, then of the configuration, that names a sample count."""
    config = Path(config)
    document = _document(config)
    include = document.get("include")
    sources = [(Path(name), _document(name)) for name in ([include] if isinstance(include, str) else include or [])]
    sources.append((config, document))

    rows = []
    for path, source in sources:
        for spec in source.get("spec", []):
            if "samples" not in spec:
                continue
            where = f"spec {spec.get('name', '?')}"
            samples = spec["samples"]
            if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
                raise DryloError(path, f"{where}.samples", f"{samples!r}; expected a whole number of 2 or more")
            figure = spec.get("figure", "")
            if not isinstance(figure, str) or figure.count(".") != 1:
                raise DryloError(path, f"{where}.figure", f"{figure!r}; expected BENCH.NAME")
            statistic = spec.get("statistic")
            if statistic is not None and statistic not in STATISTICS:
                raise DryloError(path, f"{where}.statistic", f"{statistic!r}; expected one of {', '.join(STATISTICS)}")
            bounds = [bound for bound in ("min", "max") if bound in spec]
            if len(bounds) != 1:
                raise DryloError(path, where, "expected one of min and max")
            rows.append(Sampled(spec["name"], figure, bounds[0], float(spec[bounds[0]]), spec.get("unit", ""),
                                statistic, samples, bool(spec.get("stretch", False))))
    if not rows:
        raise DryloError(config, "spec", "no row names samples; expected at least one mismatch row")
    return rows


# ---------------------------------------------------------------------------
# Running and reading the samples
# ---------------------------------------------------------------------------
def simulate(config, rows, samples, out, jobs, schematic=True, corner="tt"):
    """Run every sampled bench through signoff sim; the folder of its runs."""
    benches = sorted({row.figure.split(".")[0] for row in rows})
    return signoff_sim(config, benches, out, corners=[corner], samples=samples, jobs=jobs, schematic=schematic,
                       stream=True, expected=f"the sampled runs of {', '.join(benches)}")


def read_samples(folder, figure, samples, corner="tt"):
    """The figure that each sample's run printed, by sample number."""
    bench, name = figure.split(".")
    runs = Path(folder) / bench
    values = {}
    for run in sorted(runs.glob(f"{corner}_sample_*")):
        number = int(SAMPLE.match(run.name).group("number"))
        log = run / "run.log"
        if not log.is_file():
            raise DryloError(log, "file", f"missing; expected the run of sample {number}")
        printed = [match.group(2) for match in map(FIGURE.match, log.read_text(errors="replace").splitlines())
                   if match and match.group(1) == name]
        if len(printed) != 1:
            raise DryloError(log, name, f"printed {len(printed)} times; expected once")
        try:
            value = float(printed[0])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DryloError(log, name, f"'{printed[0]}'; expected a number")
        values[number] = value
    if sorted(values) != list(range(1, samples + 1)):
        raise DryloError(runs, f"{corner} samples", f"{len(values)} runs; expected samples 1 to {samples}")
    return values


# ---------------------------------------------------------------------------
# Summary
# ---------------------------------------------------------------------------
def summarise(row, values):
    """Mean, sigma, the worst sample and the judged figure of one row.

    A row judged on every sample is worst at its sample nearest to or past
    the bound. A row judged on a statistic is worst at the sample farthest
    from the mean, which moves the statistic most.
    """
    if len(values) < 2:
        raise DryloError(row.name, "samples", f"{len(values)}; expected 2 or more to take a sigma")
    numbers = sorted(values)
    data = [values[number] for number in numbers]
    mean = statistics.fmean(data)
    sigma = statistics.stdev(data)

    if row.statistic is None:
        pick = min if row.bound == "min" else max
        worst_sample = pick(numbers, key=lambda number: values[number])
        judged = values[worst_sample]
    else:
        worst_sample = max(numbers, key=lambda number: abs(values[number] - mean))
        judged = {"sigma": sigma, "mean": mean, "sigma/mean": sigma / mean if mean else math.inf,
                  "3sigma": 3 * sigma}[row.statistic]
    meets = judged >= row.limit if row.bound == "min" else judged <= row.limit
    return Summary(row, len(data), mean, sigma, values[worst_sample], worst_sample, judged, meets)


def format_summary(summaries):
    lines = [f"{'row':20}{'figure':20}{'samples':>8}{'mean':>11}{'sigma':>11}{'worst':>11}{'sample':>8}"
             f"{'judged':>11}  {'limit':14}result"]
    for summary in summaries:
        row = summary.row
        judged_as = row.statistic or "each"
        limit = f"{'>=' if row.bound == 'min' else '<='} {row.limit:g} {row.unit}".strip()
        result = "met" if summary.meets else "unmet"
        if row.stretch:
            result += ", stretch"
        lines.append(f"{row.name:20}{row.figure:20}{summary.count:8d}{summary.mean:11.4g}{summary.sigma:11.4g}"
                     f"{summary.worst:11.4g}{summary.worst_sample:8d}{summary.judged:11.4g}  {limit:14}"
                     f"{result} ({judged_as})")
    return "\n".join(lines)


def run(config, samples, out, jobs, schematic=True):
    rows = sampled_rows(config)
    folder = simulate(config, rows, samples, out, jobs, schematic)
    summaries = [summarise(row, read_samples(folder, row.figure, samples)) for row in rows]
    print(format_summary(summaries))
    return summaries
