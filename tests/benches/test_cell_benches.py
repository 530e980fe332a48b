# ---------------------------------------------------------------------------
# test_cell_benches.py: matched-cell testbenches on known stand-ins
# ---------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches" / "cells"
FIGURE  = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")

# Pair stand-in: each side carries half the tail plus gm/2 times the input beyond the offset.
PAIR = """
.subckt {name} GA GB DA DB S VSS
Bside_a DA S I = 16u + 0.5*{gm}*(v(GA, GB) - ({offset}))
Bside_b DB S I = 16u - 0.5*{gm}*(v(GA, GB) - ({offset}))
Rtail   S  VSS 1meg
.ends {name}
"""

# Mirror stand-in: the input is a resistor, the output a source of a known multiple of its current.
MIRROR = """
.subckt {name} IN OUT VDD
Rinput  VDD IN  10k
Boutput VDD OUT I = {ratio}*v(VDD, IN)/10k
.ends {name}
"""


# ---------------------------------------------------------------------------
# Running a bench
# ---------------------------------------------------------------------------
def run(tmp_path, bench, stand_in):
    """The bench with the stand-in for its cell, as signoff would give it; returns figures and log."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    title, _, body = (BENCHES / f"{bench}.sp").read_text().partition("\n")
    deck = tmp_path / f"{bench}.sp"
    deck.write_text(f"{title}\n.param vdd=1.2\n{stand_in}\n{body}")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, result.stdout + result.stderr


# ---------------------------------------------------------------------------
# Pair offset
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("offset_mv", [1.5, -2.5, 79.0, -79.0])
def test_pair_offset_reads_the_offset_and_gm(tmp_path, offset_mv):
    figures, log = run(tmp_path, "pair_s_offset", PAIR.format(name="pair_s", gm=250e-6, offset=offset_mv / 1000))
    assert figures["vos_mv"] == pytest.approx(offset_mv, abs=0.01), log
    assert figures["vos_abs_mv"] == pytest.approx(abs(offset_mv), abs=0.01), log
    assert figures["gm_us"] == pytest.approx(250, rel=0.01), log


@pytest.mark.parametrize("offset_mv", [81.0, -81.0])
def test_pair_offset_past_the_sweep_prints_no_offset(tmp_path, offset_mv):
    figures, log = run(tmp_path, "pair_s_offset", PAIR.format(name="pair_s", gm=250e-6, offset=offset_mv / 1000))
    assert "vos_mv" not in figures, log
    assert "failed" in log.lower() or "error" in log.lower(), log


def test_pair_offset_without_its_cell_fails(tmp_path):
    figures, log = run(tmp_path, "pair_s_offset", "")
    assert "vos_mv" not in figures, log


# ---------------------------------------------------------------------------
# Mirror ratio
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("ratio, error_pct", [(2.02, 1.0), (1.98, -1.0), (2.0, 0.0)])
def test_mirror_ratio_reads_the_error(tmp_path, ratio, error_pct):
    figures, log = run(tmp_path, "mirror_m_ratio", MIRROR.format(name="mirror_m", ratio=ratio))
    assert figures["ratio"] == pytest.approx(ratio, rel=1e-4), log
    assert figures["ratio_error_pct"] == pytest.approx(error_pct, abs=1e-3), log
    assert figures["ratio_error_abs_pct"] == pytest.approx(abs(error_pct), abs=1e-3), log


def test_mirror_ratio_one_to_one(tmp_path):
    figures, log = run(tmp_path, "mirror_s_ratio", MIRROR.format(name="mirror_s", ratio=1.005))
    assert figures["ratio_error_pct"] == pytest.approx(0.5, abs=1e-3), log


def test_mirror_ratio_without_its_cell_fails(tmp_path):
    figures, log = run(tmp_path, "mirror_m_ratio", "")
    assert "ratio" not in figures, log
