# ---------------------------------------------------------------------------
# test_tables_direct.py: committed tables against direct ngspice runs
# ---------------------------------------------------------------------------
import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

from drylo.errors import DryloError
from drylo.gmid import fingers as study
from drylo.gmid import sweep, table
from drylo.kits import ihp_sg13g2

ROOT      = Path(__file__).resolve().parents[2]
TABLES    = ROOT / "tests" / "cases" / "gmid"
BOLTZMANN = 1.380649e-23

# Tolerances, in the table's favour neither way
NODE_TOLERANCE   = 0.02     # every column at a grid point; id, gm and gds scaled to other widths
NOISE_TOLERANCE  = 0.05     # sid_white_w against .noise at 100 MHz
INTERPOLATED     = {"id": 0.05, "gm": 0.05, "gds": 0.10}
INVERSE_GM_ID    = 0.03     # gm/ID of a direct run at the VGS that lookup_by returns

def scaled(point, w_um):
    """A table point as a device of width w_um would give it, under the direct run's names."""
    identity = point["id_w"] * w_um
    return {"id": identity, "gm": point["gm_id"] * identity, "gds": point["gds_id"] * identity,
            "ft": point["ft_hz"], "cgg": point["cgg_w"] * w_um, "cgs": point["cgs_w"] * w_um,
            "cgd": point["cgd_w"] * w_um, "cdb": point["cdb_w"] * w_um, "vth": point["vth"],
            "vdsat": point["vdsat"], "sid_100mhz": point["sid_white_w"] * w_um, "sid_1mhz": point["sid_1mhz_w"] * w_um}


def load(device, corner, temperature_c):
    return table.load(TABLES / table.file_name(device, corner, temperature_c), device, corner, temperature_c)


def error(table_value, direct_value):
    return table_value / direct_value - 1


# ---------------------------------------------------------------------------
# Grid point
# ---------------------------------------------------------------------------
NODE = {"l_um": 0.5, "vgs": 0.6, "vds": 0.6, "vsb": 0.2}


def node_errors(direct, folder, kind, w_um, fingers, corrected=False):
    device = table.DEVICES[kind]
    source = table.open_corner(TABLES, "tt", 27)[kind].at_finger(w_um / fingers) if corrected else \
        load(device, "tt", 27)
    point = scaled(source.lookup(NODE["l_um"], NODE["vgs"], NODE["vds"], NODE["vsb"]), w_um)
    measured = direct(folder, device, "tt", 27, w_um, fingers=fingers, **NODE)
    errors = {name: error(point[name], measured[name]) for name in ("id", "gm", "gds")}
    read = "through the correction" if corrected else "plain table"
    print(f"gmid-check: {device} W {w_um} um in {fingers} finger(s), {read}, node: " +
          ", ".join(f"{name} {100 * value:+.2f} %" for name, value in errors.items()))
    return errors


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("corner, temperature_c", [(c, t) for c, ts in table.CORNERS.items() for t in ts])
def test_every_column_of_a_grid_point_matches_a_direct_run(tmp_path, direct, kind, corner, temperature_c):
    """Each column at one node of each table; ft by hand from the direct gm and cgg."""
    device = table.DEVICES[kind]
    width = sweep.WIDTH_UM
    point = scaled(load(device, corner, temperature_c).lookup(NODE["l_um"], NODE["vgs"], NODE["vds"],
                                                              NODE["vsb"]), width)
    measured = direct(tmp_path, device, corner, temperature_c, width, **NODE)
    measured["ft"] = measured["gm"] / (2 * math.pi * measured["cgg"])
    errors = {name: error(point[name], measured[name]) for name in measured}
    print(f"gmid-check: {device} {corner} {temperature_c:g} C node: " +
          ", ".join(f"{name} {100 * value:+.2f} %" for name, value in errors.items()))
    for name, value in errors.items():
        assert abs(value) < NODE_TOLERANCE, name


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("w_um, fingers", [(20, 4)])
def test_grid_point_matches_devices_of_five_micron_fingers(tmp_path, direct, kind, w_um, fingers):
    for name, value in node_errors(direct, tmp_path, kind, w_um, fingers).items():
        assert abs(value) < NODE_TOLERANCE, name


# The model's current per micron depends on the finger width, so a 5 um table
# read plainly does not scale to a single 1 um finger (design review T1).
@pytest.mark.xfail(strict=True, reason="listed miss T1: the table read without the finger-width correction")
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_grid_point_scales_to_a_single_narrow_finger_without_correction(tmp_path, direct, kind):
    for name, value in node_errors(direct, tmp_path, kind, 1, 1).items():
        assert abs(value) < NODE_TOLERANCE, name


# Listed misses with their figures: through the correction the NMOS finger's
# current is 2.00 % low at the node, just past the 2 % of a grid point, and the
# PMOS finger's gds 7.2 % high, since gds per ampere is not corrected.
@pytest.mark.xfail(strict=True, reason="listed miss T1: through the correction, NMOS id -2.00 %, PMOS gds +7.15 % "
                                       "at the node, against 2 %")
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_grid_point_through_the_correction_matches_a_single_narrow_finger(tmp_path, direct, kind):
    for name, value in node_errors(direct, tmp_path, kind, 1, 1, corrected=True).items():
        assert abs(value) < NODE_TOLERANCE, name


