# ---------------------------------------------------------------------------
# test_cmfb_loop_formula.py: common-mode loop gain from a macro-model
# ---------------------------------------------------------------------------
import math
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

DECK = Path(__file__).resolve().parents[1] / "cases" / "cmfb_loop" / "cmfb_loop.cir"

CASES   = ("unstable", "healthy", "skewed")
METHODS = ("output", "sense", "probe", "step")


# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"

    run = tmp_path_factory.mktemp("cmfb_loop")
    shutil.copy(DECK, run)
    (run / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(
        [ngspice, "-b", DECK.name], cwd=run, capture_output=True, text=True, timeout=60
    )
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "failed" not in log, log

    table = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) < 5 or words[0] != "figure":
            continue
        pairs = words[3:]
        table[words[1], words[2]] = {
            name: float(value) for name, value in zip(pairs[0::2], pairs[1::2])
        }

    missing = [(case, method) for case in CASES for method in METHODS if (case, method) not in table]
    assert not missing, f"no figure for {missing}\n{log}"
    return table


# ---------------------------------------------------------------------------
# Reference figures from the macro-model in closed form
# ---------------------------------------------------------------------------
def loop_figures(loop, frequency):
    magnitude = numpy.abs(loop)
    phase     = numpy.degrees(numpy.unwrap(numpy.angle(loop)))
    below     = numpy.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if not len(below):
        return 20 * math.log10(magnitude[0]), 0.0, 180.0
    index = below[0]
    return 20 * math.log10(magnitude[0]), frequency[index] / 1e6, 180 + phase[index]


def sense_reading(reference_gain, reference_pole):
    frequency = numpy.logspace(1, 9, 200001)
    s         = 2j * math.pi * frequency
    forward   = 1000 / ((1 + s / (2 * math.pi * 100e3)) * (1 + s / (2 * math.pi * 40e6)))
    sense     = 1 / (1 + s / (2 * math.pi * 40e6))
    skew      = reference_gain / (1 + s / (2 * math.pi * reference_pole))
    loop      = forward * sense
    return loop_figures(skew * loop / (1 + (1 - skew) * loop), frequency)


# ---------------------------------------------------------------------------
# Unstable loop
# ---------------------------------------------------------------------------
def test_unstable_loop_has_negative_margin(figures):
    probe = figures["unstable", "probe"]
    sense = figures["unstable", "sense"]

    assert -7 < probe["pm_deg"] < -5
    assert probe["ugf_mhz"] == pytest.approx(44.6, abs=0.5)
    assert sense["pm_deg"] < 0
    assert sense["pm_deg"] == pytest.approx(probe["pm_deg"], abs=1)
    assert sense["ugf_mhz"] == pytest.approx(probe["ugf_mhz"], rel=0.02)


def test_unstable_loop_grows_after_a_step(figures):
    assert figures["unstable", "step"]["growth_db_per_us"] > 50


def test_output_formula_reports_a_false_margin(figures):
    output = figures["unstable", "output"]

    assert output["a0_db"] == pytest.approx(60, abs=0.1)
    assert output["ugf_mhz"] == pytest.approx(43.0, abs=0.5)
    assert output["pm_deg"] == pytest.approx(356, abs=1)


# ---------------------------------------------------------------------------
# Healthy loop
# ---------------------------------------------------------------------------
def test_healthy_loop_sense_matches_probe(figures):
    probe = figures["healthy", "probe"]
    sense = figures["healthy", "sense"]

    assert probe["pm_deg"] > 50
    assert sense["a0_db"] == pytest.approx(probe["a0_db"], abs=0.1)
    assert sense["ugf_mhz"] == pytest.approx(probe["ugf_mhz"], rel=0.02)
    assert sense["pm_deg"] == pytest.approx(probe["pm_deg"], abs=1)


def test_healthy_loop_decays_after_a_step(figures):
    assert figures["healthy", "step"]["growth_db_per_us"] < -100


def test_output_formula_misplaces_a_healthy_crossing(figures):
    output = figures["healthy", "output"]
    probe  = figures["healthy", "probe"]

    assert output["ugf_mhz"] / probe["ugf_mhz"] > 1.2


# ---------------------------------------------------------------------------
# Reference path skewed against the sense path
# ---------------------------------------------------------------------------
def test_skew_leaves_probe_unchanged(figures):
    skewed   = figures["skewed", "probe"]
    unstable = figures["unstable", "probe"]

    assert skewed["pm_deg"] == pytest.approx(unstable["pm_deg"], abs=0.01)
    assert skewed["ugf_mhz"] == pytest.approx(unstable["ugf_mhz"], rel=1e-4)
    assert figures["skewed", "step"]["growth_db_per_us"] > 50


def test_skew_makes_sense_reading_follow_the_formula(figures):
    sense = figures["skewed", "sense"]
    a0_db, ugf_mhz, pm_deg = sense_reading(0.99, 20e6)

    assert sense["a0_db"] == pytest.approx(a0_db, abs=0.05)
    assert sense["ugf_mhz"] == pytest.approx(ugf_mhz, rel=0.01)
    assert sense["pm_deg"] == pytest.approx(pm_deg, abs=0.5)
    assert sense["pm_deg"] > 50
