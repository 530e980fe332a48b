# ---------------------------------------------------------------------------
# test_tia_ota_row_benches.py: noise, PSRR, offset and swing testbenches on macro-models
# ---------------------------------------------------------------------------
import math

import pytest

from test_tia_ota_benches import LOAD_CAPACITANCE, LOAD_RESISTANCE, MACROS, ROWS, meets, parameters

# fixtures of the decks
NOISE_HZ            = {"vn_1mhz_nv": 1e6, "vn_10khz_nv": 10e3}
PSRR_HZ             = 1e6
PSRR_FLOOR          = 1e-15
SOURCE_RESISTANCE   = 150
FEEDBACK_RESISTANCE = 8e3
SWEEP_STEP_A        = 0.25e-6
FALL_RATIO          = 0.9
SUPPLIES            = ("vdd", "vss")
SWING_FIGURES       = ("low_v", "high_margin_v")

# thermal noise at 27 C
BOLTZMANN     = 1.380649e-23
TEMPERATURE_K = 300.15

# tolerances
# Once one output is pinned or past its knee, a sweep step moves the other
# by 2 x 8 kOhm x 0.25 uA, which is 4 mV. The deck reads the 10 % point
# within a step of the level, so two steps bound the reading.
TOLERANCE = {
    "noise":  {"rel": 0.02},
    "psrr":   {"rel": 0.02},
    "offset": {"rel": 1e-4},
    "swing":  {"abs": 2 * SWEEP_STEP_A * 2 * FEEDBACK_RESISTANCE},
}


# ---------------------------------------------------------------------------
# Closed forms
# ---------------------------------------------------------------------------
def input_noise_nv(values, frequency):
    """Input noise of ideal_amplifier.cir: two resistors, each behind its capacitor."""
    resistance = values["noise_resistance"]
    pole       = 2 * math.pi * frequency * resistance * values["noise_capacitance"]
    density    = 2 * 4 * BOLTZMANN * TEMPERATURE_K * resistance / (1 + pole ** 2)
    return math.sqrt(density) * 1e9


def supply_rejection_db(values, supply):
    """Rejection of supply_coupling.cir in the unity-gain fixture, floored as the deck floors it."""
    s = 2j * math.pi * PSRR_HZ

    # each output: the pair through its feedback wire, its resistor, half the load resistor, its load capacitor
    output   = (values["transconductance"] + 1 / values["output_resistance"]
                + 2 / LOAD_RESISTANCE + s * LOAD_CAPACITANCE)
    coupling = values[f"{supply}_outp_transconductance"] - values[f"{supply}_outn_transconductance"]
    return -20 * math.log10(abs(coupling / output) + PSRR_FLOOR)


def output_offset_mv(values):
    """V(OUTP,OUTN) of ideal_amplifier.cir in the unity-gain loop."""
    gain = values["gain"]
    return values["input_offset"] * gain / (1 + gain) * 1e3


def knee_ratio(values):
    """Transimpedance of swing.sp with both outputs of clipping_amplifier.cir past their knees, over mid-scale."""
    noise_gain = 1 + FEEDBACK_RESISTANCE / SOURCE_RESISTANCE
    return (1 + noise_gain / values["gain"]) / (1 + noise_gain / (values["gain"] * values["knee_fraction"]))


def output_distances(values, side):
    low  = values[f"{side}_low_v"]
    high = values[f"{side}_high_margin_v"]

    # A fall past the deck's ratio at the knees is read there, before the clips.
    if knee_ratio(values) < FALL_RATIO:
        low  = max(low, values["knee_low_v"])
        high = max(high, values["knee_high_margin_v"])
    return {"low_v": low, "high_margin_v": high}


def sweep_distances(values):
    """Distances that each sweep of swing.sp reads on clipping_amplifier.cir."""
    outp = output_distances(values, "outp")
    outn = output_distances(values, "outn")

    # The up sweep raises OUTP and lowers OUTN, the down sweep the reverse.
    return {
        "up":   {"low_v": outn["low_v"], "high_margin_v": outp["high_margin_v"]},
        "down": {"low_v": outp["low_v"], "high_margin_v": outn["high_margin_v"]},
    }


def hand_figures(bench, name):
    values = parameters(name)
    if bench == "noise":
        # The loop refers its output back through the same A/(1 + A), so the gain drops out.
        return {figure: input_noise_nv(values, frequency) for figure, frequency in NOISE_HZ.items()}
    if bench == "psrr":
        return {f"psrr_{supply}_db": supply_rejection_db(values, supply) for supply in SUPPLIES}
    if bench == "offset":
        return {"vos_mv": output_offset_mv(values)}
    sweeps = sweep_distances(values)
    return {figure: max(sweeps["up"][figure], sweeps["down"][figure]) for figure in SWING_FIGURES}