def test_finger_past_the_model_range_is_refused():
    """A 20 um finger, past the model's stated 10 um, is refused rather than scaled."""
    typical = table.open_corner(TABLES, "tt", 27)
    with pytest.raises(DryloError, match="finger: 20 um; expected 1 um to 10 um"):
        typical["nmos"].at_finger(20)


# Envelope of the finger-width error at equal gm/ID, as the design review gives it
FINGER_ENVELOPE = {"density": 0.15, "vgs_mv": 30}


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("l_um", [0.13, 0.5])
def test_finger_width_error_at_equal_gm_id(tmp_path, direct, kind, l_um):
    """A 1 um finger at the table's gm/ID 15 operating point, within the envelope the review states."""
    device = table.DEVICES[kind]
    found = load(device, "tt", 27).lookup_by("gm_id", 15, l_um, 0.6, 0)
    low, high = found["vgs_v"] - 0.06, found["vgs_v"] + 0.06
    for _ in range(30):
        middle = (low + high) / 2
        measured = direct(tmp_path, device, "tt", 27, 1, l_um=l_um, vgs=round(middle, 6), vds=0.6, vsb=0)
        if measured["gm"] / measured["id"] > 15:
            low = middle
        else:
            high = middle
        if high - low < 2e-4:
            break
    density = error(found["id_w"], measured["id"])
    shift_mv = 1000 * (middle - found["vgs_v"])
    print(f"gmid-check: {device} L {l_um:g} um, 1 um finger at gm/ID 15: table density {100 * density:+.1f} %, "
          f"VGS {shift_mv:+.1f} mV from the table's")
    assert abs(density) < FINGER_ENVELOPE["density"]
    assert abs(shift_mv) < FINGER_ENVELOPE["vgs_mv"]


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_white_noise_matches_a_direct_noise_run(tmp_path, direct, kind):
    device = table.DEVICES[kind]
    width = sweep.WIDTH_UM
    point = scaled(load(device, "tt", 27).lookup(0.25, 0.5, 0.6, 0), width)
    measured = direct(tmp_path, device, "tt", 27, width, l_um=0.25, vgs=0.5, vds=0.6, vsb=0)
    gamma = point["sid_100mhz"] / (4 * BOLTZMANN * (27 + 273.15) * point["gm"])
    print(f"gmid-check: {device} sid at 100 MHz: table {point['sid_100mhz']:.4g}, direct "
          f"{measured['sid_100mhz']:.4g} A^2/Hz, error "
          f"{100 * error(point['sid_100mhz'], measured['sid_100mhz']):+.2f} %; sid/(4kT gm) = {gamma:.3f}")
    assert point["sid_100mhz"] == pytest.approx(measured["sid_100mhz"], rel=NOISE_TOLERANCE)
    assert point["sid_1mhz"] == pytest.approx(measured["sid_1mhz"], rel=NOISE_TOLERANCE)


# ---------------------------------------------------------------------------
# Between grid points
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_interpolation_between_grid_points(tmp_path, direct, kind):
    device = table.DEVICES[kind]
    bias = {"l_um": 0.3, "vgs": 0.51, "vds": 0.45, "vsb": 0.1}
    width = sweep.WIDTH_UM
    point = scaled(load(device, "tt", 27).lookup(bias["l_um"], bias["vgs"], bias["vds"], bias["vsb"]), width)
    measured = direct(tmp_path, device, "tt", 27, width, **bias)
    for name, tolerance in INTERPOLATED.items():
        print(f"gmid-check: {device} between nodes {name}: table {point[name]:.4g}, direct "
              f"{measured[name]:.4g}, error {100 * error(point[name], measured[name]):+.2f} %")
    for name, tolerance in INTERPOLATED.items():
        assert point[name] == pytest.approx(measured[name], rel=tolerance), name


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_inverse_lookup_gives_the_asked_gm_id(tmp_path, direct, kind):
    device = table.DEVICES[kind]
    found = load(device, "tt", 27).lookup_by("gm_id", 15, 0.5, 0.6, 0)
    measured = direct(tmp_path, device, "tt", 27, sweep.WIDTH_UM, l_um=0.5, vgs=round(found["vgs_v"], 4),
                      vds=0.6, vsb=0)
    gm_id = measured["gm"] / measured["id"]
    print(f"gmid-check: {device} gm/ID 15 asked: VGS {found['vgs_v']:.4f} V, direct gm/ID {gm_id:.3f}")
    assert gm_id == pytest.approx(15, rel=INVERSE_GM_ID)


