# ---------------------------------------------------------------------------
# conftest.py: one tia_ota testbench run on one stand-in
# ---------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from drylo.kits import ihp_sg13g2

os.environ.setdefault("PDK_ROOT", "/opt/pdk")

ROOT    = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches" / "tia_ota"
SIGNOFF = ROOT / "signoff" / "tia_ota.toml"
FIGURE  = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
FAULT   = re.compile(r"\berror\b|\bfailed\b", re.IGNORECASE)
# a node and its voltage, as the transient's initial solution lists them
NODE_VALUE = re.compile(r"^\s*[\w.#\[\]]+\s+[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?\s*$")
TIA_OTA = re.compile(r"^\s*\.subckt\s+tia_ota\s", re.IGNORECASE | re.MULTILINE)

SUPPLY_V  = 1.2
TIMEOUT_S = 120

PRINTED = {
    "loopgain": ("a0_db", "gbw_mhz", "pm_deg", "phase_10hz_deg", "sweep_ratio"),
    "cmfb":     ("a0_db", "ugf_mhz", "pm_deg", "phase_10hz_deg", "sweep_ratio", "cm_return"),
    "dc":       ("idd_ma", "vocm_v", "vicm_v"),
    "noise":    ("vn_1mhz_nv", "vn_10khz_nv"),
    "psrr":     ("psrr_vdd_db", "psrr_vss_db"),
    "offset":   ("vos_mv",),
    "swing":    ("low_v", "high_margin_v"),
    "tia":       ("zt_1mhz_kohm", "iin_ua", "thd_db", "hd2_db", "hd3_db", "vout_vppd"),
    "cmfb_step": ("ugf_mhz", "step_ratio", "final_change_mv", "rise_ns"),
    "powerup":   ("cm_peak_mv", "dm_peak_mv", "peak_mv"),
}


class BenchFailure(AssertionError):
    """A bench run that printed no usable figures."""


# ---------------------------------------------------------------------------
# Running a bench
# ---------------------------------------------------------------------------
def post_command(bench):
    """The bench's post script in the sign-off configuration, or None."""
    for entry in tomllib.loads(SIGNOFF.read_text()).get("bench", []):
        if entry.get("name") == bench:
            return entry.get("post")
    return None


def figures_of(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def run_post(folder, bench, command, name):
    """The figures that a bench's post script prints, run from the project's root as sign-off runs it."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    try:
        result = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", command], cwd=ROOT, env=environment,
                                capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchFailure(f"{bench} on {name}: the post script ran past {TIMEOUT_S} s") from None
    if result.returncode != 0:
        raise BenchFailure(f"{bench} on {name}: post script exit {result.returncode}: "
                           f"{(result.stdout + result.stderr).strip()[-2000:]}")
    return figures_of(result.stdout)


def run_bench(folder, bench, dut):
    """The figures that one bench prints for one DUT file, as sign-off would run it."""
    dut = Path(dut).resolve()
    if not dut.is_file():
        raise BenchFailure(f"{bench} on {dut.name}: the DUT file {dut} is missing")
    if not TIA_OTA.search(dut.read_text()):
        raise BenchFailure(f"{bench} on {dut.name}: the DUT file defines no .subckt tia_ota")
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise BenchFailure("ngspice is not on PATH")

    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(ihp_sg13g2.spiceinit(), folder / ".spiceinit")
    title, _, body = (BENCHES / f"{bench}.sp").read_text().partition("\n")
    deck = folder / f"{bench}.sp"
    deck.write_text(f"{title}\n.param vdd={SUPPLY_V}\n.include {dut}\n{body}")

    environment = dict(os.environ, PDK_ROOT=str(ihp_sg13g2.root().parent), PDK=ihp_sg13g2.NAME)
    try:
        result = subprocess.run([ngspice, "-b", deck.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchFailure(f"{bench} on {dut.name}: ngspice ran past {TIMEOUT_S} s") from None
    log = result.stdout + result.stderr

    faults = [line.strip() for line in log.splitlines() if FAULT.search(line) and not NODE_VALUE.match(line)]
    if result.returncode != 0 or faults:
        raise BenchFailure(f"{bench} on {dut.name}: ngspice exit {result.returncode}, "
                           f"{faults[:5]}\n{log[-3000:]}")

    figures = figures_of(result.stdout)
    post = post_command(bench)
    if post:
        figures.update(run_post(folder, bench, post, dut.name))
    missing = [name for name in PRINTED[bench] if name not in figures]
    if missing:
        raise BenchFailure(f"{bench} on {dut.name}: no figure {missing}\n{log[-3000:]}")
    return figures


# Runs are kept for the session, since several tests read one run.
@pytest.fixture(scope="session")
def tia_ota_bench(tmp_path_factory):
    runs = {}

    def run(bench, dut):
        key = (bench, Path(dut).resolve())
        if key not in runs:
            folder = tmp_path_factory.mktemp(f"{bench}_{Path(dut).stem}")
            runs[key] = run_bench(folder, bench, dut)
        return runs[key]

    return run
