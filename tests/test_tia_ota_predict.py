# ---------------------------------------------------------------------------
# test_tia_ota_predict.py: the predictor against hand figures
# ---------------------------------------------------------------------------
import copy
import math
from pathlib import Path

import numpy
import pytest

from drylo.errors import DryloError
from drylo.gmid import table
from drylo.gmid.table import OffGrid
from drylo.kits import ihp_sg13g2
from drylo.topologies import tia_ota
from drylo.topologies.tia_ota import predictor

ROOT   = Path(__file__).resolve().parents[1]
TABLES = ROOT / "tests" / "cases" / "gmid"
RECORD = ROOT / "designs" / "tia_ota.json"
HAND   = ROOT / "designs" / "tia_ota_hand.json"
AGREE  = 0.02


@pytest.fixture(scope="module")
def tables():
    return {name: table.open_corner(TABLES, process, temperature)
            for name, process, temperature, _ in tia_ota.SIZING_CORNERS}


@pytest.fixture(scope="module")
def hand():
    return tia_ota.load(HAND)


def lookup(tables, point, record):
    """The point's values as its finger gives them, through the finger-width correction."""
    device = record["devices"][point.role]
    finger = tables[device["kind"]].at_finger(device["w_um"] / device["ng"])
    return finger.lookup(point.l_um, point.vgs, point.vds, point.vsb)


def large_miller(record):
    """The hand record with Cc of 7.99 pF and Rz near 1/gm2, so that the Miller pole alone sets the crossing."""
    record = copy.deepcopy(record)
    record["capacitors"]["miller"] = {"kind": "cap_cmim", "w_um": 73, "l_um": 73}
    record["resistors"]["nulling"] = {"kind": "rppd", "w_um": 3, "l_um": 1.6, "segments": 1}
    return record


# ---------------------------------------------------------------------------
# Small-signal figures by hand
# ---------------------------------------------------------------------------
def test_pair_gm_from_its_own_table(tables, hand):
    typical = tables["tt"]
    points, _ = tia_ota.operating_point(hand, typical, 1.2)
    pair = points["XM1A"]
    by_hand = lookup(typical, pair, hand)["gm_id"] * pair.current
    predicted = tia_ota.predict(hand, typical, "tt", 1.2)["details"]["gm1_ms"] * 1e-3
    assert predicted == pytest.approx(by_hand, rel=AGREE)

    # The PMOS table read at the same point gives another gm.
    other = typical["pmos"].lookup(pair.l_um, pair.vgs, pair.vds, pair.vsb)["gm_id"] * pair.current
    assert abs(other / by_hand - 1) > 0.1


def test_gain_bandwidth_by_hand(tables, hand):
    typical = tables["tt"]
    record = large_miller(hand)
    points, _ = tia_ota.operating_point(record, typical, 1.2)
    values = {name: lookup(typical, point, record) for name, point in points.items()}

    def gm(name):
        return values[name]["gm_id"] * points[name].current

    def gds(name):
        return values[name]["gds_id"] * points[name].current

    # The folding node keeps part of the pair's current, and the NMOS output
    # gate swings gm of the floating PMOS over gm of the floating NMOS.
    folding = gds("XM1A") + gds("XMPFA") + gds("XMPSA")
    into_cascode = gm("XMPCA") / (gm("XMPCA") + folding)
    gm2 = gm("XMOPA") + gm("XMONA") * gm("XMFPA") / gm("XMFNA")
    sense = tia_ota.resistance_ohm(ihp_sg13g2, record["resistors"]["sense"])
    a2 = gm2 / (gds("XMOPA") + gds("XMONA") + 1 / 2.5e3 + 1 / sense)
    miller = 1.5e-15 * 73 * 73 + values["XMOPA"]["cgd_w"] * points["XMOPA"].width

    # Above the dominant pole the stage is a Miller integrator of gain a2/(1 + a2).
    by_hand = gm("XM1A") * into_cascode / (2 * math.pi * miller) * a2 / (1 + a2)
    predicted = tia_ota.predict(record, typical, "tt", 1.2)["figures"]["loopgain.gbw_mhz"] * 1e6
    assert predicted == pytest.approx(by_hand, rel=AGREE)


