# ---------------------------------------------------------------------------
# test_tia_ota_benches.py: tia_ota testbenches on linear macro-models
# ---------------------------------------------------------------------------
import math
import re
import tomllib
from pathlib import Path

import numpy
import pytest

ROOT    = Path(__file__).resolve().parents[2]
MACROS  = ROOT / "tests" / "cases" / "tia_ota_macro"
SIGNOFF = ROOT / "signoff" / "tia_ota.toml"

# fixtures of the decks
LOAD_CAPACITANCE = 1e-12
LOAD_RESISTANCE  = 5e3
SUPPLY_V         = 1.2
REFERENCE_A      = 10e-6
SWEEP_HZ         = 10 * 10 ** (numpy.arange(361) / 40)

# tolerances
GAIN_REL       = 0.02
BANDWIDTH_REL  = 0.02
MARGIN_DEG     = 1
PHASE_10HZ_REL = 0.02
RETURN_REL     = 0.02
DC_REL         = 1e-3

PARAMETER = re.compile(r"(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)")


# ---------------------------------------------------------------------------
# Sign-off rows
# ---------------------------------------------------------------------------
def load_rows():
    configuration = tomllib.loads(SIGNOFF.read_text())
    specs = tomllib.loads((ROOT / configuration["include"]).read_text())["spec"] + configuration["spec"]
    return {spec["name"]: spec for spec in specs}


ROWS = load_rows()


def meets(row, value):
    spec = ROWS[row]
    return spec.get("min", -math.inf) <= value <= spec.get("max", math.inf)


# ---------------------------------------------------------------------------
# Macro-model parameters
# ---------------------------------------------------------------------------
def statements(path):
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return joined


def parameters(name):
    """The included model's defaults, then the values that the case sets."""
    path = MACROS / f"{name}.cir"
    values = {}
    for statement in statements(path):
        words = statement.split()
        if words[0].lower() == ".include":
            for model in statements(path.parent / words[1]):
                if model.lower().startswith(".subckt"):
                    values.update({key: float(value) for key, value in PARAMETER.findall(model)})
    for statement in statements(path):
        if statement.lower().startswith((".subckt", "x")):
            values.update({key: float(value) for key, value in PARAMETER.findall(statement)})
    return values


# ---------------------------------------------------------------------------
# Closed forms
# ---------------------------------------------------------------------------
def differential_loop(values, frequency, voltage_run_only=False):
    """Loop gain of differential_amplifier.cir in the unity-gain fixture."""
    s      = 2j * math.pi * frequency
    first  = (values["first_transconductance"] * values["first_resistance"]
              / (1 + s * values["first_resistance"] * values["first_capacitance"]))
    middle = 1 / (1 + s * values["middle_resistance"] * values["middle_capacitance"])
    gate   = s * values["input_capacitance"]

    # each output: its own resistor, half the load resistor, its load capacitor and the gate it feeds
    output = (1 / values["output_resistance"] + 2 / LOAD_RESISTANCE
              + s * (values["output_capacitance"] + LOAD_CAPACITANCE))
    if voltage_run_only:
        # A series source alone draws the gate current from the output through the probe.
        return (first * middle * values["output_transconductance"] + gate) / output
    return first * middle * values["output_transconductance"] / (output + gate)


def differential_poles(values):
    output = 1 / values["output_resistance"] + 2 / LOAD_RESISTANCE
    load   = values["output_capacitance"] + LOAD_CAPACITANCE + values["input_capacitance"]
    return {
        "a0":        values["first_transconductance"] * values["first_resistance"]
                     * values["output_transconductance"] / output,
        "first_hz":  1 / (2 * math.pi * values["first_resistance"] * values["first_capacitance"]),
        "middle_hz": 1 / (2 * math.pi * values["middle_resistance"] * values["middle_capacitance"]),
        "output_hz": output / (2 * math.pi * load),
    }


