# ---------------------------------------------------------------------------
# test_sim.py: one call of signoff sim
# ---------------------------------------------------------------------------
import os

import pytest

from drylo.errors import DryloError
from drylo.sim import signoff_sim


def stand_in(folder, text, status):
    script = folder / "signoff"
    script.write_text(f"#!/bin/sh\necho \"$@\" > {folder / 'arguments'}\nprintf '{text}'\nexit {status}\n")
    script.chmod(0o755)
    return folder


@pytest.mark.parametrize("status", [0, 1])
def test_a_met_or_missed_row_is_no_error(tmp_path, monkeypatch, status):
    monkeypatch.setenv("PATH", f"{stand_in(tmp_path, 'row noise, met', status)}{os.pathsep}{os.environ['PATH']}")
    spec = signoff_sim("signoff/tia_ota.toml", ["noise", "offset"], tmp_path / "out", corners=["tt", "ss_1v08_85c"],
                       samples=300, defines=["netlists=build/x"], jobs=2, log=tmp_path / "signoff.log",
                       expected="the runs")
    assert spec == tmp_path / "out" / "spec"
    assert (tmp_path / "arguments").read_text().split() == [
        "sim", "signoff/tia_ota.toml", "noise", "offset", "--schematic", "-D", "netlists=build/x",
        "--corner", "tt,ss_1v08_85c", "--samples", "300", "-j", "2", "--out", str(tmp_path / "out")]
    assert (tmp_path / "signoff.log").read_text().splitlines()[1] == "row noise, met"


@pytest.mark.parametrize("text, message", [
    ("noise tt: running\\nSIGNOFF ERROR: bench noise: no deck\\n", "exit 2: SIGNOFF ERROR: bench noise: no deck; "
                                                                   "expected the runs"),
    ("",                                                            "exit 2: no output; expected the runs"),
])
def test_a_run_that_cannot_run_is_one_line(tmp_path, monkeypatch, text, message):
    monkeypatch.setenv("PATH", f"{stand_in(tmp_path, text, 2)}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(DryloError) as caught:
        signoff_sim("signoff/tia_ota.toml", ["noise"], tmp_path / "out", expected="the runs")
    assert str(caught.value) == f"{tmp_path / 'out'}: signoff sim: {message}"


def test_signoff_missing_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(DryloError, match="signoff: PATH: not found; expected the sign-off command"):
        signoff_sim("signoff/tia_ota.toml", ["noise"], tmp_path / "out", expected="the runs")
