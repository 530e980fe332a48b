# ---------------------------------------------------------------------------
# test_sweep.py: the table generator and the committed tables
# ---------------------------------------------------------------------------
import gzip
import subprocess
import sys
import types
from pathlib import Path

import pytest

from drylo.errors import DryloError
from drylo.gmid import sweep, table
from drylo.kits import ihp_sg13g2

ROOT   = Path(__file__).resolve().parents[2]
TABLES = ROOT / "tests" / "cases" / "gmid"
BUDGET = 6_000_000          # bytes, all tables of one kit


def committed():
    return [(device, corner, t, TABLES / table.file_name(device, corner, t)) for device, corner, t in sweep.tables_of()]


def kit_with(**changes):
    """The kit module's sweep entries, with some replaced."""
    names = ("NAME", "MOS_CORNER_LIBRARY", "root", "spiceinit", "model_version")
    fields = {name: getattr(ihp_sg13g2, name) for name in names}
    fields.update(changes)
    return types.SimpleNamespace(**fields)


# ---------------------------------------------------------------------------
# Committed tables
# ---------------------------------------------------------------------------
def test_every_table_is_committed_on_the_grid_and_kit():
    kit = ihp_sg13g2.model_version()
    for device, corner, temperature_c, path in committed():
        loaded = table.load(path, device, corner, temperature_c)
        assert loaded.grid == {axis: tuple(float(v) for v in values) for axis, values in table.GRID.items()}
        assert loaded.kit == kit, f"{path.name} was made from another kit; run `make tables`"
        assert loaded.width_um == sweep.WIDTH_UM and loaded.fingers == sweep.FINGERS


def test_tables_fit_their_budget():
    total = sum(path.stat().st_size for *_, path in committed())
    print(f"gmid-check: committed tables {total / 1e6:.3f} MB of {BUDGET / 1e6:g} MB")
    assert total < BUDGET


def test_floating_class_ab_bias_is_on_the_grid():
    """VSB 0.55 V and VDS 70 mV, where the floating pair sits, interpolate; VSB 0.9 V is a miss."""
    nmos = table.load(TABLES / "sg13_lv_nmos_ss_m20c.csv.gz", "sg13_lv_nmos", "ss", -20)
    values = nmos.lookup(0.25, 0.6, 0.07, 0.55)
    assert values["id_w"] > 0 and values["gm_id"] > 0
    found, miss = nmos.try_lookup(0.25, 0.6, 0.07, 0.9)
    assert found is None and miss.axis == "vsb_v" and miss.distance == pytest.approx(0.1)


def test_dr1_case_is_in_the_cold_table():
    """A PMOS at L 0.25 um and gm/ID 15 needs about 0.545 V of VSG at ss -20 C, 0.455 V at ss 85 C."""
    vsg = {}
    for temperature_c in (-20, 85):
        pmos = table.load(TABLES / table.file_name("sg13_lv_pmos", "ss", temperature_c), "sg13_lv_pmos", "ss",
                          temperature_c)
        vsg[temperature_c] = pmos.lookup_by("gm_id", 15, 0.25, 0.6, 0)["vgs_v"]
    print(f"gmid-check: sg13_lv_pmos L 0.25 um gm/ID 15: VSG {vsg[-20]:.3f} V at ss -20 C, {vsg[85]:.3f} V at 85 C")
    assert vsg[-20] == pytest.approx(0.545, abs=0.01)
    assert vsg[85] == pytest.approx(0.455, abs=0.01)


def test_chart_is_a_png():
    from drylo.gmid import plot

    nmos = table.load(TABLES / "sg13_lv_nmos_tt_27c.csv.gz", "sg13_lv_nmos", "tt", 27)
    picture = plot.chart(nmos)
    assert picture.startswith(b"\x89PNG\r\n\x1a\n") and 10_000 < len(picture) < 150_000


def test_one_deck_regenerates_its_committed_rows(tmp_path, ngspice_ready):
    device, corner, temperature_c, l_um = "sg13_lv_nmos", "tt", 27, 0.5
    block = sweep.run_deck(ihp_sg13g2, tmp_path / "worker0", device, corner, temperature_c, l_um)
    blocks = {length: block for length in table.GRID["l_um"]}
    fresh = sweep.table_text(ihp_sg13g2, device, corner, temperature_c, blocks).splitlines()
    with gzip.open(TABLES / table.file_name(device, corner, temperature_c), "rt") as stream:
        stored = stream.read().splitlines()
    assert len(fresh) == len(stored)

    # rows of L = 0.5 um only
    header = next(k for k, line in enumerate(stored) if not line.startswith("#")) + 1
    per_length = len(stored[header:]) // len(table.GRID["l_um"])
    start = header + table.GRID["l_um"].index(l_um) * per_length
    assert fresh[:header] == stored[:header]
    assert fresh[start:start + per_length] == stored[start:start + per_length]