# PSRR is compared as its coupling ratio
def linear(bench, value):
    return 10 ** (-value / 20) if bench == "psrr" else value


def assert_reads(bench, figures, expected):
    for figure, value in expected.items():
        assert linear(bench, figures[figure]) == pytest.approx(linear(bench, value), **TOLERANCE[bench]), figure


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------
def test_shaped_input_noise_reads_its_closed_form(tia_ota_bench):
    figures  = tia_ota_bench("noise", MACROS / "noise_shaped.cir")
    values   = parameters("noise_shaped")
    expected = hand_figures("noise", "noise_shaped")
    common   = math.sqrt(4 * BOLTZMANN * TEMPERATURE_K * values["common_noise_resistance"]) * 1e9

    # The pole lies between the two frequencies, the closed loop's gain of
    # 10/11 is well off one, and the outputs' common-mode noise stands far
    # above the input noise. So swapped figures, an output-referred reading
    # and a single-ended reading are each caught.
    assert expected["vn_10khz_nv"] > 3 * expected["vn_1mhz_nv"]
    assert values["gain"] / (1 + values["gain"]) < 1 - 2 * TOLERANCE["noise"]["rel"]
    assert common > 5 * expected["vn_10khz_nv"]
    assert_reads("noise", figures, expected)


# ---------------------------------------------------------------------------
# Supply rejection
# ---------------------------------------------------------------------------
def test_one_sided_supply_coupling_reads_its_closed_form(tia_ota_bench):
    figures  = tia_ota_bench("psrr", MACROS / "psrr_one_sided.cir")
    expected = hand_figures("psrr", "psrr_one_sided")

    assert expected["psrr_vdd_db"] - expected["psrr_vss_db"] > 6
    assert_reads("psrr", figures, expected)


def test_balanced_supply_coupling_reads_the_floor(tia_ota_bench):
    figures = tia_ota_bench("psrr", MACROS / "psrr_balanced.cir")

    for figure, value in hand_figures("psrr", "psrr_balanced").items():
        assert value == pytest.approx(300)
        assert figures[figure] == pytest.approx(value, abs=1), figure


# ---------------------------------------------------------------------------
# Offset
# ---------------------------------------------------------------------------
# An offset that puts the internal gate of INP above the pin gives a positive V(OUTP,OUTN).
@pytest.mark.parametrize("name, sign", [
    ("offset_positive", 1),
    ("offset_negative", -1),
])
def test_input_offset_reads_its_closed_form_and_sign(tia_ota_bench, name, sign):
    figures = tia_ota_bench("offset", MACROS / f"{name}.cir")

    assert math.copysign(1, parameters(name)["input_offset"]) == sign
    assert math.copysign(1, figures["vos_mv"]) == sign
    assert_reads("offset", figures, hand_figures("offset", name))


# ---------------------------------------------------------------------------
# Swing
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name, low_sweep, high_sweep", [
    ("swing_outn_worse", "up",   "down"),
    ("swing_outp_worse", "down", "up"),
])
def test_swing_reads_the_larger_sweep(tia_ota_bench, name, low_sweep, high_sweep):
    sweeps   = sweep_distances(parameters(name))
    other    = {"up": "down", "down": "up"}
    margin   = TOLERANCE["swing"]["abs"]
    expected = {"low_v": sweeps[low_sweep]["low_v"], "high_margin_v": sweeps[high_sweep]["high_margin_v"]}

    # The levels stand apart by more than the tolerance, so that a smaller sweep or a swapped rail is caught.
    assert expected["low_v"] > sweeps[other[low_sweep]]["low_v"] + margin
    assert expected["high_margin_v"] > sweeps[other[high_sweep]]["high_margin_v"] + margin
    assert abs(expected["low_v"] - expected["high_margin_v"]) > margin
    assert expected == hand_figures("swing", name)

    assert_reads("swing", tia_ota_bench("swing", MACROS / f"{name}.cir"), expected)


