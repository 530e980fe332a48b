# ---------------------------------------------------------------------------
# test_cmfb_step_bench.py: common-mode step testbench on macro-models
# ---------------------------------------------------------------------------
import math

import numpy
import pytest

from test_tia_ota_benches import MACROS, SUPPLY_V, cmfb_figures, loop_figures, meets, parameters

# fixtures of the deck
STEP_MV            = 10
PERIODS_PER_TMAX   = 50
EDGES_PER_TMAX     = 10
WINDOW_PERIODS     = 50
LAST_QUARTER       = 0.75
RISE_LEVELS        = (0.1, 0.9)
SAMPLES            = 2_000_001

# tolerances
UGF_REL   = 0.02
FINAL_REL = 1e-3
RISE_REL  = 0.02
RATIO_REL = 0.02


# ---------------------------------------------------------------------------
# Closed forms
# ---------------------------------------------------------------------------
def sense_ratio(values):
    """V(CMS) over V(OCM) of step_amplifier.cir: both sense resistors in parallel, then the shunt."""
    shunt = values["shunt_resistance"]
    return shunt / (shunt + values["sense_resistance"] / 2)


def pole_factors(values):
    """Polynomial in s of the loop's poles, (1 + s/w1)(1 + s/w2)..., highest power first; a pole of 0 is left out."""
    factors = numpy.array([1.0])
    for pole in ("first_pole", "second_pole", "third_pole"):
        if values[pole] > 0:
            factors = numpy.polymul(factors, [1 / (2 * math.pi * values[pole]), 1.0])
    return factors


def cmfb_loop(values, frequency):
    """Loop gain of step_amplifier.cir at the CMS-CMI wire."""
    s = 2j * math.pi * numpy.asarray(frequency)
    return sense_ratio(values) * values["loop_gain"] / numpy.polyval(pole_factors(values), s)


def step_response(values, time, edge):
    """V(OCM) after a unit step on VCM whose edge is a ramp of the given length, by partial fractions."""
    gain        = values["loop_gain"]
    denominator = pole_factors(values).astype(complex)
    denominator[-1] += sense_ratio(values) * gain
    poles       = numpy.roots(denominator)
    residues    = gain / (poles * numpy.polyval(numpy.polyder(denominator), poles))

    # the step response averaged over the edge
    time    = numpy.asarray(time, dtype=float)
    ramped  = numpy.minimum(time, edge)
    settled = gain / denominator[-1].real
    total   = settled * ramped + sum(residue * (numpy.exp(pole * time) - numpy.exp(pole * (time - ramped))) / pole
                                     for residue, pole in zip(residues, poles))
    return total.real / edge


def first_crossing(time, response, level):
    index = numpy.nonzero(response >= level)[0][0]
    return time[index - 1] + (level - response[index - 1]) / (response[index] - response[index - 1]) * (
        time[index] - time[index - 1])


def step_figures(values, ugf_mhz):
    """The deck's figures of step_amplifier.cir, with the transient scaled to the given unity-gain frequency."""
    ugf    = ugf_mhz * 1e6
    edge   = 1 / (PERIODS_PER_TMAX * EDGES_PER_TMAX * ugf)
    window = WINDOW_PERIODS / ugf

    time     = numpy.linspace(0, window, SAMPLES)
    response = step_response(values, time, edge)
    fraction = response / response[-1]
    quarter  = response[time >= LAST_QUARTER * window]
    start, end = (first_crossing(time, fraction, level) for level in RISE_LEVELS)
    return {
        "final_change_mv": STEP_MV * response[-1],
        "step_ratio":      quarter.max() - quarter.min(),
        "rise_ns":         (end - start) * 1e9,
    }


def first_order_forms(values):
    """Unity-gain frequency, final change and rise time of a one-pole loop of DC gain k*A."""
    loop = sense_ratio(values) * values["loop_gain"]
    pole = values["first_pole"]
    return {
        "ugf_mhz":         pole * math.sqrt(loop ** 2 - 1) / 1e6,
        "final_change_mv": STEP_MV * values["loop_gain"] / (1 + loop),
        "rise_ns":         math.log(9) / (2 * math.pi * pole * (1 + loop)) * 1e9,
    }


def closed_loop_figures(values):
    return loop_figures(lambda frequency: cmfb_loop(values, frequency))


def step_run(tia_ota_bench, name):
    return tia_ota_bench("cmfb_step", MACROS / f"{name}.cir")


# ---------------------------------------------------------------------------
# One-pole loop
# ---------------------------------------------------------------------------
def test_first_order_step_reads_its_closed_forms(tia_ota_bench):
    values   = parameters("step_first_order")
    figures  = step_run(tia_ota_bench, "step_first_order")
    expected = first_order_forms(values)

    # A/(1 + A) stands well off 1, and each output moves 5 mV off the common
    # mode, so a deck that read the step itself or one output is caught.
    assert expected["final_change_mv"] < 0.95 * STEP_MV
    assert values["output_unbalance"] * STEP_MV > 0.1 * expected["final_change_mv"]
    assert figures["ugf_mhz"] == pytest.approx(expected["ugf_mhz"], rel=UGF_REL)
    assert figures["final_change_mv"] == pytest.approx(expected["final_change_mv"], rel=FINAL_REL)
    assert figures["rise_ns"] == pytest.approx(expected["rise_ns"], rel=RISE_REL)
    assert meets("cmfb_step_ratio", figures["step_ratio"])
    assert meets("cmfb_step_final", figures["final_change_mv"])