def common_mode_paths(values, frequency, inputs_on_outputs):
    """First-stage admittance, second pole, and the output network from the output common mode."""
    s          = 2j * math.pi * frequency
    first_c    = values["error_transconductance"] / (2 * math.pi * values["gbw"])
    admittance = 1 / values["first_resistance"] + s * first_c
    second     = 1 / (1 + s / (2 * math.pi * values["second_pole"]))

    # common mode of both outputs: output resistors, loads, sense resistors, CMS with CMI
    output_r   = values["output_resistance"] / 2
    output_c   = 2 * (LOAD_CAPACITANCE + (values["input_capacitance"] if inputs_on_outputs else 0))
    sense_r    = values["sense_resistance"] / 2
    sense_c    = values["sense_capacitance"] + values["cmi_capacitance"]
    network    = (1 + s * output_r * output_c) * (1 + s * sense_r * sense_c) + s * output_r * sense_c
    return admittance, second, (1 + s * sense_r * sense_c) / network, 1 / network


def cmfb_loop(values, frequency):
    """CMFB loop gain of common_mode_amplifier.cir at the CMS-CMI wire, input common mode held."""
    admittance, second, _, sense = common_mode_paths(values, frequency, inputs_on_outputs=False)
    return values["error_transconductance"] * second * sense / admittance


def common_mode_return(values, frequency):
    """Return ratio of the input pair's common-mode path in the unity-gain fixture, CMFB closed."""
    admittance, second, output, sense = common_mode_paths(values, frequency, inputs_on_outputs=True)
    cmfb = values["error_transconductance"] * second * sense / admittance
    return -values["pair_transconductance"] * second * output / admittance / (1 + cmfb)


def loop_figures(loop):
    """The deck's figures of a loop gain: phase continuous from 10 Hz, first fall through 0 dB."""
    frequency = numpy.logspace(1, 10, 900001)
    gain      = loop(frequency)
    magnitude = numpy.abs(gain)
    phase     = numpy.degrees(numpy.unwrap(numpy.angle(gain)))
    falls     = numpy.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    assert len(falls), "the closed form never falls through 0 dB"

    index     = falls[0]
    weight    = (magnitude[index] - 1) / (magnitude[index] - magnitude[index + 1])
    crossing  = frequency[index] + weight * (frequency[index + 1] - frequency[index])
    phase_at  = phase[index] + weight * (phase[index + 1] - phase[index])
    return {
        "a0_db":          20 * math.log10(magnitude[0]),
        "crossing_mhz":   crossing / 1e6,
        "pm_deg":         180 + phase_at,
        "phase_10hz_deg": phase[0],
        "sweep_ratio":    SWEEP_HZ[-1] / crossing,
    }


def assert_loop_reads(figures, expected, bandwidth):
    assert 10 ** (figures["a0_db"] / 20) == pytest.approx(10 ** (expected["a0_db"] / 20), rel=GAIN_REL)
    assert figures[bandwidth] == pytest.approx(expected["crossing_mhz"], rel=BANDWIDTH_REL)
    assert figures["pm_deg"] == pytest.approx(expected["pm_deg"], abs=MARGIN_DEG)
    assert figures["phase_10hz_deg"] == pytest.approx(expected["phase_10hz_deg"], rel=PHASE_10HZ_REL)
    assert figures["sweep_ratio"] == pytest.approx(expected["sweep_ratio"], rel=BANDWIDTH_REL)


def differential_figures(name):
    values = parameters(name)
    return loop_figures(lambda frequency: differential_loop(values, frequency))


# ---------------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------------
def test_two_pole_loop_reads_its_closed_form(tia_ota_bench):
    figures  = tia_ota_bench("loopgain", MACROS / "two_pole.cir")
    expected = differential_figures("two_pole")

    assert_loop_reads(figures, expected, "gbw_mhz")
    assert meets("a0", figures["a0_db"])
    assert meets("gbw", figures["gbw_mhz"])
    assert meets("pm", figures["pm_deg"])
    assert meets("loopgain_phase_10hz", figures["phase_10hz_deg"])
    assert meets("loopgain_sweep", figures["sweep_ratio"])


