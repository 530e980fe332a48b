# ---------------------------------------------------------------------------
# test_tia_ota_hand.py: the headroom budget from the gm/ID tables
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from drylo.gmid import table
from drylo.topologies import tia_ota
from tests.test_tia_ota_schematic import simulate

ROOT   = Path(__file__).resolve().parents[1]
TABLES = ROOT / "tests" / "cases" / "gmid"

# corner          process  temperature
CORNERS = {
    "ss_1v08_m20c": ("ss", -20),
    "fs_1v08_m20c": ("fs", -20),
}

# Device instance, its role, and the instance whose |VDS| is its |VSB|
DEVICES = {
    "ref":  ("bias_source",        None),
    "nref": ("bias_sink",          None),
    "vcn":  ("cascode_bias_n",     None),
    "vcp":  ("cascode_bias_p",     None),
    "sn":   ("class_ab_source",    None),
    "sp":   ("class_ab_sink",      None),
    "rn2":  ("replica_floating_n", "rn1"),
    "rn1":  ("replica_output_n",   None),
    "rp1":  ("replica_output_p",   None),
    "rp2":  ("replica_floating_p", None),
    "t":    ("tail",               None),
    "1a":   ("input_pair",         "t"),
    "pfa":  ("load_fixed",         None),
    "psa":  ("load_steered",       None),
    "pca":  ("cascode_p",          "pfa"),
    "fpa":  ("floating_p",         None),
    "fna":  ("floating_n",         "ona"),
    "nca":  ("cascode_n",          "na"),
    "na":   ("sink",               None),
    "opa":  ("output_p",           None),
    "ona":  ("output_n",           None),
    "et":   ("error_tail",         None),
    "e1":   ("error_pair",         "et"),
    "dc":   ("error_load",         None),
}

# Each device is read through the finger-width correction of its own finger
TOLERANCE_MV = 30


@pytest.fixture(scope="module")
def devices(tmp_path_factory):
    out = tmp_path_factory.mktemp("devices")
    return {corner: simulate("devices", out / corner, corner=corner)[corner] for corner in CORNERS}


@pytest.fixture(scope="module")
def record():
    return tia_ota.load(ROOT / "designs" / "tia_ota.json")


def hand_point(record, values, tables, name):
    """VGS and VDSsat from the table of the device's finger at the simulated current density, |VDS| and |VSB|."""
    role, bulk_from = DEVICES[name]
    device = record["devices"][role]
    width_um = device["w_um"] * device["m"]
    density = values[f"id_{name}_ua"] * 1e-6 / width_um
    vds = values[f"vds_{name}_mv"] / 1e3
    vsb = values[f"vds_{bulk_from}_mv"] / 1e3 if bulk_from else 0.0
    finger = tables[device["kind"]].at_finger(device["w_um"] / device["ng"])
    point = finger.lookup_by("id_w", density, device["l_um"], vds, vsb)
    return point["vgs_v"] * 1e3, point["vdsat"] * 1e3


# Through the finger-width correction the output NMOS replica reads 343 mV at
# fs_1v08_m20c against 368 mV simulated, where the plain table read 337 mV.
@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_gate_voltages_by_table(devices, record, corner):
    process, temperature = CORNERS[corner]
    tables = table.open_corner(TABLES, process, temperature)
    values = devices[corner]

    print(f"\n{corner}: device, |VGS| table and simulated, |VDS|, |VDSsat| table and simulated, margin, mV")
    misses = []
    for name, (role, _) in DEVICES.items():
        vgs_table, vdsat_table = hand_point(record, values, tables, name)
        vgs = values[f"vgs_{name}_mv"]
        print(f"  {name:5s} {role:19s} {vgs_table:6.0f} {vgs:6.0f} {values[f'vds_{name}_mv']:6.0f} "
              f"{vdsat_table:6.0f} {values[f'vdsat_{name}_mv']:6.0f} {values[f'margin_{name}_mv']:6.0f}")
        if abs(vgs_table - vgs) > TOLERANCE_MV:
            misses.append(f"{name} {vgs_table:.0f} mV by table, {vgs:.0f} mV simulated")
    assert not misses, misses