def test_swing_reads_the_knees_of_a_15_percent_fall(tia_ota_bench):
    values   = parameters("swing_knee")
    expected = hand_figures("swing", "swing_knee")
    margin   = TOLERANCE["swing"]["abs"]

    # The fall lies between 10 % and 20 %, and the clips stand well outside the knees.
    assert 0.8 < knee_ratio(values) < FALL_RATIO
    assert expected == {"low_v": values["knee_low_v"], "high_margin_v": values["knee_high_margin_v"]}
    for side in ("outp", "outn"):
        assert values["knee_low_v"] > values[f"{side}_low_v"] + margin
        assert values["knee_high_margin_v"] > values[f"{side}_high_margin_v"] + margin

    assert_reads("swing", tia_ota_bench("swing", MACROS / "swing_knee.cir"), expected)


def test_swing_fails_on_a_model_that_never_clips(tia_ota_bench):
    with pytest.raises(AssertionError, match=r"swing on two_pole\.cir: ngspice exit 0, .*up_low_v.* failed"):
        tia_ota_bench("swing", MACROS / "two_pole.cir")


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------
# The offset row holds a sigma over mismatch samples, and here judges one value.
@pytest.mark.parametrize("bench, name, row, figure, passes", [
    ("noise",  "noise_past_limit",      "noise",      "vn_1mhz_nv",    False),
    ("noise",  "noise_inside_limit",    "noise",      "vn_1mhz_nv",    True),
    ("offset", "offset_past_limit",     "offset",     "vos_mv",        False),
    ("offset", "offset_inside_limit",   "offset",     "vos_mv",        True),
    ("psrr",   "psrr_vdd_past_limit",   "psrr_vdd",   "psrr_vdd_db",   False),
    ("psrr",   "psrr_vss_past_limit",   "psrr_vdd",   "psrr_vdd_db",   True),
    ("psrr",   "psrr_vss_past_limit",   "psrr_vss",   "psrr_vss_db",   False),
    ("psrr",   "psrr_vdd_past_limit",   "psrr_vss",   "psrr_vss_db",   True),
    ("swing",  "swing_low_past_limit",  "swing_low",  "low_v",         False),
    ("swing",  "swing_high_past_limit", "swing_low",  "low_v",         True),
    ("swing",  "swing_high_past_limit", "swing_high", "high_margin_v", False),
    ("swing",  "swing_low_past_limit",  "swing_high", "high_margin_v", True),
])
def test_figure_near_a_limit_lands_on_its_side(tia_ota_bench, bench, name, row, figure, passes):
    figures  = tia_ota_bench(bench, MACROS / f"{name}.cir")
    expected = hand_figures(bench, name)

    assert ROWS[row]["figure"] == f"{bench}.{figure}"
    assert meets(row, expected[figure]) == passes
    assert_reads(bench, figures, expected)
    assert meets(row, figures[figure]) == passes


# The differential gain A of each case puts the noise bench's loop gain
# A/(1 + A) just past or just inside an edge of the noise_gain row.
NOISE_GAINS = [
    # case                      loop gain   passes
    ("noise_gain_past_low",     0.949,      False),
    ("noise_gain_inside_low",   0.951,      True),
    ("noise_gain_inside_high",  1.049,      True),
    ("noise_gain_past_high",    1.051,      False),
]


@pytest.mark.parametrize("name, gain, passes", NOISE_GAINS, ids=[case[0] for case in NOISE_GAINS])
def test_noise_gain_near_each_edge_lands_on_its_side(tia_ota_bench, name, gain, passes):
    figures = tia_ota_bench("noise", MACROS / f"{name}.cir")
    assert ROWS["noise_gain"]["figure"] == "noise.gain_1mhz"
    assert figures["gain_1mhz"] == pytest.approx(gain, abs=2e-5)
    assert meets("noise_gain", figures["gain_1mhz"]) == passes


def test_dut_with_no_gain_meets_the_noise_row_and_fails_the_gain_row(tia_ota_bench):
    """The outputs hold fixed voltages: no output noise reads as no input noise, and the gain row catches it."""
    figures = tia_ota_bench("noise", MACROS / "supply_load.cir")
    assert meets("noise", figures["vn_1mhz_nv"])
    assert figures["gain_1mhz"] < 1e-6
    assert not meets("noise_gain", figures["gain_1mhz"])


# ---------------------------------------------------------------------------
# Runner
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("bench", ["noise", "psrr", "offset", "swing"])
def test_runner_fails_a_garbled_dut_on_each_bench(tia_ota_bench, bench):
    with pytest.raises(AssertionError, match=rf"{bench} on garbled\.cir: ngspice exit 1, .*interrupted due to error"):
        tia_ota_bench(bench, MACROS / "garbled.cir")
