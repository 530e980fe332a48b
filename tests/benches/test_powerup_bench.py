# ---------------------------------------------------------------------------
# test_powerup_bench.py: power-up testbench on behavioural macro-models
# ---------------------------------------------------------------------------
import numpy
import pytest

from test_tia_ota_benches import LOAD_RESISTANCE, MACROS, ROWS, SUPPLY_V, meets, parameters
from test_tia_ota_row_benches import FEEDBACK_RESISTANCE

# fixtures and runs of the deck
FIXTURES = ("ug", "tia")
RUNS     = ("low", "high", "late")
COMMON_V = SUPPLY_V / 2

# A latched output sits at a rail, half the supply from VCM.
LATCH_MV = COMMON_V * 1e3

# tolerance, a twentieth of the near-limit cases' distance from the limit
FIGURE_MV = 0.05


# ---------------------------------------------------------------------------
# Closed forms
# ---------------------------------------------------------------------------
def settled_outputs(values, fixture):
    """OUTP and OUTN of powerup_amplifier.cir at DC, inside its rails and tails, fully biased."""
    error      = values["error_transconductance"]
    pair       = values["pair_transconductance"]
    first      = 1 / values["first_resistance"]
    difference = values["difference_transconductance"]
    output     = 1 / values["output_resistance"]
    sense      = 1 / values["sense_resistance"]
    load       = 1 / LOAD_RESISTANCE
    current_p  = values["input_current_p"]
    current_n  = values["input_current_n"]

    # Each output feeds the opposite input, through 8 kOhm in the TIA fixture.
    feedback = FEEDBACK_RESISTANCE if fixture == "tia" else 0

    # nodes: first stage, difference, OUTP, OUTN, INP, INN, CMS
    matrix = numpy.array([
        [-first,  0,                                  0,                        0,                         pair / 2,   pair / 2,    -error],
        [0,       -1 / values["difference_resistance"], 0,                      0,                         difference, -difference, 0],
        [output,  output / 2,                         -(output + load + sense), load,                      0,          0,           sense],
        [output,  -output / 2,                        load,                     -(output + load + sense),  0,          0,           sense],
        [0,       0,                                  sense,                    sense,                     0,          0,           -2 * sense],
        [0,       0,                                  0,                        -1,                        1,          0,           0],
        [0,       0,                                  -1,                       0,                         0,          1,           0],
    ])
    drive = numpy.array([
        -error * (COMMON_V + values["common_mode_offset"]) + (pair - first) * COMMON_V,
        -difference * values["differential_offset"],
        current_n,
        current_p,
        0,
        -feedback * current_p,
        -feedback * current_n,
    ])
    node, difference_v, outp, outn, inp, inn, cms = numpy.linalg.solve(matrix, drive)

    # The solution holds only where no pair reaches its tail and no output its rail.
    error_a = error * (COMMON_V + values["common_mode_offset"] - cms)
    pair_a  = pair * ((inp + inn) / 2 - COMMON_V)
    assert abs(error_a) < values["error_tail_current"]
    assert abs(pair_a) < values["pair_tail_current"]
    for drive_v in (node + difference_v / 2, node - difference_v / 2):
        assert 0 < drive_v < SUPPLY_V
    return outp, outn


def common_mode_error_mv(values):
    """Settled V(OCM) - V(VCM) with no input current: the CMFB against the input pair's own path."""
    error = values["error_transconductance"]
    gain  = error / (error - values["pair_transconductance"] + 1 / values["first_resistance"])
    return gain * values["common_mode_offset"] * 1e3


