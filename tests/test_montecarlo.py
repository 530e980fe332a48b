# ---------------------------------------------------------------------------
# test_montecarlo.py: sampled rows, sample logs and their summary
# ---------------------------------------------------------------------------
import statistics
from pathlib import Path

import pytest

from drylo import cli, montecarlo
from drylo.errors import DryloError

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "mc"


def write_runs(folder, bench, name, values, corner="tt"):
    for number, value in enumerate(values, 1):
        run = folder / bench / f"{corner}_sample_{number}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"Circuit: {bench}\n{name} = {value}\n")
    return folder


def row(name="offset", bound="max", limit=2.0, statistic="sigma"):
    return montecarlo.Sampled(name, "offset.vos_mv", bound, limit, "mV", statistic, 3, True)


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------
def test_rows_of_the_tia_ota_configuration():
    rows = montecarlo.sampled_rows(ROOT / "signoff" / "tia_ota.toml")
    assert [(row.name, row.figure, row.bound, row.limit, row.statistic, row.samples) for row in rows] == [
        ("offset",            "offset.vos_mv",    "max", 2.0,  "sigma", 30),
        ("psrr_vdd_mismatch", "psrr.psrr_vdd_db", "min", 50.0, None,    30),
        ("psrr_vss_mismatch", "psrr.psrr_vss_db", "min", 50.0, None,    30),
    ]
    assert [row.stretch for row in rows] == [True, True, True]


def test_rows_without_samples_are_left_out():
    assert [row.name for row in montecarlo.sampled_rows(CASES / "two_rows.toml")] == ["offset", "psrr_vdd_mismatch"]


@pytest.mark.parametrize("case, message", [
    ("missing.toml",              "missing.toml: file: missing; expected a sign-off configuration"),
    ("garbled.toml",              "garbled.toml: toml: not readable"),
    ("one_sample.toml",           "spec offset.samples: 1; expected a whole number of 2 or more"),
    ("statistic_unknown.toml",    "spec offset.statistic: 'median'; expected one of sigma"),
    ("figure_without_bench.toml", "spec offset.figure: 'vos_mv'; expected BENCH.NAME"),
    ("no_samples.toml",           "spec: no row names samples; expected at least one mismatch row"),
])
def test_bad_configuration_ends_with_one_line(case, message):
    with pytest.raises(DryloError) as caught:
        montecarlo.sampled_rows(CASES / case)
    assert message in str(caught.value)
    assert "\n" not in str(caught.value)


# ---------------------------------------------------------------------------
# Sample logs
# ---------------------------------------------------------------------------
def test_samples_read_by_number(tmp_path):
    write_runs(tmp_path, "offset", "vos_mv", [1.5, -0.25, 3.0])
    assert montecarlo.read_samples(tmp_path, "offset.vos_mv", 3) == {1: 1.5, 2: -0.25, 3: 3.0}


def test_missing_sample_is_an_error(tmp_path):
    write_runs(tmp_path, "offset", "vos_mv", [1.5, -0.25])
    with pytest.raises(DryloError, match="tt samples: 2 runs; expected samples 1 to 3"):
        montecarlo.read_samples(tmp_path, "offset.vos_mv", 3)


def test_missing_bench_folder_is_an_error(tmp_path):
    with pytest.raises(DryloError, match="tt samples: 0 runs; expected samples 1 to 3"):
        montecarlo.read_samples(tmp_path, "offset.vos_mv", 3)


@pytest.mark.parametrize("text, message", [
    ("Circuit: offset\n",                    "vos_mv: printed 0 times; expected once"),
    ("vos_mv = 1.0\nvos_mv = 2.0\n",         "vos_mv: printed 2 times; expected once"),
    ("vos_mv = nan\n",                       "vos_mv: 'nan'; expected a number"),
    ("vos_mv = 1.0e\n",                      "vos_mv: '1.0e'; expected a number"),
])
def test_garbled_sample_log_is_an_error(tmp_path, text, message):
    write_runs(tmp_path, "offset", "vos_mv", [1.0, 2.0, 3.0])
    (tmp_path / "offset" / "tt_sample_2" / "run.log").write_text(text)
    with pytest.raises(DryloError) as caught:
        montecarlo.read_samples(tmp_path, "offset.vos_mv", 3)
    assert message in str(caught.value) and "tt_sample_2" in str(caught.value)