def test_miller_stage_against_its_closed_form():
    # With the nulling resistor near zero, no gate-drain capacitance and the
    # NMOS output gate cut off, the stage is exactly
    # -r1 a2 (1 - s Cc/gm2) / (1 + b1 s + b2 s^2).
    r1, c1, miller, r2, c2, gm2 = 2e6, 0.3e-12, 1.2e-12, 2e3, 1.5e-12, 6e-3
    omega = 2 * math.pi * numpy.array([1e3, 1e6, 1e8, 3e8, 1e9])
    stage = {"r_up": r1, "r_down": 1e9, "c_p": c1, "c_n": 1e-15, "miller": miller, "nulling": 1e-6,
             "gm_p": gm2, "gm_n": 0.0, "gm_fp": 0.0, "gm_fn": 0.0, "gds_f": 0.0, "c_f": 0.0,
             "cgd_p": 0.0, "cgd_n": 0.0}
    solved = predictor._miller(omega, stage, r2, c2)
    b1 = r1 * (c1 + miller) + r2 * (c2 + miller) + gm2 * r1 * r2 * miller
    b2 = r1 * r2 * (c1 * c2 + miller * (c1 + c2))
    s = 1j * omega
    closed = -r1 * gm2 * r2 * (1 - s * miller / gm2) / (1 + b1 * s + b2 * s * s)
    assert numpy.allclose(solved, closed, rtol=1e-6)


def test_noise_by_hand(tables, hand):
    typical = tables["tt"]
    points, _ = tia_ota.operating_point(hand, typical, 1.2)
    side = sum(lookup(typical, points[name], hand)["sid_1mhz_w"] * points[name].width
               for name in ("XM1A", "XMPFA", "XMPSA", "XMNA"))
    gm1 = lookup(typical, points["XM1A"], hand)["gm_id"] * points["XM1A"].current
    by_hand = math.sqrt(2 * side) / gm1 * 1e9
    predicted = tia_ota.predict(hand, typical, "tt", 1.2)["figures"]["noise.vn_1mhz_nv"]
    assert predicted == pytest.approx(by_hand, rel=AGREE)

    # A pair of a quarter of the width carries the same current at four times the density.
    quartered = copy.deepcopy(hand)
    quartered["devices"]["input_pair"]["m"] = hand["devices"]["input_pair"]["m"] // 4
    assert tia_ota.predict(quartered, typical, "tt", 1.2)["figures"]["noise.vn_1mhz_nv"] > predicted * 1.05


def test_supply_current_counts_the_reference_twice(tables, hand):
    typical = tables["tt"]
    points, _ = tia_ota.operating_point(hand, typical, 1.2)
    drawn = sum(points[name].current for name in ("XMREF", "XMBN", "XMBCN", "XMBCP", "XMSN", "XMSP", "XMET"))
    drawn += 2 * sum(points[name].current for name in ("XMPFA", "XMPSA", "XMOPA"))
    predicted = tia_ota.predict(hand, typical, "tt", 1.2)["figures"]["dc.idd_ma"]
    assert predicted == pytest.approx((drawn + 10e-6) * 1e3, rel=1e-9)


# ---------------------------------------------------------------------------
# Grid and tables
# ---------------------------------------------------------------------------
def test_floating_nmos_at_vsb_055_is_scored(tables, hand):
    # A denser output NMOS raises its VGS, which is the floating NMOS's VSB.
    record = copy.deepcopy(hand)
    record["devices"]["output_n"]["m"] = 2
    record["devices"]["replica_output_n"]["w_um"] = 1
    points, _ = tia_ota.operating_point(record, tables["ss_1v08_m20c"], 1.32)
    assert points["XMFNA"].vsb > 0.55
    prediction = tia_ota.predict(record, tables["ss_1v08_m20c"], "ss_1v32_m20c", 1.32)
    assert math.isfinite(prediction["figures"]["loopgain.pm_deg"])


