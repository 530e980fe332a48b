# ---------------------------------------------------------------------------
# test_prints.py: commands held to their committed prints
# ---------------------------------------------------------------------------
# The prints are written by `make prints`; a change of plan or prediction
# rewrites them in the same commit.
from pathlib import Path

import pytest

from drylo import cli, netlist
from drylo.topologies import get_topology

ROOT   = Path(__file__).resolve().parents[1]
PRINTS = ROOT / "tests" / "cases" / "prints"


def committed(path):
    lines = path.read_text().splitlines(keepends=True)
    assert lines[0].startswith("# written by make prints: python -m drylo "), path
    return lines[0].split("python -m drylo ", 1)[1].split(), "".join(lines[1:])


@pytest.mark.parametrize("path", sorted(PRINTS.glob("*.txt")), ids=lambda path: path.stem)
def test_command_prints_its_committed_case(path, monkeypatch, capsys):
    arguments, expected = committed(path)
    monkeypatch.chdir(ROOT)
    assert cli.main(arguments) == 0
    assert capsys.readouterr().out == expected


def test_every_record_has_its_prints():
    stems = {path.stem for path in PRINTS.iterdir()}
    for record in ("tia_ota", "tia_ota_hand"):
        assert {f"floorplan_{record}", f"predict_{record}"} <= stems
    assert "netlist_tia_ota_hand" in stems


@pytest.mark.parametrize("record, case", [
    ("designs/tia_ota.json",      ROOT / "netlists" / "tia_ota.spice"),
    ("designs/tia_ota_hand.json", PRINTS / "netlist_tia_ota_hand.spice"),
])
def test_rendered_netlist_is_the_committed_one(record, case, monkeypatch):
    monkeypatch.chdir(ROOT)
    topology = get_topology("tia_ota")
    text, _ = netlist.render(topology, topology.load(record), record)
    assert text == case.read_text()


def test_changed_print_is_seen(monkeypatch, capsys):
    arguments, expected = committed(PRINTS / "floorplan_tia_ota.txt")
    monkeypatch.chdir(ROOT)
    cli.main(arguments[:-1] + ["designs/tia_ota_hand.json"])
    assert capsys.readouterr().out != expected
