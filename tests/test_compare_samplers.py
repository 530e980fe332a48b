# ---------------------------------------------------------------------------
# test_compare_samplers.py: the table of the samplers' comparison
# ---------------------------------------------------------------------------
import json

import pytest

from tests.cases.sizer import compare_samplers


def run(sampler, round_number, warm, area, first, closest):
    return {"sampler": sampler, "round": round_number, "warm": warm, "repaired": True, "trials": 100,
            "seconds": 190.4, "first_feasible": first, "best_area_um2": area, "best_trial": first,
            "closest_trial": 7, "closest_violation": closest}


def written(folder, runs):
    for entry in runs:
        name = f"{entry['sampler']}-round{entry['round']}-warm{entry['warm']}"
        (folder / f"{name}.json").write_text(json.dumps(entry))


@pytest.mark.parametrize("order", ["gp first", "tpe first"])
def test_rows_in_order_of_sampler_round_and_warm_start(tmp_path, order):
    runs = [run("gp", 1, 0, None, None, 0.2), run("tpe", 2, 20, 7001.4, 12, 0.0), run("tpe", 1, 0, 8000.0, 40, 0.0)]
    written(tmp_path, runs if order == "gp first" else list(reversed(runs)))
    lines = compare_samplers.table(tmp_path).splitlines()
    assert [line.split(" | ")[0:3] for line in lines[2:]] == [["| tpe", "1", "repaired hand record"],
                                                              ["| tpe", "2", "warm, 20 trials of round 1"],
                                                              ["| gp", "1", "repaired hand record"]]
    assert "| 190 s | 40 | 8000 um2 | 40 | 0.0000 | 7 |" in lines[2]
    assert "| none | none |  | 0.2000 | 7 |" in lines[4]


def test_garbled_run_file_fails(tmp_path):
    (tmp_path / "tpe-round1-warm0.json").write_text("{not json")
    with pytest.raises(json.JSONDecodeError):
        compare_samplers.table(tmp_path)


def test_run_file_without_a_field_fails(tmp_path):
    entry = run("tpe", 1, 0, None, None, 0.2)
    del entry["closest_violation"]
    written(tmp_path, [entry])
    with pytest.raises(KeyError):
        compare_samplers.table(tmp_path)