def test_off_grid_length_names_axis_and_distance(tables, hand):
    record = copy.deepcopy(hand)
    record["devices"]["error_pair"]["l_um"] = 6.0
    with pytest.raises(OffGrid) as caught:
        tia_ota.predict(record, tables["tt"], "tt", 1.2)
    assert caught.value.axis == "l_um"
    assert caught.value.distance == pytest.approx(1.0)


def test_missing_table_is_one_line(tables, hand):
    with pytest.raises(DryloError) as caught:
        tia_ota.predict(hand, {"nmos": tables["tt"]["nmos"]}, "tt", 1.2)
    assert "tables.pmos: missing" in str(caught.value)
    assert "\n" not in str(caught.value)


def test_table_of_the_wrong_device_is_one_line(tables, hand):
    swapped = {"nmos": tables["tt"]["pmos"], "pmos": tables["tt"]["nmos"]}
    with pytest.raises(DryloError) as caught:
        tia_ota.predict(hand, swapped, "tt", 1.2)
    assert "tables.nmos" in str(caught.value) and "expected sg13_lv_nmos" in str(caught.value)
    assert "\n" not in str(caught.value)


def test_garbled_record_is_one_line(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text(HAND.read_text().replace('"currents_ua"', '"current_ua"'))
    with pytest.raises(DryloError) as caught:
        tia_ota.load(garbled)
    assert "current_ua" in str(caught.value) and "\n" not in str(caught.value)


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------
def test_start_up_holds_on_the_hand_record(tables, hand):
    for name, _, _, vdd in tia_ota.SIZING_CORNERS:
        startup = tia_ota.predict(hand, tables[name], name, vdd)["startup_ua"]
        assert startup["low"] > 0 and startup["high"] > 0, (name, startup)


def test_start_up_fails_without_the_pull_down(tables, hand):
    # The summing-branch sink cut to one unit of 10 uA against the fixed load's 20 uA
    record = copy.deepcopy(hand)
    record["devices"]["sink"]["m"] = 1
    startup = tia_ota.predict(record, tables["tt"], "tt", 1.2)["startup_ua"]
    assert startup["low"] < 0


def test_start_up_bound_holds_over_the_whole_range(tables, hand):
    predicted = tia_ota.predict(hand, tables["tt"], "tt", 1.2)["startup_ua"]
    sweep = tia_ota.startup_sweep(hand, tables["tt"], 1.2)
    low = [current for _, current in sweep["low"]]
    high = [current for _, current in sweep["high"]]

    # Pull-down wins above the operating point, pull-up below it.
    assert max(low) < 0 and min(high) > 0
    assert -max(low) >= predicted["low"] * (1 - AGREE)
    assert min(high) >= predicted["high"] * (1 - AGREE)


# ---------------------------------------------------------------------------
# Sizing
# ---------------------------------------------------------------------------
def test_size_is_repeatable_and_keeps_the_hand_currents(tables, hand):
    values = tia_ota.start_values(hand, tables)
    first, second = tia_ota.size(values, tables), tia_ota.size(dict(values), tables)
    assert first == second
    for name in ("tail", "sink", "load_fixed", "error_tail", "class_ab_n", "output"):
        assert first["currents_ua"][name] == pytest.approx(hand["currents_ua"][name], rel=0.1), name


def test_sized_record_loads(tables, hand, tmp_path):
    import json

    record = tia_ota.size(tia_ota.start_values(hand, tables), tables)
    path = tmp_path / "sized.json"
    path.write_text(json.dumps(record))
    assert tia_ota.load(path) == record


# ---------------------------------------------------------------------------
# Output current as the record writes it
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("written_ua", [150.0, 300.0])
def test_finish_writes_the_current_that_the_class_ab_loop_settles_at(tables, hand, written_ua):
    """Whether the record starts below or above the loop's current, it ends at the predictor's tt figure."""
    record = copy.deepcopy(hand)
    record["currents_ua"]["output"] = written_ua
    solved = tia_ota.predict(record, tables["tt"], "tt", 1.2)["details"]["output_ua"]
    finished = tia_ota.finish(record, tables)
    assert finished["currents_ua"]["output"] == pytest.approx(solved, abs=0.01)
    assert abs(finished["currents_ua"]["output"] - written_ua) > 1.0
