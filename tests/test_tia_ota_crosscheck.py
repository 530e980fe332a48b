# ---------------------------------------------------------------------------
# test_tia_ota_crosscheck.py: second estimates of noise and offset
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from drylo import cli, crosscheck
from drylo.errors import DryloError
from drylo.kits import ihp_sg13g2

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases" / "tia_ota_crosscheck"
NETLIST = ROOT / crosscheck.NETLIST

KIT = {
    "nmos": {"avt_mv_um": 3.9, "abeta_pct_um": 0.5,  "dw_nm": 4.0, "dl_nm": 2.0},
    "pmos": {"avt_mv_um": 2.2, "abeta_pct_um": 0.33, "dw_nm": 4.0, "dl_nm": 2.0},
}


def device(kind, w_um, l_um, m, id_ua, gm_us):
    return {"kind": kind, "w_um": w_um, "l_um": l_um, "m": m, "id_ua": id_ua, "gm_us": gm_us}


def one_line(error, source, field):
    text = str(error.value)
    assert "\n" not in text
    assert text.startswith(f"{source}: {field}: "), text


# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("estimate, agrees", [
    (110.01, False), (109.99, True), (89.99, False), (90.01, True),
])
def test_noise_limit(estimate, agrees):
    assert crosscheck.NOISE_TOLERANCE == 0.10
    ratio, result = crosscheck.agreement("noise", estimate, 100.0, crosscheck.NOISE_TOLERANCE)
    assert result is agrees
    assert ratio == pytest.approx(estimate / 100)


@pytest.mark.parametrize("estimate, agrees", [
    (130.01, False), (129.99, True), (69.99, False), (70.01, True),
])
def test_offset_limit(estimate, agrees):
    assert crosscheck.OFFSET_TOLERANCE == 0.30
    _, result = crosscheck.agreement("offset", estimate, 100.0, crosscheck.OFFSET_TOLERANCE)
    assert result is agrees


def test_bench_figure_of_zero():
    with pytest.raises(DryloError) as error:
        crosscheck.agreement("offset", 1.5, 0.0, crosscheck.OFFSET_TOLERANCE)
    one_line(error, "offset", "bench")


# ---------------------------------------------------------------------------
# Derivation
# ---------------------------------------------------------------------------
FIRST_STAGE = {
    "1a":  device("nmos", 4.0, 0.25, 4, 50.0, 1000.0),
    "1b":  device("nmos", 4.0, 0.25, 4, 50.0, 1000.0),
    "pfa": device("pmos", 2.0, 0.5,  1, 10.0, 100.0),
    "pfb": device("pmos", 2.0, 0.5,  1, 10.0, 100.0),
    "psa": device("pmos", 4.0, 0.25, 9, 90.0, 900.0),
    "psb": device("pmos", 4.0, 0.25, 9, 90.0, 900.0),
    "na":  device("nmos", 4.0, 0.5,  2, 40.0, 500.0),
    "nb":  device("nmos", 4.0, 0.5,  2, 40.0, 500.0),
}


def test_offset_by_hand():
    # hand figures in mV2
    pair  = 2 * (3.9 ** 2 / 4 + (0.005 / 2 * 50) ** 2)
    fixed = 0.01 * 2 * (2.2 ** 2 / 1 + (0.0033 * 100) ** 2)
    steer = 0.81 * 2 * (2.2 ** 2 / 9 + (0.0033 / 3 * 100) ** 2)
    sink  = 0.25 * 2 * (3.9 ** 2 / 4 + (0.005 / 2 * 80) ** 2)
    terms = crosscheck.offset_terms(FIRST_STAGE, KIT)
    assert terms == pytest.approx({"input pair": pair, "fixed load": fixed, "steered load": steer,
                                   "branch sink": sink})
    assert crosscheck.offset_sigma(terms) == pytest.approx(math.sqrt(pair + fixed + steer + sink))


def test_offset_unequal_sides_in_both_orders():
    table = dict(FIRST_STAGE, **{"1a": device("nmos", 4.0, 0.25, 4, 45.0, 900.0),
                                 "psb": device("pmos", 4.0, 0.25, 9, 99.0, 950.0)})
    swapped = dict(table, **{"1a": table["1b"], "1b": table["1a"], "psa": table["psb"], "psb": table["psa"]})
    assert crosscheck.offset_terms(table, KIT) == pytest.approx(crosscheck.offset_terms(swapped, KIT))
    assert crosscheck.offset_terms(table, KIT) != pytest.approx(crosscheck.offset_terms(FIRST_STAGE, KIT))


def test_kit_lengths_add_to_beta():
    with_geometry = crosscheck.device_variance(FIRST_STAGE["psa"], KIT, geometry=True)
    sigma_beta = math.sqrt(0.0033 ** 2 / 9 + (0.004 / 4) ** 2 + (0.002 / 0.25) ** 2)
    assert with_geometry == pytest.approx(2.2 ** 2 / 9 + (sigma_beta * 100) ** 2)


def test_sample_sigma_with_n_minus_one():
    assert crosscheck.sample_sigma([1.0, 2.0, 3.0, 4.0], "run") == pytest.approx(math.sqrt(5 / 3))