def test_two_pole_loop_needs_the_current_run(tia_ota_bench):
    figures = tia_ota_bench("loopgain", MACROS / "two_pole.cir")
    values  = parameters("two_pole")
    voltage = loop_figures(lambda frequency: differential_loop(values, frequency, voltage_run_only=True))

    assert abs(figures["pm_deg"] - voltage["pm_deg"]) > MARGIN_DEG
    assert abs(figures["gbw_mhz"] / voltage["crossing_mhz"] - 1) > BANDWIDTH_REL


def test_three_pole_loop_fails_the_margin_row(tia_ota_bench):
    poles = differential_poles(parameters("three_pole"))
    assert poles["a0"] == pytest.approx(562, rel=1e-3)
    assert poles["first_hz"] == pytest.approx(180e3, rel=1e-3)
    assert poles["middle_hz"] == pytest.approx(25e6, rel=1e-3)
    assert poles["output_hz"] == pytest.approx(40e6, rel=1e-3)

    figures  = tia_ota_bench("loopgain", MACROS / "three_pole.cir")
    expected = differential_figures("three_pole")

    assert expected["pm_deg"] == pytest.approx(-11.4, abs=0.5)
    assert_loop_reads(figures, expected, "gbw_mhz")
    assert not meets("pm", figures["pm_deg"])


@pytest.mark.parametrize("name, row, figure", [
    ("gain_past_limit",          "a0",                  "a0_db"),
    ("bandwidth_past_limit",     "gbw",                 "gbw_mhz"),
    ("phase_margin_past_limit",  "pm",                  "pm_deg"),
    ("phase_at_10hz_past_limit", "loopgain_phase_10hz", "phase_10hz_deg"),
    ("sweep_past_limit",         "loopgain_sweep",      "sweep_ratio"),
])
def test_loop_just_past_a_limit_fails_its_row(tia_ota_bench, name, row, figure):
    figures = tia_ota_bench("loopgain", MACROS / f"{name}.cir")

    assert_loop_reads(figures, differential_figures(name), "gbw_mhz")
    assert not meets(row, figures[figure])


def test_positive_feedback_fails_the_10hz_phase_row(tia_ota_bench):
    figures  = tia_ota_bench("loopgain", MACROS / "positive_feedback.cir")
    expected = differential_figures("positive_feedback")

    assert abs(expected["phase_10hz_deg"]) == pytest.approx(180, abs=1)
    assert_loop_reads(figures, expected, "gbw_mhz")
    assert not meets("loopgain_phase_10hz", figures["phase_10hz_deg"])


def test_loop_below_unity_prints_no_margin(tia_ota_bench):
    assert abs(differential_loop(parameters("gain_below_unity"), 10.0)) == pytest.approx(0.5, rel=0.01)
    with pytest.raises(AssertionError, match="crossing_hz .* failed"):
        tia_ota_bench("loopgain", MACROS / "gain_below_unity.cir")


# ---------------------------------------------------------------------------
# Common-mode loop
# ---------------------------------------------------------------------------
def cmfb_figures(name):
    values = parameters(name)
    return loop_figures(lambda frequency: cmfb_loop(values, frequency))


def test_unstable_cmfb_loop_reads_its_closed_form(tia_ota_bench):
    figures  = tia_ota_bench("cmfb", MACROS / "cmfb_unstable.cir")
    expected = cmfb_figures("cmfb_unstable")

    assert expected["pm_deg"] == pytest.approx(-6.1, abs=0.2)
    assert_loop_reads(figures, expected, "ugf_mhz")
    assert not meets("cmfb_stable", figures["pm_deg"])
    assert figures["cm_return"] == pytest.approx(0, abs=1e-6)


def test_cmfb_loop_with_an_ideal_sense_divider(tia_ota_bench):
    figures = tia_ota_bench("cmfb", MACROS / "cmfb_ideal_sense.cir")

    assert_loop_reads(figures, cmfb_figures("cmfb_ideal_sense"), "ugf_mhz")
    assert meets("cmfb_stable", figures["pm_deg"])
    assert meets("cmfb_phase_10hz", figures["phase_10hz_deg"])
    assert meets("cmfb_sweep", figures["sweep_ratio"])