# ---------------------------------------------------------------------------
# Skewed corner from two tables
# ---------------------------------------------------------------------------
def test_skewed_corner_from_ss_nmos_and_ff_pmos(tmp_path, direct):
    """Written down whatever the difference is; the run must give a finite figure."""
    tables = table.open_corner(TABLES, "sf", -20)
    for kind in ("nmos", "pmos"):
        device = table.DEVICES[kind]
        point = scaled(tables[kind].lookup(0.5, 0.6, 0.6, 0), 5)
        measured = direct(tmp_path / kind, device, "sf", -20, 5, l_um=0.5, vgs=0.6, vds=0.6, vsb=0)
        for name in ("id", "gm", "gds"):
            difference = error(point[name], measured[name])
            print(f"gmid-check: sf -20 C {device} from the {tables[kind].corner} table, {name}: "
                  f"{100 * difference:+.2f} % against mos_sf")
            assert math.isfinite(difference)


# ---------------------------------------------------------------------------
# Finger-width correction against a direct sweep
# ---------------------------------------------------------------------------
# One point a device and corner, off the study's grid in L, finger width,
# |VDS|, |VSB| and gm/ID
CORRECTED = {"l_um": 0.4, "w_um": 1.8, "vds": 0.45, "vsb": 0.2, "gm_id": 12}
CORRECTION_TOLERANCE = {"density": 0.03, "vgs_mv": 5.0}

SWEEP = """\
* one {w_um} um finger of {device}, VGS swept
.lib {library} mos_{corner}
.temp {temperature_c}
Vgate   g  0  0
Vdrain  d  0  {drain}
Vbulk   b  0  {bulk}
X1      d g 0 b  {device}  w={w_um}u  l={l_um}u  ng=1
.control
set num_threads=1
set wr_singlescale
save @n.x1.n{device}[ids] @n.x1.n{device}[gm]
dc Vgate 0 {stop} {step}
wrdata swept.txt @n.x1.n{device}[ids] @n.x1.n{device}[gm]
.endc
.end
"""


def swept_point(folder, device, corner, temperature_c):
    """VGS and ID of the finger where its gm/ID is CORRECTED's, from a 1 mV sweep."""
    sign = 1 if device == table.DEVICES["nmos"] else -1
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(ihp_sg13g2.spiceinit(), folder / ".spiceinit")
    (folder / "swept.sp").write_text(SWEEP.format(
        device=device, library=ihp_sg13g2.MOS_CORNER_LIBRARY, corner=corner, temperature_c=temperature_c,
        drain=sign * CORRECTED["vds"], bulk=-sign * CORRECTED["vsb"], w_um=CORRECTED["w_um"],
        l_um=CORRECTED["l_um"], stop=sign * 1.32, step=sign * 0.001))
    environment = dict(os.environ, PDK_ROOT=str(ihp_sg13g2.root().parent), PDK=ihp_sg13g2.NAME)
    result = subprocess.run(["ngspice", "-b", "swept.sp"], cwd=folder, env=environment, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, (result.stdout + result.stderr)[-2000:]
    data = numpy.loadtxt(folder / "swept.txt")
    assert data.shape == (1321, 3), f"swept.txt has shape {data.shape}; expected VGS, ID and gm at 1321 steps"
    found = study.at_gm_id(numpy.abs(data[:, 0]), numpy.abs(data[:, 1]), numpy.abs(data[:, 2]), CORRECTED["gm_id"])
    assert found is not None, "the sweep does not reach the asked gm/ID above its peak"
    return found


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("corner, temperature_c", [(c, t) for c, ts in table.CORNERS.items() for t in ts])
def test_corrected_lookup_matches_a_direct_sweep_of_the_finger(tmp_path, ngspice_ready, kind, corner,
                                                               temperature_c):
    device = table.DEVICES[kind]
    tables = table.open_corner(TABLES, corner, temperature_c)
    finger = tables[kind].at_finger(CORRECTED["w_um"])
    found = finger.lookup_by("gm_id", CORRECTED["gm_id"], CORRECTED["l_um"], CORRECTED["vds"], CORRECTED["vsb"])
    plain = tables[kind].lookup_by("gm_id", CORRECTED["gm_id"], CORRECTED["l_um"], CORRECTED["vds"],
                                   CORRECTED["vsb"])
    vgs, current = swept_point(tmp_path, device, corner, temperature_c)
    density = found["id_w"] * CORRECTED["w_um"] / current - 1
    shift_mv = 1000 * (found["vgs_v"] - vgs)
    print(f"gmid-check: {device} {corner} {temperature_c:g} C, {CORRECTED['w_um']:g} um finger at gm/ID "
          f"{CORRECTED['gm_id']}: corrected density {100 * density:+.2f} %, VGS {shift_mv:+.2f} mV; plain table "
          f"{100 * (plain['id_w'] * CORRECTED['w_um'] / current - 1):+.2f} %, "
          f"{1000 * (plain['vgs_v'] - vgs):+.2f} mV")
    assert abs(density) < CORRECTION_TOLERANCE["density"]
    assert abs(shift_mv) < CORRECTION_TOLERANCE["vgs_mv"]
