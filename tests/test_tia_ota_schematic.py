# ---------------------------------------------------------------------------
# test_tia_ota_schematic.py: saturation, currents and start-up of the schematic
# ---------------------------------------------------------------------------
import math
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from drylo.kits import ihp_sg13g2
from drylo.topologies import tia_ota

ROOT   = Path(__file__).resolve().parents[1]
CONFIG = "signoff/tia_ota.toml"
RECORD = ROOT / "designs" / "tia_ota.json"
FIGURE = re.compile(r"^(\w+) = (\S+)$")

COLD_CORNERS = ("ss_1v08_m20c", "fs_1v08_m20c", "sf_1v08_m20c")


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def corners():
    limits = tomllib.loads((ROOT / "signoff" / "tia_ota.limits.toml").read_text())
    return [corner["name"] for corner in limits["corner"]]


def simulate(bench, out, corner=None):
    """Every figure that `bench` prints on the schematic, by corner, through signoff sim."""
    signoff = shutil.which("signoff")
    assert signoff, "signoff is not on PATH"
    command = [signoff, "sim", CONFIG, bench, "--schematic", "--out", str(out)]
    if corner:
        command += ["--corner", corner]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr

    figures = {}
    for name in ([corner] if corner else corners()):
        log = out / "spec" / bench / name / "run.log"
        assert log.is_file(), f"{log}: missing; expected the run of {bench} at {name}"
        values = {}
        for line in log.read_text().splitlines():
            match = FIGURE.match(line.strip())
            if match:
                values[match.group(1)] = float(match.group(2))
        assert values, f"{log}: no figure printed"
        figures[name] = values
    return figures


@pytest.fixture(scope="module")
def devices(tmp_path_factory):
    return simulate("devices", tmp_path_factory.mktemp("devices"))


@pytest.fixture(scope="module")
def loop(tmp_path_factory):
    return simulate("loopgain", tmp_path_factory.mktemp("loopgain"), corner="tt")["tt"]


@pytest.fixture(scope="module")
def record():
    return tia_ota.load(RECORD)


def margins(values):
    return {name[len("margin_"):-len("_mv")]: value for name, value in values.items()
            if name.startswith("margin_")}


# ---------------------------------------------------------------------------
# Saturation at the cold 1.08 V corners
# ---------------------------------------------------------------------------
# Listed miss: the sizer holds every predicted margin at 0 V or more, and the
# sized record's fixed load keeps a predicted 2 mV at ss_1v08_m20c that
# simulates at -2.6 mV.
SATURATION_MISSES = {"ss_1v08_m20c": "the fixed load of the sized record is 2.6 mV into triode (design review Z5)"}


@pytest.mark.parametrize("corner", [
    pytest.param(corner, marks=pytest.mark.xfail(reason=SATURATION_MISSES[corner], strict=True))
    if corner in SATURATION_MISSES else corner for corner in COLD_CORNERS])
def test_every_device_saturated_at_cold_low_supply(devices, corner):
    found = margins(devices[corner])
    assert len(found) == 39, sorted(found)
    worst = min(found, key=found.get)
    assert devices[corner]["sat_margin_min_mv"] == pytest.approx(found[worst], abs=1e-6)
    assert found[worst] >= 0, f"{worst} is {found[worst]:.1f} mV from saturation at {corner}"


def test_least_margin_picks_the_least(devices):
    # The deck's own pick agrees with the least margin at every corner, whichever device it falls on
    picked = {corner: min(margins(values), key=margins(values).get) for corner, values in devices.items()}
    for corner, values in devices.items():
        assert values["sat_margin_min_mv"] == pytest.approx(values[f"margin_{picked[corner]}_mv"], abs=1e-6)
    assert len(set(picked.values())) >= 2, picked


# ---------------------------------------------------------------------------
# Output quiescent current
# ---------------------------------------------------------------------------
def test_output_quiescent_current_at_every_corner(devices):
    currents = {corner: values["iq_outp_ua"] for corner, values in devices.items()}
    assert len(currents) == 17
    for corner, values in devices.items():
        assert values["iq_outp_ua"] > 0
        assert values["iq_outn_ua"] == pytest.approx(values["iq_outp_ua"], rel=1e-3), corner
    spread = max(currents.values()) / min(currents.values())
    print("\noutput quiescent current per side, uA")
    for corner, current in currents.items():
        print(f"  {corner:14s} {current:7.1f}")
    print(f"  spread {spread:.2f} ({max(currents, key=currents.get)} over {min(currents, key=currents.get)})")