# ---------------------------------------------------------------------------
# Kit parameters
# ---------------------------------------------------------------------------
def test_kit_parameters_and_units():
    parameters = crosscheck.mismatch_parameters(ihp_sg13g2.mismatch_file())
    for kind, values in KIT.items():
        assert parameters[kind] == pytest.approx(values)

    # The units above hold only while the model scales by sqrt(m*l*w*1e12), with w and l in metres.
    models = (ihp_sg13g2.root() / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mod_mismatch.lib").read_text()
    for prefix in ihp_sg13g2.MISMATCH_PREFIX.values():
        assert f"delvto='agauss(0, {prefix}_delvto_mm/sqrt(m*l*w*1e12)" in models
        assert f"factuo='agauss(1, {prefix}_factuo_mm/sqrt(m*l*w*1e12)" in models


@pytest.mark.parametrize("case, field, expected", [
    ("mismatch_without_pmos_factuo.lib", "sg13g2_lv_pmos_factuo_mm", "not found"),
    ("mismatch_garbled.lib",             "sg13g2_lv_nmos_delvto_mm", "'0.0O39'; expected a plain number"),
    ("mismatch_missing.lib",             "file",                     "missing"),
])
def test_bad_mismatch_library(case, field, expected):
    with pytest.raises(DryloError) as error:
        crosscheck.mismatch_parameters(CASES / case)
    one_line(error, CASES / case, field)
    assert expected in str(error.value)


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
def test_netlist_devices():
    devices = crosscheck.netlist_devices(NETLIST)
    assert len(devices) == 39
    assert devices["1a"] == {"kind": "nmos", "m": 12, "w_um": pytest.approx(4.54), "l_um": pytest.approx(0.4)}
    assert devices["psb"]["kind"] == "pmos"


def test_device_missing_from_figures():
    figures_path = CASES / "devices_without_sinks.txt"
    figures = crosscheck.printed_figures(figures_path.read_text())
    names = [name for group in crosscheck.MATCHED.values() for name in group]
    with pytest.raises(DryloError) as error:
        crosscheck.device_table(names, crosscheck.netlist_devices(NETLIST), crosscheck.NETLIST,
                                figures, figures_path)
    one_line(error, figures_path, "id_na_ua")
    assert "not printed" in str(error.value)


def test_device_missing_from_netlist():
    netlist = CASES / "netlist_without_sink.spice"
    names = [name for group in crosscheck.MATCHED.values() for name in group]
    with pytest.raises(DryloError) as error:
        crosscheck.device_table(names, crosscheck.netlist_devices(netlist), netlist, {}, "devices")
    one_line(error, netlist, "XMNB")


def write_run(folder, bench, text):
    log = folder / bench / "tt" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)
    return log


def test_run_that_prints_nothing(tmp_path):
    write_run(tmp_path, "noise", "vn_1mhz_nv = 1.1333e+01\n")
    log = write_run(tmp_path, "noise_open_loop", "Circuit: tia_ota open-loop noise\n")
    with pytest.raises(DryloError) as error:
        crosscheck.noise_comparison(tmp_path)
    one_line(error, log, "vn_open_1mhz_nv")
    assert "printed no figure" in str(error.value)


def test_run_that_is_missing(tmp_path):
    write_run(tmp_path, "noise", "vn_1mhz_nv = 1.1333e+01\n")
    with pytest.raises(DryloError) as error:
        crosscheck.noise_comparison(tmp_path)
    one_line(error, tmp_path / "noise_open_loop" / "tt" / "run.log", "file")


def test_signoff_missing_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(DryloError) as error:
        crosscheck.simulate(crosscheck.CONFIG, tmp_path / "sim")
    one_line(error, "signoff", "PATH")


# ---------------------------------------------------------------------------
# Comparisons at tt on the netlist
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return crosscheck.simulate(ROOT / crosscheck.CONFIG, tmp_path_factory.mktemp("crosscheck"))


def test_open_loop_noise_agrees(runs):
    noise = crosscheck.noise_comparison(runs[0])
    assert noise["gain_db"] > 20, f"open-loop gain {noise['gain_db']:.1f} dB at 1 MHz; the loop is not open"
    assert noise["agrees"], (f"open loop {noise['open_loop_nv']:.3f} nV/rtHz against noise.sp "
                             f"{noise['bench_nv']:.3f} nV/rtHz, ratio {noise['ratio']:.3f}")


def test_derived_offset_agrees(runs):
    parameters = crosscheck.mismatch_parameters(ihp_sg13g2.mismatch_file())
    offset = crosscheck.offset_comparison(*runs, parameters, NETLIST)
    assert offset["samples"] == 30
    assert offset["agrees"], (f"derived {offset['derived_mv']:.3f} mV against {offset['samples']} samples "
                              f"{offset['simulated_mv']:.3f} mV, ratio {offset['ratio']:.3f}")


def test_command_refuses_one_sample(capsys):
    assert cli.main(["crosscheck", "--samples", "1"]) == 1
    assert capsys.readouterr().err == "drylo: crosscheck: --samples: 1; expected a whole number of 2 or more\n"