def test_sample_without_log_is_an_error(tmp_path):
    write_runs(tmp_path, "offset", "vos_mv", [1.0, 2.0, 3.0])
    (tmp_path / "offset" / "tt_sample_3" / "run.log").unlink()
    with pytest.raises(DryloError, match="file: missing; expected the run of sample 3"):
        montecarlo.read_samples(tmp_path, "offset.vos_mv", 3)


# ---------------------------------------------------------------------------
# Summary
# ---------------------------------------------------------------------------
def values_of_sigma(sigma):
    """Three samples about zero whose sample sigma is `sigma`."""
    return {1: -sigma, 2: 0.0, 3: sigma}


@pytest.mark.parametrize("sigma, meets", [(1.999, True), (2.001, False)])
def test_sigma_just_either_side_of_its_limit(sigma, meets):
    summary = montecarlo.summarise(row(), values_of_sigma(sigma))
    assert summary.sigma == pytest.approx(sigma)
    assert summary.judged == pytest.approx(sigma)
    assert summary.meets is meets


@pytest.mark.parametrize("worst, meets", [(50.001, True), (49.999, False)])
def test_each_sample_row_just_either_side_of_its_limit(worst, meets):
    summary = montecarlo.summarise(row("psrr_vdd_mismatch", "min", 50.0, None), {1: 70.0, 2: worst, 3: 80.0})
    assert summary.judged == worst
    assert summary.worst_sample == 2
    assert summary.meets is meets


@pytest.mark.parametrize("values, sample", [({1: 55.0, 2: 70.0, 3: 90.0}, 1), ({1: 90.0, 2: 70.0, 3: 55.0}, 3)])
def test_least_sample_is_worst_for_a_min_row(values, sample):
    summary = montecarlo.summarise(row("psrr_vdd_mismatch", "min", 50.0, None), values)
    assert (summary.worst_sample, summary.worst) == (sample, 55.0)


@pytest.mark.parametrize("values, sample", [({1: 1.0, 2: 0.5, 3: 3.0}, 3), ({1: 3.0, 2: 0.5, 3: 1.0}, 1)])
def test_greatest_sample_is_worst_for_a_max_row(values, sample):
    summary = montecarlo.summarise(row("noise", "max", 15.0, None), values)
    assert (summary.worst_sample, summary.worst) == (sample, 3.0)


@pytest.mark.parametrize("values, sample", [({1: -3.0, 2: 0.5, 3: 1.0, 4: 1.5}, 1),
                                            ({1: 1.5, 2: 0.5, 3: 1.0, 4: -3.0}, 4)])
def test_sample_farthest_from_the_mean_is_worst_for_a_statistic(values, sample):
    summary = montecarlo.summarise(row(), values)
    assert summary.worst_sample == sample
    assert summary.sigma == pytest.approx(statistics.stdev(values.values()))


def test_one_sample_takes_no_sigma():
    with pytest.raises(DryloError, match="offset: samples: 1; expected 2 or more"):
        montecarlo.summarise(row(), {1: 1.0})


def test_summary_prints_each_row():
    summaries = [montecarlo.summarise(row(), values_of_sigma(1.5)),
                 montecarlo.summarise(row("psrr_vdd_mismatch", "min", 50.0, None), {1: 49.0, 2: 60.0, 3: 70.0})]
    lines = montecarlo.format_summary(summaries).splitlines()
    assert lines[0].split()[:4] == ["row", "figure", "samples", "mean"]
    assert lines[1].split()[0] == "offset" and lines[1].endswith("met, stretch (sigma)")
    assert lines[2].split()[0] == "psrr_vdd_mismatch" and lines[2].endswith("unmet, stretch (each)")


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("options, message", [
    (["--samples", "1"], "drylo: mc: --samples: 1; expected a whole number of 2 or more\n"),
    (["--jobs", "-1"],   "drylo: mc: --jobs: -1; expected a worker count of 1 or more\n"),
])
def test_bad_option_ends_with_one_line(capsys, options, message):
    assert cli.main(["mc", *options]) == 1
    assert capsys.readouterr().err == message


def test_signoff_missing_is_an_error(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert cli.main(["mc", "--config", str(CASES / "two_rows.toml"), "--out", str(tmp_path / "mc")]) == 1
    assert capsys.readouterr().err == "drylo: signoff: PATH: not found; expected the sign-off command\n"