def test_step_response_by_partial_fractions_meets_the_first_order_forms():
    values   = parameters("step_first_order")
    expected = first_order_forms(values)
    computed = step_figures(values, expected["ugf_mhz"])

    assert computed["final_change_mv"] == pytest.approx(expected["final_change_mv"], rel=1e-9)
    assert computed["rise_ns"] == pytest.approx(expected["rise_ns"], rel=1e-4)
    assert computed["step_ratio"] == pytest.approx(0, abs=1e-9)


# ---------------------------------------------------------------------------
# Final change
# ---------------------------------------------------------------------------
# The low pair differ in A alone. The high pair settle near 10 mV/k through a
# sense divider loaded to the ratio k.
@pytest.mark.parametrize("name, passes", [
    ("step_final_inside_low",  True),
    ("step_final_past_low",    False),
    ("step_final_inside_high", True),
    ("step_final_past_high",   False),
])
def test_final_change_near_a_limit(tia_ota_bench, name, passes):
    values   = parameters(name)
    figures  = step_run(tia_ota_bench, name)
    expected = first_order_forms(values)

    assert meets("cmfb_step_final", expected["final_change_mv"]) == passes
    assert figures["ugf_mhz"] == pytest.approx(expected["ugf_mhz"], rel=UGF_REL)
    assert figures["final_change_mv"] == pytest.approx(expected["final_change_mv"], rel=FINAL_REL)
    assert figures["rise_ns"] == pytest.approx(expected["rise_ns"], rel=RISE_REL)
    assert meets("cmfb_step_final", figures["final_change_mv"]) == passes
    assert meets("cmfb_step_ratio", figures["step_ratio"])


# ---------------------------------------------------------------------------
# Step ratio
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name, ratio, passes", [
    ("step_ratio_inside", 0.09, True),
    ("step_ratio_past",   0.11, False),
])
def test_lightly_damped_loop_near_the_ratio_limit(tia_ota_bench, name, ratio, passes):
    values  = parameters(name)
    figures = step_run(tia_ota_bench, name)

    # The window follows the printed unity-gain frequency, which is held to the closed form first.
    assert figures["ugf_mhz"] == pytest.approx(closed_loop_figures(values)["crossing_mhz"], rel=UGF_REL)
    expected = step_figures(values, figures["ugf_mhz"])

    assert expected["step_ratio"] == pytest.approx(ratio, abs=0.002)
    assert figures["step_ratio"] == pytest.approx(expected["step_ratio"], rel=RATIO_REL)
    assert figures["rise_ns"] == pytest.approx(expected["rise_ns"], rel=RISE_REL)
    assert meets("cmfb_step_ratio", figures["step_ratio"]) == passes
    assert meets("cmfb_step_final", figures["final_change_mv"])


# ---------------------------------------------------------------------------
# Unstable loops
# ---------------------------------------------------------------------------
def test_negative_margin_loop_fails_both_rows(tia_ota_bench):
    figures = step_run(tia_ota_bench, "cmfb_unstable")

    assert cmfb_figures("cmfb_unstable")["pm_deg"] == pytest.approx(-6.1, abs=0.2)
    assert not meets("cmfb_step_ratio", figures["step_ratio"])
    assert not meets("cmfb_step_final", figures["final_change_mv"])


# A loop that clips at the rails rings between them for good.
def test_limit_cycle_between_the_rails_fails_the_ratio_row(tia_ota_bench):
    expected = closed_loop_figures(parameters("step_limit_cycle"))
    figures  = step_run(tia_ota_bench, "step_limit_cycle")

    assert expected["pm_deg"] == pytest.approx(-23, abs=0.5)
    assert figures["ugf_mhz"] == pytest.approx(expected["crossing_mhz"], rel=UGF_REL)
    assert figures["step_ratio"] > 0.9 * 1e3 * SUPPLY_V / STEP_MV
    assert not meets("cmfb_step_ratio", figures["step_ratio"])


# A loop pinned at a rail is still over the last quarter, so the final change alone catches it.
def test_runaway_to_a_rail_fails_the_final_change_row(tia_ota_bench):
    values  = parameters("step_runaway")
    figures = step_run(tia_ota_bench, "step_runaway")

    assert cmfb_loop(values, 10.0).real < -1
    assert figures["final_change_mv"] == pytest.approx(-1e3 * SUPPLY_V / 2, rel=FINAL_REL)
    assert meets("cmfb_step_ratio", figures["step_ratio"])
    assert not meets("cmfb_step_final", figures["final_change_mv"])


# ---------------------------------------------------------------------------
# Runs that print nothing
# ---------------------------------------------------------------------------
def test_loop_below_unity_prints_no_step(tia_ota_bench):
    assert abs(cmfb_loop(parameters("step_below_unity"), 10.0)) == pytest.approx(0.5, rel=0.01)
    with pytest.raises(AssertionError, match="crossing_hz .* failed"):
        step_run(tia_ota_bench, "step_below_unity")


def test_garbled_dut_fails_the_step_bench(tia_ota_bench):
    with pytest.raises(AssertionError, match="interrupted due to error"):
        step_run(tia_ota_bench, "garbled")


def test_missing_dut_fails_the_step_bench(tia_ota_bench):
    with pytest.raises(AssertionError, match="is missing"):
        step_run(tia_ota_bench, "absent")