def expected_figures(name, latched=(), untrimmed=()):
    """Every figure of the deck: runs in latched hold a rail, runs in untrimmed keep the untrimmed offsets."""
    values  = parameters(name)
    figures = {}
    for run in RUNS:
        settled = dict(values)
        if run in untrimmed:
            settled["common_mode_offset"]  += values["untrimmed_common_mode_offset"]
            settled["differential_offset"] += values["untrimmed_differential_offset"]

        for fixture in FIXTURES:
            if run in latched:
                common, difference = LATCH_MV, 0.0
            else:
                outp, outn = settled_outputs(settled, fixture)
                common, difference = abs((outp + outn) / 2 - COMMON_V) * 1e3, abs(outp - outn) * 1e3
            figures[f"{fixture}_{run}_cm_mv"] = common
            figures[f"{fixture}_{run}_dm_mv"] = difference

    figures["cm_peak_mv"] = max(figures[f"{fixture}_{run}_cm_mv"] for fixture in FIXTURES for run in RUNS)
    figures["dm_peak_mv"] = max(figures[f"{fixture}_{run}_dm_mv"] for fixture in FIXTURES for run in RUNS)
    figures["peak_mv"]    = max(figures["cm_peak_mv"], figures["dm_peak_mv"])
    return figures


def assert_reads(figures, expected):
    for figure, value in expected.items():
        assert figures[figure] == pytest.approx(value, abs=FIGURE_MV), figure


def test_row_reads_the_greatest_peak():
    assert ROWS["powerup"]["figure"] == "powerup.peak_mv"
    assert ROWS["powerup"]["max"] == 100


# ---------------------------------------------------------------------------
# Settling and latching
# ---------------------------------------------------------------------------
def test_settling_loop_reads_its_closed_form(tia_ota_bench):
    figures  = tia_ota_bench("powerup", MACROS / "powerup_settling.cir")
    values   = parameters("powerup_settling")
    expected = expected_figures("powerup_settling")

    # The input pair's path is in the loop and the CMFB outweighs it.
    assert 0 < values["pair_transconductance"] < values["error_transconductance"]
    for fixture in FIXTURES:
        assert expected[f"{fixture}_low_cm_mv"] == pytest.approx(common_mode_error_mv(values), rel=1e-6)

    assert_reads(figures, expected)
    for figure in expected:
        assert figures[figure] < ROWS["powerup"]["max"] / 4, figure
    assert meets("powerup", figures["peak_mv"])


def test_positive_common_mode_loop_latches_at_both_rails(tia_ota_bench):
    figures = tia_ota_bench("powerup", MACROS / "powerup_latching.cir")
    values  = parameters("powerup_latching")

    # planted: the pair's path outweighs the CMFB and the first-stage resistor
    assert values["pair_transconductance"] > values["error_transconductance"] + 1 / values["first_resistance"]
    assert values["pair_tail_current"] > values["error_tail_current"]

    assert_reads(figures, expected_figures("powerup_latching", latched=RUNS))
    assert not meets("powerup", figures["peak_mv"])


# A latch at VSS holds in the late run too, since the outputs drift to VCM's 0 V before the bias arrives.
@pytest.mark.parametrize("name, latched", [
    ("powerup_low_latch",   ("low", "late")),
    ("powerup_high_latch",  ("high",)),
    ("powerup_late_start",  ("late",)),
    ("powerup_early_start", ("low", "late")),
])
def test_latch_fails_only_the_runs_it_holds(tia_ota_bench, name, latched):
    figures = tia_ota_bench("powerup", MACROS / f"{name}.cir")

    assert_reads(figures, expected_figures(name, latched))
    for run in RUNS:
        for fixture in FIXTURES:
            assert meets("powerup", figures[f"{fixture}_{run}_cm_mv"]) == (run not in latched), (fixture, run)
    assert not meets("powerup", figures["peak_mv"])


def test_late_start_differs_from_the_low_latch_by_its_start_up_alone():
    late = parameters("powerup_late_start")
    low  = parameters("powerup_low_latch")

    assert late["start_conductance"] > 0
    assert low["start_conductance"] == 0
    assert {key: value for key, value in late.items() if key != "start_conductance"} == \
           {key: value for key, value in low.items() if key != "start_conductance"}