@pytest.mark.xfail(strict=True, reason="listed miss: the spread is 2.04, from 170 uA at ss_1v08_m20c to 348 uA at "
                                       "ff_1v32_85c; the output devices' drains follow VDD and their replicas' do not")
def test_output_quiescent_spread_below_prototype(devices):
    """The prototype of the plain topology moved by a factor of 1.95 over the corners."""
    currents = [values["iq_outp_ua"] for values in devices.values()]
    assert max(currents) / min(currents) < 1.95


# ---------------------------------------------------------------------------
# Currents against the record
# ---------------------------------------------------------------------------
# Intended current and the devices whose currents sum to it
INTENDED = {
    "reference":    ("ref",),
    "tail":         ("t",),
    "load_fixed":   ("pfa",),
    "load_steered": ("psa",),
    "sink":         ("na",),
    "class_ab_n":   ("sn",),
    "class_ab_p":   ("sp",),
    "error_tail":   ("et",),
    "output":       ("opa",),
}


# Listed miss: the sized record gives the study's output-current variable as
# its intended output current, while its class-AB loop settles at the 221 uA
# that the predictor solves and 223 uA simulated.
CURRENT_MISSES = {"output": "the record's intended output current is the study's variable, not the loop's "
                            "(design review Z6)"}


@pytest.mark.parametrize("current", [
    pytest.param(current, marks=pytest.mark.xfail(reason=CURRENT_MISSES[current], strict=True))
    if current in CURRENT_MISSES else current for current in sorted(INTENDED)])
def test_record_currents_at_tt(devices, record, current):
    simulated = sum(devices["tt"][f"id_{name}_ua"] for name in INTENDED[current])
    intended = record["currents_ua"][current]
    assert simulated == pytest.approx(intended, rel=0.3), f"{current}: {simulated:.1f} uA for {intended} uA"


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------
def startup_margins(values):
    """Net currents into a summing branch, uA, with the pair off and with it fully on.

    Pair off and outputs low: the error pair steers nothing, so the fixed load
    feeds the branch and the sink pulls it down. Inputs and outputs high: the
    steered load runs at the whole error tail over its diode, against half the
    tail and the sink.
    """
    low = values["id_na_ua"] - values["id_pfa_ua"]
    steered = values["id_psa_ua"] * values["id_et_ua"] / values["id_dc_ua"]
    high = values["id_pfa_ua"] + steered - values["id_t_ua"] / 2 - values["id_na_ua"]
    return low, high


def test_startup_currents_keep_their_sign(devices):
    for corner, values in devices.items():
        low, high = startup_margins(values)
        assert low > 0, f"{corner}: the fixed load outweighs the pull-down by {-low:.1f} uA"
        assert high > 0, f"{corner}: the pair outweighs the loads by {-high:.1f} uA"


def test_startup_rule_fails_without_pull_down(devices):
    values = dict(devices["tt"])
    values["id_na_ua"] = values["id_pfa_ua"] - 1.0
    assert startup_margins(values)[0] < 0
    values = dict(devices["tt"])
    values["id_na_ua"] = values["id_pfa_ua"] + 1.0
    assert startup_margins(values)[0] > 0


# ---------------------------------------------------------------------------
# Hand figures
# ---------------------------------------------------------------------------
def test_gain_bandwidth_by_hand(devices, record, loop):
    """GBW = gm1/(2 pi Cc) against the loop's crossing at tt, within 25 %."""
    miller = tia_ota.capacitance_ff(ihp_sg13g2, record["capacitors"]["miller"]) * 1e-15
    hand_mhz = devices["tt"]["gm_1a_us"] * 1e-6 / (2 * math.pi * miller) / 1e6
    print(f"\nGBW by hand {hand_mhz:.1f} MHz, simulated {loop['gbw_mhz']:.1f} MHz")
    assert loop["gbw_mhz"] == pytest.approx(hand_mhz, rel=0.25)


def test_output_stage_gain_by_hand(devices, loop):
    """A0 = gm1 R1 (gmn + gmp) RL: the output stage share against the simulated gain at tt.

    The first stage's output resistance is not printed, so only the output
    stage is worked by hand: (gmn + gmp) times 2.5 kOhm in parallel with the
    output devices' drain resistance must lie below A0 by a first-stage gain
    of 30 dB to 60 dB.
    """
    values = devices["tt"]
    output_gain = (values["gm_opa_us"] + values["gm_ona_us"]) * 1e-6 * 2.5e3
    first_stage_db = loop["a0_db"] - 20 * math.log10(output_gain)
    print(f"\noutput stage at most {20 * math.log10(output_gain):.1f} dB, first stage at least {first_stage_db:.1f} dB")
    assert 30 < first_stage_db < 60
