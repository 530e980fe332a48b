# ---------------------------------------------------------------------------
# test_check_layout.py: transistor groups inside closed tie rings
# ---------------------------------------------------------------------------
import os
from pathlib import Path

import gdstk
import pytest

from drylo import cli
from drylo.errors import DryloError
from drylo.kits import get_kit
from drylo.layout import cells, check, guard
from drylo.layout.draw import Canvas

KIT = get_kit("ihp-sg13g2")
ROOT = Path(__file__).resolve().parents[1]
KLAYOUT_PATH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------
def transistor(canvas, x, y, kind="nmos"):
    """A bare transistor at (x, y); returns a ring's inner box around it."""
    canvas.rect("Activ", x, y, x + 1000, y + 500)
    canvas.rect("GatPoly", x + 400, y - 200, x + 600, y + 700)
    if kind == "pmos":
        canvas.rect("pSD", x - 300, y - 300, x + 1300, y + 800)
        canvas.rect("NWell", x - 500, y - 500, x + 1500, y + 1000)
    return (x - 1000, y - 1000, x + 2000, y + 1500)


def cut(canvas, x0, y0, x1, y1):
    """Remove every shape inside the box."""
    slot = gdstk.rectangle((x0, y0), (x1, y1))
    for polygon in list(canvas.cell.polygons):
        pieces = gdstk.boolean(polygon, slot, "not", layer=polygon.layer, datatype=polygon.datatype)
        canvas.cell.remove(polygon)
        canvas.cell.add(*pieces)


def write(tmp_path, *cells_to_write, name="cell"):
    library = gdstk.Library(unit=1e-9, precision=1e-9)
    library.add(*cells_to_write)
    path = tmp_path / f"{name}.gds"
    library.write_gds(str(path))
    return path


def failures(path):
    return [group.reason for group in check.check_file(path) if group.reason]


# ---------------------------------------------------------------------------
# Rings
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("kind, ring", [("nmos", guard.ptap_ring), ("pmos", guard.ntap_ring)])
def test_ringed_transistor_passes(tmp_path, capsys, kind, ring):
    canvas = Canvas("good", KIT)
    ring(canvas, transistor(canvas, 0, 0, kind))
    path = write(tmp_path, canvas.cell)

    assert failures(path) == []
    assert cli.main(["check-layout", str(path)]) == 0
    assert f"PASS {path}: 1 groups in closed rings" in capsys.readouterr().out


@pytest.mark.parametrize("gap", [340, 5])
def test_ptap_ring_with_gap_fails(tmp_path, gap):
    canvas = Canvas("gap", KIT)
    outer = guard.ptap_ring(canvas, transistor(canvas, 0, 0))
    cut(canvas, outer[2] - 1000, 250, outer[2] + 1000, 250 + gap)

    reasons = failures(write(tmp_path, canvas.cell))
    assert len(reasons) == 1
    assert reasons[0].startswith("no closed ptap ring: the ptap ring around it has a gap")


def test_ntap_ring_around_nmos_fails(tmp_path):
    canvas = Canvas("wrong", KIT)
    guard.ntap_ring(canvas, transistor(canvas, 0, 0, "nmos"))

    reasons = failures(write(tmp_path, canvas.cell))
    assert len(reasons) == 1
    assert reasons[0].startswith("no closed ptap ring: it lies inside an ntap ring")


def test_ptap_ring_around_pmos_fails(tmp_path):
    canvas = Canvas("wrong", KIT)
    guard.ptap_ring(canvas, transistor(canvas, 0, 0, "pmos"))

    assert failures(write(tmp_path, canvas.cell)) == ["no closed ntap ring: it lies inside a ptap ring"]