@pytest.mark.parametrize("name, row, figure", [
    ("cmfb_margin_past_limit",        "cmfb_stable",     "pm_deg"),
    ("cmfb_phase_at_10hz_past_limit", "cmfb_phase_10hz", "phase_10hz_deg"),
    ("cmfb_sweep_past_limit",         "cmfb_sweep",      "sweep_ratio"),
])
def test_cmfb_loop_just_past_a_limit_fails_its_row(tia_ota_bench, name, row, figure):
    figures = tia_ota_bench("cmfb", MACROS / f"{name}.cir")

    assert_loop_reads(figures, cmfb_figures(name), "ugf_mhz")
    assert not meets(row, figures[figure])


def test_cmfb_loop_whose_error_gate_draws_no_current(tia_ota_bench):
    figures = tia_ota_bench("cmfb", MACROS / "cmi_draws_no_current.cir")

    assert_loop_reads(figures, cmfb_figures("cmi_draws_no_current"), "ugf_mhz")


# ---------------------------------------------------------------------------
# Common-mode return
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name, passes", [
    ("return_healthy",    True),
    ("return_latching",   False),
    ("return_past_limit", False),
])
def test_common_mode_return_reads_its_closed_form(tia_ota_bench, name, passes):
    figures  = tia_ota_bench("cmfb", MACROS / f"{name}.cir")
    expected = numpy.abs(common_mode_return(parameters(name), SWEEP_HZ)).max()

    assert figures["cm_return"] == pytest.approx(expected, rel=RETURN_REL)
    assert meets("cm_return", figures["cm_return"]) == passes

    # The held input common mode keeps the pair's path out of the CMFB reading.
    assert_loop_reads(figures, cmfb_figures(name), "ugf_mhz")


# ---------------------------------------------------------------------------
# Operating point
# ---------------------------------------------------------------------------
def hand_dc(name):
    values = parameters(name)
    common = SUPPLY_V * (values["outp_fraction"] + values["outn_fraction"]) / 2

    # The reference current enters at IBIAS and leaves through VSS, so the deck adds it.
    return {
        "idd_ma": (SUPPLY_V / values["supply_resistance"] + REFERENCE_A) * 1e3,
        "vocm_v": common,
        "vicm_v": common,
    }


def test_supply_load_reads_its_hand_values(tia_ota_bench):
    figures  = tia_ota_bench("dc", MACROS / "supply_load.cir")
    expected = hand_dc("supply_load")

    for name in ("idd_ma", "vocm_v", "vicm_v"):
        assert figures[name] == pytest.approx(expected[name], rel=DC_REL), name
    assert meets("idd", figures["idd_ma"])


def test_supply_current_just_past_its_limit_fails_its_row(tia_ota_bench):
    figures = tia_ota_bench("dc", MACROS / "supply_past_limit.cir")

    assert figures["idd_ma"] == pytest.approx(hand_dc("supply_past_limit")["idd_ma"], rel=DC_REL)
    assert not meets("idd", figures["idd_ma"])


# ---------------------------------------------------------------------------
# Runner
# ---------------------------------------------------------------------------
def test_runner_fails_a_dut_without_tia_ota(tia_ota_bench):
    with pytest.raises(AssertionError, match="defines no .subckt tia_ota"):
        tia_ota_bench("loopgain", MACROS / "no_tia_ota.cir")


def test_runner_fails_a_missing_dut(tia_ota_bench):
    with pytest.raises(AssertionError, match="is missing"):
        tia_ota_bench("dc", MACROS / "absent.cir")


def test_runner_fails_a_garbled_dut(tia_ota_bench):
    with pytest.raises(AssertionError, match="interrupted due to error"):
        tia_ota_bench("dc", MACROS / "garbled.cir")
