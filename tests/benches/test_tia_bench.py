# ---------------------------------------------------------------------------
# test_tia_bench.py: the TIA distortion testbench on cubic macro-models
# ---------------------------------------------------------------------------
import math

import pytest

from test_tia_ota_benches import MACROS, ROWS, meets, parameters

# fixture of the deck
SOURCE_RESISTANCE    = 150
SOURCE_CAPACITANCE   = 20e-12
FEEDBACK_RESISTANCE  = 8e3
FEEDBACK_CAPACITANCE = 1e-12
FUNDAMENTAL_HZ       = 1e6
OUTPUT_PEAK_V        = 0.7

# tolerances
HD3_DB   = 0.5
VPPD_REL = 0.02
ZT_REL   = 1e-3
FLOOR_DB = -100     # a linear model's THD and an odd model's HD2; the runs read below -160 dB


# ---------------------------------------------------------------------------
# Closed forms
# ---------------------------------------------------------------------------
def shunt(resistance, capacitance, frequency):
    return resistance / (1 + 2j * math.pi * frequency * resistance * capacitance)


def fixture(frequency):
    """Source and feedback impedance of one side."""
    return (shunt(SOURCE_RESISTANCE, SOURCE_CAPACITANCE, frequency),
            shunt(FEEDBACK_RESISTANCE, FEEDBACK_CAPACITANCE, frequency))


def feedback_factor(frequency):
    """k = Zp/Zf with Zp = Zs || Zf, the share of the differential output returned to the input."""
    source, feedback = fixture(frequency)
    return source / (source + feedback)


# KCL at INP and at INN, subtracted: x*(1/Zs + 1/Zf) = 2*i - y/Zf for the
# differential input x, output y and input current i. So x = 2*i*Zp - k*y.
def transimpedance_kohm(values, frequency=FUNDAMENTAL_HZ):
    source, feedback = fixture(frequency)
    parallel = source * feedback / (source + feedback)
    gain     = values["linear_gain"]
    return abs(2 * parallel * gain / (1 + gain * feedback_factor(frequency))) / 1e3


def third_harmonic_db(values):
    """HD3 of y = a1*x + a3*x^3 in the fixture, to first order in a3."""
    # The fundamental needs X1 = Y1/a1 at the input. Its cube adds a3*X1^3/4
    # at 3w, which the loop divides by 1 + a1*k(3w), since the source has no
    # 3rd harmonic. Over Y1: HD3 = |a3|*Y1^2/(4*a1^3*|1 + a1*k(3w)|).
    linear, cubic = values["linear_gain"], values["cubic_gain"]
    loop = abs(1 + linear * feedback_factor(3 * FUNDAMENTAL_HZ))
    return 20 * math.log10(abs(cubic) * OUTPUT_PEAK_V ** 2 / (4 * linear ** 3 * loop))


def assert_output_level(figures):
    assert figures["vout_vppd"] == pytest.approx(2 * OUTPUT_PEAK_V, rel=VPPD_REL)
    assert figures["iin_ua"] == pytest.approx(OUTPUT_PEAK_V / figures["zt_1mhz_kohm"] * 1e3, rel=ZT_REL)


# ---------------------------------------------------------------------------
# Linear model
# ---------------------------------------------------------------------------
def test_linear_model_reads_its_transimpedance_and_the_floor(tia_ota_bench):
    figures = tia_ota_bench("tia", MACROS / "cubic_linear.cir")
    values  = parameters("cubic_linear")

    assert figures["zt_1mhz_kohm"] == pytest.approx(transimpedance_kohm(values), rel=ZT_REL)
    assert_output_level(figures)
    assert figures["thd_db"] < FLOOR_DB


# ---------------------------------------------------------------------------
# Cubic model
# ---------------------------------------------------------------------------
# Past first order, the fundamental's own compression and the cubic's added
# gain at 3w raise HD3 by about 0.2 dB in these cases, within the tolerance.
def test_cubic_model_reads_its_third_harmonic(tia_ota_bench):
    figures  = tia_ota_bench("tia", MACROS / "cubic_compressive.cir")
    values   = parameters("cubic_compressive")
    expected = third_harmonic_db(values)
    loop_db  = 20 * math.log10(abs(1 + values["linear_gain"] * feedback_factor(3 * FUNDAMENTAL_HZ)))

    # The loop's reduction at 3 MHz stands well above the tolerance, so that
    # a wrong sign of the feedback or an open-loop reading is caught.
    assert loop_db > 10 * HD3_DB
    assert figures["hd3_db"] == pytest.approx(expected, abs=HD3_DB)
    assert figures["thd_db"] == pytest.approx(expected, abs=HD3_DB)
    assert figures["hd2_db"] < FLOOR_DB
    assert_output_level(figures)


# ---------------------------------------------------------------------------
# Output level
# ---------------------------------------------------------------------------
def compressed_vppd(values, frequency=FUNDAMENTAL_HZ):
    """vout_vppd of y = a1*x + a3*x^3 at the input current that the AC run sets, by describing function."""
    # The cubic's gain at the fundamental is a1 + 3/4*a3*|X1|^2, which the
    # loop then closes as it closes a1. The 3rd harmonic's return is left out.
    source, feedback = fixture(frequency)
    parallel = source * feedback / (source + feedback)
    linear, cubic = values["linear_gain"], values["cubic_gain"]
    current = OUTPUT_PEAK_V / abs(2 * parallel * linear / (1 + linear * feedback_factor(frequency)))
    level = OUTPUT_PEAK_V / linear
    for _ in range(200):
        gain = linear + 0.75 * cubic * level ** 2
        output = gain * 2 * current * parallel / (1 + gain * feedback_factor(frequency))
        level = abs(output / gain)
    return 2 * abs(output)


# row: (figure, closed form, tolerance)
NEAR_LIMIT = {
    "thd":           ("thd_db",    third_harmonic_db, {"abs": HD3_DB}),
    "tia_amplitude": ("vout_vppd", compressed_vppd,   {"rel": 5e-4}),
}


@pytest.mark.parametrize("name, row, passes", [
    ("cubic_thd_inside_limit",       "thd",           True),
    ("cubic_thd_past_limit",         "thd",           False),
    ("cubic_amplitude_inside_limit", "tia_amplitude", True),
    ("cubic_amplitude_past_limit",   "tia_amplitude", False),
])
def test_figure_near_a_limit_lands_on_its_side(tia_ota_bench, name, row, passes):
    figure, closed_form, tolerance = NEAR_LIMIT[row]
    figures  = tia_ota_bench("tia", MACROS / f"{name}.cir")
    expected = closed_form(parameters(name))

    assert ROWS[row]["figure"] == f"tia.{figure}"
    assert meets(row, expected) == passes
    assert figures[figure] == pytest.approx(expected, **tolerance)
    assert meets(row, figures[figure]) == passes
    if row == "thd":
        assert_output_level(figures)


def test_deck_without_its_amplitude_fails_the_level_row(tia_ota_bench, tmp_path, monkeypatch):
    # A deck whose alterparam is lost runs the sine at its default 1 uA.
    deck = (tia_ota_bench.__globals__["BENCHES"] / "tia.sp").read_text()
    assert "alterparam amplitude" in deck
    (tmp_path / "tia.sp").write_text(deck.replace("alterparam amplitude", "* alterparam amplitude"))
    monkeypatch.setitem(tia_ota_bench.__globals__, "BENCHES", tmp_path)
    figures = tia_ota_bench.__globals__["run_bench"](tmp_path / "run", "tia", MACROS / "cubic_linear.cir")
    assert not meets("tia_amplitude", figures["vout_vppd"])