def test_nmos_without_ring_fails(tmp_path, capsys):
    canvas = Canvas("bare", KIT)
    transistor(canvas, 0, 0)
    path = write(tmp_path, canvas.cell)

    assert check.main([str(path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == f"FAIL {path}: nmos group of 1 at (0.400, 0.000; 0.600, 0.500) um: no closed ptap ring"


@pytest.mark.parametrize("ringed_first", [True, False])
def test_one_group_unringed_fails(tmp_path, ringed_first):
    canvas = Canvas("two", KIT)
    for ringed in (ringed_first, not ringed_first):
        if ringed:
            guard.ptap_ring(canvas, transistor(canvas, 0, 0))
        else:
            transistor(canvas, 10000, 0)

    groups = check.check_file(write(tmp_path, canvas.cell))
    assert [(round(group.box[0], 3), group.reason) for group in groups] == [
        (0.4, ""), (10.4, "no closed ptap ring")]


def test_unringed_transistors_group_by_proximity(tmp_path):
    canvas = Canvas("loose", KIT)
    for x in (0, 1500, 20000):
        transistor(canvas, x, 0)

    groups = check.check_file(write(tmp_path, canvas.cell))
    assert [group.count for group in groups] == [2, 1]


def test_ring_without_contacts_fails(tmp_path):
    canvas = Canvas("bare", KIT)
    guard.ptap_ring(canvas, transistor(canvas, 0, 0))
    canvas.cell.remove(*[p for p in canvas.cell.polygons if (p.layer, p.datatype) == KIT.LAYERS["Cont"]])

    assert failures(write(tmp_path, canvas.cell)) == [
        "no closed ptap ring: the ptap ring around it has no Cont under Metal1"]


# ---------------------------------------------------------------------------
# Files that cannot be checked
# ---------------------------------------------------------------------------
def good_gds(tmp_path):
    canvas = Canvas("good", KIT)
    guard.ptap_ring(canvas, transistor(canvas, 0, 0))
    return write(tmp_path, canvas.cell, name="good")


def missing(tmp_path):
    return tmp_path / "missing.gds"


def garbled(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    return path


def truncated(tmp_path):
    data = good_gds(tmp_path).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(data[: len(data) // 2])
    return path


def two_tops(tmp_path):
    one, two = Canvas("one", KIT), Canvas("two", KIT)
    transistor(one, 0, 0)
    transistor(two, 0, 0)
    return write(tmp_path, one.cell, two.cell)


def no_top(tmp_path):
    return write(tmp_path)


def no_transistor(tmp_path):
    canvas = Canvas("ring", KIT)
    guard.ptap_ring(canvas, (0, 0, 2000, 2000))
    return write(tmp_path, canvas.cell)


@pytest.mark.parametrize("make, field", [
    (missing,       "file: missing"),
    (garbled,       "file: not a GDS stream"),
    (truncated,     "gds: not readable (Unexpected end-of-file"),
    (two_tops,      "top cell: 2 found (one, two)"),
    (no_top,        "top cell: 0 found"),
    (no_transistor, "transistors: none found"),
])
def test_file_that_cannot_be_checked_fails(tmp_path, capsys, make, field):
    path = make(tmp_path)
    with pytest.raises(DryloError) as error:
        check.check_file(path)
    assert "\n" not in str(error.value)
    assert str(error.value).startswith(f"{path}: {field}")

    assert check.main([str(good_gds(tmp_path)), str(path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1].startswith(f"FAIL {path}: {field}")


def test_no_paths_fails():
    with pytest.raises(DryloError):
        check.main([])


# ---------------------------------------------------------------------------
# Built cells
# ---------------------------------------------------------------------------
def test_built_cells_pass(klayout_ready, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("KLAYOUT_PATH", str(KLAYOUT_PATH))
    names = ["pair_s", "mirror_s"]
    cells.build(ROOT / "designs" / "cells.json", tmp_path / "build", tmp_path / "netlists",
                only=names, log=lambda line: None)

    paths = [str(cells.gds_path(tmp_path / "build", name)) for name in names]
    assert check.main(paths) == 0
    assert capsys.readouterr().out.count("PASS") == 2

    devices = tmp_path / "build" / "pair_s" / "devices.gds"
    assert failures(devices) == ["no closed ptap ring"]