# With an ideal sink the bias would be on from 0 V and this start-up would fire. The sink's
# compliance holds the bias off until VDD passes the reference drop, when the start-up is over.
def test_early_start_is_over_before_the_reference_conducts():
    early = parameters("powerup_early_start")
    late  = parameters("powerup_late_start")

    assert early["start_ceiling"] < early["reference_drop"]
    assert {key: value for key, value in early.items() if key not in ("start_ceiling", "reference_drop")} == \
           {key: value for key, value in late.items() if key not in ("start_ceiling", "reference_drop")}


# ---------------------------------------------------------------------------
# Offsets near the limit and the greatest peak
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name, greater, passes", [
    ("powerup_cm_inside_limit", "cm", True),
    ("powerup_cm_past_limit",   "cm", False),
    ("powerup_dm_inside_limit", "dm", True),
    ("powerup_dm_past_limit",   "dm", False),
])
def test_offset_near_the_limit_lands_on_its_side(tia_ota_bench, name, greater, passes):
    figures  = tia_ota_bench("powerup", MACROS / f"{name}.cir")
    expected = expected_figures(name)
    lesser   = {"cm": "dm", "dm": "cm"}[greater]

    # Both peaks are well apart, so a swapped or a single peak is caught.
    assert expected[f"{greater}_peak_mv"] > expected[f"{lesser}_peak_mv"] + 10
    assert expected["peak_mv"] == expected[f"{greater}_peak_mv"]
    assert meets("powerup", expected["peak_mv"]) == passes
    assert abs(expected["peak_mv"] - ROWS["powerup"]["max"]) < 2

    assert_reads(figures, expected)
    assert meets("powerup", figures["peak_mv"]) == passes


# Input current drops across the TIA fixture's feedback resistors and moves its inputs off its outputs.
@pytest.mark.parametrize("name, greater", [
    ("powerup_unity_greater", "ug"),
    ("powerup_tia_greater",   "tia"),
])
def test_greatest_peak_is_taken_over_both_fixtures(tia_ota_bench, name, greater):
    figures  = tia_ota_bench("powerup", MACROS / f"{name}.cir")
    expected = expected_figures(name)
    lesser   = {"ug": "tia", "tia": "ug"}[greater]

    for kind in ("cm", "dm"):
        for run in RUNS:
            assert expected[f"{greater}_{run}_{kind}_mv"] > expected[f"{lesser}_{run}_{kind}_mv"] + 5
        assert expected[f"{kind}_peak_mv"] == expected[f"{greater}_low_{kind}_mv"]

    assert_reads(figures, expected)


# The start-up trims the offsets in the first two runs only, so each greatest peak lies in one run and one fixture.
@pytest.mark.parametrize("name, greater", [
    ("powerup_late_trim_unity_greater", "ug"),
    ("powerup_late_trim_tia_greater",   "tia"),
])
def test_greatest_peak_is_taken_over_runs_and_fixtures(tia_ota_bench, name, greater):
    figures  = tia_ota_bench("powerup", MACROS / f"{name}.cir")
    expected = expected_figures(name, untrimmed=("late",))

    for kind in ("cm", "dm"):
        peak = f"{greater}_late_{kind}_mv"
        for fixture in FIXTURES:
            for run in RUNS:
                other = f"{fixture}_{run}_{kind}_mv"
                assert other == peak or expected[peak] > expected[other] + 5, other
        assert expected[f"{kind}_peak_mv"] == expected[peak]

    assert_reads(figures, expected)
    assert not meets("powerup", figures["peak_mv"])


# ---------------------------------------------------------------------------
# Runs that cannot be read
# ---------------------------------------------------------------------------
def test_transient_that_stops_early_fails(tia_ota_bench):
    with pytest.raises(AssertionError, match=r"powerup on powerup_no_solution\.cir: .*failed before its end"):
        tia_ota_bench("powerup", MACROS / "powerup_no_solution.cir")


def test_garbled_dut_fails(tia_ota_bench):
    with pytest.raises(AssertionError, match=r"powerup on garbled\.cir: ngspice exit 1, .*interrupted due to error"):
        tia_ota_bench("powerup", MACROS / "garbled.cir")