# ---------------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------------
def test_failed_ngspice_run_names_the_deck_and_writes_no_table(tmp_path, ngspice_ready):
    kit = kit_with(MOS_CORNER_LIBRARY="nosuch.lib")
    out = tmp_path / "out"
    lines = []
    with pytest.raises(DryloError) as raised:
        sweep.run(kit, out, tmp_path / "build", 2, devices=["sg13_lv_nmos"], corners=["tt_27c"],
                  report=lines.append)
    message = str(raised.value)
    assert "sg13_lv_nmos_tt_27c_l" in message and ".sp: ngspice:" in message and "nosuch.lib" in message
    assert len(message.splitlines()) == 1
    assert not out.exists() or not any(out.iterdir())
    assert lines and lines[0].startswith("tables: 11 decks")


def test_deck_past_its_time_limit_fails(tmp_path, ngspice_ready, monkeypatch):
    monkeypatch.setattr(sweep, "DECK_TIMEOUT_S", 0.01)
    with pytest.raises(DryloError, match=r"_l0p5\.sp: ngspice: no result after 0.01 s"):
        sweep.run_deck(ihp_sg13g2, tmp_path / "worker0", "sg13_lv_nmos", "tt", 27, 0.5)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(DryloError, match="ngspice: not found on PATH"):
        sweep.run_deck(ihp_sg13g2, tmp_path / "worker0", "sg13_lv_nmos", "tt", 27, 0.5)


@pytest.mark.parametrize("text, expected", [
    ("", "operating.txt: missing or empty"),
    ("v-sweep x\n0 1\n0.02 nan-ish\n", "operating.txt: unparsed line"),
])
def test_empty_or_garbled_ngspice_output_fails(tmp_path, text, expected):
    folder = tmp_path / "worker0"
    folder.mkdir()
    (folder / "operating.txt").write_text(text)
    units = sweep.render_deck(ihp_sg13g2, "sg13_lv_nmos", "tt", 27, 0.5)[1]
    with pytest.raises(DryloError, match=expected):
        sweep._read_outputs(folder / "deck.sp", folder, units)


def test_operating_points_in_another_order_fail(tmp_path):
    folder = tmp_path / "worker0"
    folder.mkdir()
    units = sweep.render_deck(ihp_sg13g2, "sg13_lv_nmos", "tt", 27, 0.5)[1]
    names = [name for unit in reversed(units) for name in unit["saves"].split()]
    rows = [" ".join(["0.1"] * (1 + len(names))) for _ in table.GRID["vgs_v"]]
    (folder / "operating.txt").write_text("\n".join([" ".join(["v-sweep"] + names)] + rows) + "\n")
    with pytest.raises(DryloError, match="columns are not the saved operating-point variables in order"):
        sweep._read_outputs(folder / "deck.sp", folder, units)


@pytest.mark.parametrize("arguments, expected", [
    (["--kit", "nokit"], "kit: 'nokit' is not a known kit"),
    (["--device", "sg13_hv_nmos"], "--device: 'sg13_hv_nmos'"),
    (["--corner", "tt_85c"], "--corner: 'tt_85c'"),
    (["--jobs", "-1"], "--jobs: -1"),
])
def test_bad_command_line_ends_with_one_line(tmp_path, arguments, expected):
    result = subprocess.run([sys.executable, "-m", "drylo", "tables", "--out", str(tmp_path / "out"),
                             "--build", str(tmp_path / "build"), *arguments],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert expected in result.stderr and len(result.stderr.strip().splitlines()) == 1, result.stderr
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("log, expected", [
    ("Circuit: x\nsave: too many args\nNo. of Data Rows : 265\n", "save: too many args"),
    ("Error: no such vector ids\n", "Error: no such vector ids"),
    ("No. of Data Rows : 265\nNote: Simulation executed from .control section\n", ""),
])
def test_refused_control_command_is_an_error(log, expected):
    """ngspice goes on past a save that it refuses and writes what it has; the runner stops there."""
    assert sweep._ngspice_message(log) == expected
