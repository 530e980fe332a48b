# ---------------------------------------------------------------------------
# test_fingers.py: the finger-width study
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from drylo.errors import DryloError
from drylo.gmid import fingers
from drylo.kits import ihp_sg13g2


# gm/ID rises to 30 at 0.2 V, then falls linearly to 2 at 1.3 V; ID = exp(10 VGS) nA.
def synthetic(step=0.1):
    vgs = np.round(np.arange(0, 1.3 + step / 2, step), 6)
    ratio = np.where(vgs <= 0.2, 20 + 50 * vgs, 30 - (vgs - 0.2) * 28 / 1.1)
    ids = 1e-9 * np.exp(10 * vgs)
    return vgs, ids, ratio * ids


# ---------------------------------------------------------------------------
# Operating point at a gm/ID
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("target", [30 - 0.31 * 28 / 1.1, 30 - 0.39 * 28 / 1.1, 30 - 0.35 * 28 / 1.1])
def test_gm_id_between_unequal_neighbours(target):
    vgs, ids, gm = synthetic()
    found = fingers.at_gm_id(vgs, ids, gm, target)
    expected = 0.2 + (30 - target) * 1.1 / 28
    assert found[0] == pytest.approx(expected, abs=1e-9)
    assert found[1] == pytest.approx(1e-9 * math.exp(10 * expected), rel=1e-9)


def test_gm_id_at_the_branch_ends():
    vgs, ids, gm = synthetic()
    assert fingers.at_gm_id(vgs, ids, gm, 30)[0] == pytest.approx(0.2)
    assert fingers.at_gm_id(vgs, ids, gm, 2)[0] == pytest.approx(1.3)


@pytest.mark.parametrize("target", [30.01, 1.99])
def test_gm_id_just_past_the_branch_is_none(target):
    vgs, ids, gm = synthetic()
    assert fingers.at_gm_id(vgs, ids, gm, target) is None


def test_gm_id_only_below_the_peak_is_none():
    """gm/ID rises from 2 to 30 by 0.2 V and falls only to 20: gm/ID 10 lies below the peak alone."""
    vgs = np.round(np.arange(0, 1.3001, 0.02), 6)
    ratio = np.where(vgs <= 0.2, 2 + 140 * vgs, 30 - (vgs - 0.2) * 10 / 1.1)
    ids = 1e-9 * np.exp(10 * vgs)
    assert fingers.at_gm_id(vgs, ids, ratio * ids, 10) is None
    assert fingers.at_gm_id(vgs, ids, ratio * ids, 25)[0] == pytest.approx(0.2 + 5 * 1.1 / 10, abs=1e-9)


# ---------------------------------------------------------------------------
# Spread
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [3.0, 1.0, 2.0], [2.0, None, 3.0, 1.0]])
def test_spread_picks_least_and_greatest_in_any_order(values):
    assert fingers.spread(values) == (1.0, 3.0)


@pytest.mark.parametrize("values", [[], [None, None], [math.nan]])
def test_spread_of_nothing_fails(values):
    with pytest.raises(DryloError, match="no operating point reached the asked gm/ID"):
        fingers.spread(values)


def test_summary_reads_a_known_density_ratio():
    """Every finger carries 0.9 times the reference density at 20 mV more VGS."""
    vgs, ids, gm = synthetic(step=0.005)
    chosen = fingers.units()
    data = np.empty((len(vgs), len(chosen), len(fingers.VARIABLES)))
    for unit in chosen:
        shift = 0 if unit["w_um"] == fingers.REFERENCE else 0.02
        scale = unit["w_um"] * (1 if unit["w_um"] == fingers.REFERENCE else 0.9)
        data[:, unit["index"], 0] = np.interp(vgs - shift, vgs, ids) * scale
        data[:, unit["index"], 1] = np.interp(vgs - shift, vgs, gm) * scale
        data[:, unit["index"], 2] = 0
    summary = fingers.summarise(fingers.operating_points(vgs, data, chosen))
    narrow = summary[(0.5, 1)]
    assert narrow["density"] == pytest.approx((0.9, 0.9), rel=2e-3)
    assert narrow["vgs_mv"] == pytest.approx((20, 20), abs=0.5)
    assert summary[(0.5, fingers.REFERENCE)]["density"] == (1.0, 1.0)


# ---------------------------------------------------------------------------
# Against a direct run
# ---------------------------------------------------------------------------
def test_study_point_matches_a_direct_device(tmp_path, direct):
    """The study's 1 um NMOS finger at L 0.5 um, |VDS| 0.6 V, VSB 0, gm/ID 15, run again alone."""
    found = fingers.run_one(ihp_sg13g2, tmp_path / "study", "sg13_lv_nmos", "tt", 27)
    drain, bulk = fingers.VDS_V.index(0.6), fingers.VSB_V.index(0)
    vgs, current = found[(0.5, 1, drain, bulk)][fingers.GM_ID.index(15)]
    figures = direct(tmp_path / "direct", "sg13_lv_nmos", "tt", 27, 1, l_um=0.5, vgs=round(vgs, 6), vds=0.6, vsb=0)
    print(f"gmid-check: finger study point: VGS {vgs:.4f} V, ID {current:.4g} A; direct ID "
          f"{figures['id']:.4g} A, gm/ID {figures['gm'] / figures['id']:.3f}")
    assert figures["id"] == pytest.approx(current, rel=0.01)
    assert figures["gm"] / figures["id"] == pytest.approx(15, rel=0.01)
