# ---------------------------------------------------------------------------
# test_sizer.py: the Optuna sizer on a closed-form stand-in topology
# ---------------------------------------------------------------------------
import json
import math
import os
import sys
from pathlib import Path

import optuna
import pytest

from drylo import cli, optimize, topologies
from drylo.errors import DryloError
from tests.cases.sizer import stand_in

ROOT        = Path(__file__).resolve().parents[1]
CASES       = ROOT / "tests" / "cases" / "sizer"
LIMITS      = CASES / "stand_in.limits.toml"
CONFIG      = CASES / "stand_in.toml"
RECORD      = CASES / "stand_in.json"
UNREACHABLE = CASES / "unreachable.limits.toml"
GARBLED     = CASES / "garbled.limits.toml"
VALUES      = CASES / "values.csv"
TIA_LIMITS  = ROOT / "signoff" / "tia_ota.limits.toml"
TIA_CONFIG  = ROOT / "signoff" / "tia_ota.toml"
TABLES      = {corner: {"nmos": None, "pmos": None} for corner, *_ in stand_in.SIZING_CORNERS}
TRIALS      = 40


@pytest.fixture(autouse=True)
def stand_in_area(monkeypatch):
    monkeypatch.setattr(optimize, "area", lambda topology, record: stand_in.area(record))


def size(build, limits=LIMITS, trials=TRIALS, seed=1, storage=None):
    return optimize.size(stand_in, record=RECORD, limits=limits, config=CONFIG, tables=TABLES, trials=trials,
                         seed=seed, rounds=0, build=build, storage=storage, command="test")


def stored_trials(build, seed=1):
    backend = optuna.storages.journal.JournalFileBackend(str(optimize.journal_path(build, stand_in.NAME)))
    study = optuna.load_study(study_name=f"stand_in-seed{seed}-round1",
                              storage=optuna.storages.journal.JournalStorage(backend))
    return study.get_trials(deepcopy=False)


def predicted(figures, headroom=0.2, startup=5.0):
    return {"figures": figures, "headroom_v": {"input": headroom}, "startup_ua": {"low": startup, "high": startup}}


# Figures of the tia_ota rows, each met with room to spare
MET = {
    "loopgain.a0_db":   70.0,
    "loopgain.gbw_mhz": 200.0,
    "loopgain.pm_deg":  70.0,
    "cmfb.pm_deg":      70.0,
    "cmfb.cm_return":   0.2,
    "noise.vn_1mhz_nv": 10.0,
    "dc.idd_ma":        1.0,
}


# ---------------------------------------------------------------------------
# Rows and margins
# ---------------------------------------------------------------------------
def test_binding_rows_of_tia_ota():
    specification = optimize.read_specification(TIA_LIMITS, TIA_CONFIG, "tia_ota")
    names = [row.name for row in specification.rows]
    assert names == ["a0", "gbw", "pm", "noise", "idd", "area", "cmfb_stable", "cmfb_pm", "cm_return"]
    assert specification.figures["loopgain_sweep"] == "loopgain.sweep_ratio"


# Each case lies just past a row's target and just inside it, in the row's unit.
MARGINS = [
    # row           figure                  past      inside    target
    ("a0",          "loopgain.a0_db",       55.49,    55.51,    55.5),
    ("gbw",         "loopgain.gbw_mhz",     109.99,   110.01,   110.0),
    ("pm",          "loopgain.pm_deg",      57.99,    58.01,    58.0),
    ("noise",       "noise.vn_1mhz_nv",     14.26,    14.24,    14.25),
    ("idd",         "dc.idd_ma",            1.4701,   1.4699,   1.47),
    ("cmfb_pm",     "cmfb.pm_deg",          52.99,    53.01,    53.0),
    ("cmfb_stable", "cmfb.pm_deg",          -0.01,    0.01,     0.0),
    ("cm_return",   "cmfb.cm_return",       0.501,    0.499,    0.5),
]


@pytest.mark.parametrize("row, figure, past, inside, target", MARGINS, ids=[case[0] for case in MARGINS])
def test_margin(row, figure, past, inside, target):
    rows = optimize.read_specification(TIA_LIMITS, TIA_CONFIG, "tia_ota").rows
    for value, met in ((past, False), (inside, True)):
        outputs = {"tt": predicted(dict(MET, **{figure: value}))}
        _, constraints, _ = optimize.judge(rows, outputs, {}, 3000.0, "tia_ota.area_um2")
        assert constraints[row] == pytest.approx(-abs(value - target) if met else abs(value - target), abs=1e-9)
        assert (constraints[row] <= 0) == met


def test_area_row():
    rows = optimize.read_specification(TIA_LIMITS, TIA_CONFIG, "tia_ota").rows
    outputs = {"tt": predicted(MET)}
    for area, short in ((10000.5, 0.5), (9999.5, -0.5)):
        _, constraints, worst = optimize.judge(rows, outputs, {}, area, "tia_ota.area_um2")
        assert constraints["area"] == pytest.approx(short)
        assert worst["area"] == "layout"


@pytest.mark.parametrize("order", ["low first", "high first"])
def test_worst_corner(order):
    rows = optimize.read_specification(TIA_LIMITS, TIA_CONFIG, "tia_ota").rows
    corners = {
        "low":  predicted(dict(MET, **{"loopgain.a0_db": 56.0, "dc.idd_ma": 0.9}), headroom=0.05, startup=2.0),
        "high": predicted(dict(MET, **{"loopgain.a0_db": 60.0, "dc.idd_ma": 1.4}), headroom=0.3, startup=9.0),
    }
    names = ["low", "high"] if order == "low first" else ["high", "low"]
    outputs = {name: corners[name] for name in names}
    _, constraints, worst = optimize.judge(rows, outputs, {}, 3000.0, "tia_ota.area_um2")
    assert (worst["a0"], constraints["a0"]) == ("low", pytest.approx(55.5 - 56.0))
    assert (worst["idd"], constraints["idd"]) == ("high", pytest.approx(1.4 - 1.47))
    assert (worst["headroom"], constraints["headroom"]) == ("low input", pytest.approx(-0.05))
    assert (worst["startup"], constraints["startup"]) == ("low low", pytest.approx(-2.0))


# Each item just past and just inside its margin: a stack's 30 mV, and an item
# that the topology holds to 0.
HEADROOM_MARGINS = [
    # item       past       inside    margin
    ("input",   0.0299,    0.0301,   0.03),
    ("window", -0.0001,    0.0001,   0.0),
]


def margin_of(item):
    return {"window": 0.0}.get(item, optimize.HEADROOM_MARGIN_V)


@pytest.mark.parametrize("item, past, inside, margin", HEADROOM_MARGINS, ids=[case[0] for case in HEADROOM_MARGINS])
def test_headroom_margin(item, past, inside, margin):
    rows = optimize.read_specification(TIA_LIMITS, TIA_CONFIG, "tia_ota").rows
    for value, met in ((past, False), (inside, True)):
        outputs = {"tt": dict(predicted(MET), headroom_v={item: value, "other": 0.5})}
        _, constraints, worst = optimize.judge(rows, outputs, {}, 3000.0, "tia_ota.area_um2", margin_of)
        assert constraints["headroom"] == pytest.approx(margin - value, abs=1e-12)
        assert (constraints["headroom"] <= 0) == met
        assert worst["headroom"] == f"tt {item}"
        scaled = optimize.sampled(constraints, {"tt": outputs["tt"]["headroom_v"]}, optimize.scales(rows), margin_of)
        assert scaled["headroom"] == pytest.approx(0.0 if met else (margin - value) / 0.1, abs=1e-12)


@pytest.mark.parametrize("order", ["window first", "stack first"])
def test_headroom_worst_is_the_item_furthest_inside_its_margin(order):
    """A window at 10 mV is met with room; a stack at 20 mV is 10 mV inside its margin and so the worst."""
    rows = optimize.read_specification(TIA_LIMITS, TIA_CONFIG, "tia_ota").rows
    items = {"window": 0.01, "stack": 0.02}
    names = ["window", "stack"] if order == "window first" else ["stack", "window"]
    outputs = {"tt": dict(predicted(MET), headroom_v={name: items[name] for name in names})}
    _, constraints, worst = optimize.judge(rows, outputs, {}, 3000.0, "tia_ota.area_um2", margin_of)
    assert worst["headroom"] == "tt stack"
    assert constraints["headroom"] == pytest.approx(0.01)


def test_tia_ota_margins():
    margin = optimize.headroom_margins(topologies.get_topology("tia_ota", "test"))
    assert margin("cmfb_window") == 0.0
    assert margin("tail") == margin("cascode_p") == 0.03


@pytest.mark.parametrize("order", ["short first", "short last"])
def test_sampled_headroom_sums_every_short_stack(order):
    rows = optimize.read_specification(TIA_LIMITS, TIA_CONFIG, "tia_ota").rows
    scale = optimize.scales(rows)
    corners = {
        "cold": {"tail": -0.02, "sink": 0.04, "cascode_p": 0.1},
        "hot":  {"tail": 0.03, "sink": -0.01, "cascode_p": 0.2},
    }
    names = ["cold", "hot"] if order == "short first" else ["hot", "cold"]
    headroom = {name: corners[name] for name in names}
    constraints = {"a0": 0.5, "headroom": 0.02}
    values = optimize.sampled(constraints, headroom, scale)

    # Each stack at its worst corner: tail 20 mV short, sink 10 mV short, over 100 mV
    assert values["headroom"] == pytest.approx(0.3)
    assert values["a0"] == pytest.approx(0.5 / 55)


def test_sampled_headroom_met_is_zero():
    scale = optimize.scales(())
    values = optimize.sampled({"headroom": -0.001}, {"tt": {"tail": 0.001, "sink": 0.2}}, scale)
    assert values["headroom"] == 0.0
    values = optimize.sampled({"headroom": 0.001}, {"tt": {"tail": -0.001, "sink": 0.2}}, scale)
    assert values["headroom"] == pytest.approx(0.01)


def test_corrections_applied():
    rows = optimize.read_specification(TIA_LIMITS, TIA_CONFIG, "tia_ota").rows
    outputs = {"tt": predicted(MET)}
    figures, constraints, _ = optimize.judge(rows, outputs, {"loopgain.gbw_mhz": 0.5}, 3000.0, "tia_ota.area_um2")
    assert figures["tt"]["loopgain.gbw_mhz"] == 100.0
    assert figures["tt"]["loopgain.a0_db"] == 70.0
    assert constraints["gbw"] == pytest.approx(10.0)


def test_corrections_applied_in_study(tmp_path):
    specification = optimize.read_specification(LIMITS, CONFIG, stand_in.NAME)
    start = stand_in.start_values(stand_in.load(RECORD), TABLES)
    trials = optimize.run_study(stand_in, TABLES, specification, {"loopgain.gbw_mhz": 0.5}, start,
                                stand_in.VARIABLES, seed=1, trials=10, storage=None, study_name="corrected")
    trial = trials[0]
    for corner, figures in trial.user_attrs["predictions"].items():
        assert trial.user_attrs["figures"][corner]["loopgain.gbw_mhz"] == figures["loopgain.gbw_mhz"] * 0.5
    assert trial.constraints["gbw"] > 0


# ---------------------------------------------------------------------------
# Study
# ---------------------------------------------------------------------------
def test_off_grid_trial_infeasible_and_study_goes_on(tmp_path):
    record = size(tmp_path)
    trials = stored_trials(tmp_path)
    off = [trial for trial in trials if "off_grid" in trial.user_attrs]
    assert off, "no trial of the stand-in went off the grid"
    for trial in off:
        assert trial.state == optuna.trial.TrialState.COMPLETE
        assert trial.constraints["off_grid"] == trial.user_attrs["off_grid"]["distance"] > 0
        assert trial.user_attrs["off_grid"]["axis"] in ("vgs_v", "l_um")
        others = {name: value for name, value in trial.user_attrs["constraints"].items() if name != "off_grid"}
        assert set(others.values()) == {optimize.UNREACHED}
        assert len(trial.constraints) == len(trials[0].constraints)
    assert len(trials) == TRIALS
    assert min(trial.number for trial in off) < TRIALS - 1
    assert record["sizing"]["area_um2"] > 0


def test_same_seed_same_record(tmp_path):
    first = size(tmp_path / "first")
    second = size(tmp_path / "second")
    assert optimize.format_record(first) == optimize.format_record(second)
    assert [trial.params for trial in stored_trials(tmp_path / "first")] == \
           [trial.params for trial in stored_trials(tmp_path / "second")]
    other = size(tmp_path / "other", seed=2)
    assert [trial.params for trial in stored_trials(tmp_path / "other", seed=2)] != \
           [trial.params for trial in stored_trials(tmp_path / "first")]
    assert first["sizing"]["area_um2"] < stand_in.area(stand_in.load(RECORD)), "the study found nothing better"
    assert other["sizing"]["seed"] == 2


def test_resume_reuses_the_finished_study(tmp_path):
    first = size(tmp_path)
    stored = [trial.params for trial in stored_trials(tmp_path)]
    again = optimize.size(stand_in, record=RECORD, limits=LIMITS, config=CONFIG, tables=TABLES, trials=TRIALS,
                          seed=1, rounds=0, build=tmp_path, command="test", resume=True)
    assert [trial.params for trial in stored_trials(tmp_path)] == stored
    assert optimize.format_record(again) == optimize.format_record(first)


def test_resume_replaces_a_round_of_other_inputs(tmp_path):
    size(tmp_path)
    again = optimize.size(stand_in, record=RECORD, limits=LIMITS, config=CONFIG, tables=TABLES, trials=TRIALS + 5,
                          seed=1, rounds=0, build=tmp_path, command="test", resume=True)
    assert len(stored_trials(tmp_path)) == TRIALS + 5
    assert again["sizing"]["trials"] == TRIALS + 5


def test_start_values_are_the_first_trial(tmp_path):
    size(tmp_path)
    first = stored_trials(tmp_path)[0]
    assert first.params == {"w_um": 60.0, "l_um": 0.8, "i_ua": 240}
    assert isinstance(first.params["i_ua"], int)


def test_journal_under_the_given_folder(tmp_path):
    size(tmp_path / "elsewhere")
    journal = tmp_path / "elsewhere" / "sizer" / "stand_in.journal"
    assert journal.is_file()
    assert "stand_in-seed1-round1" in journal.read_text()


def test_sizing_table(tmp_path):
    record = size(tmp_path)
    sizing = record["sizing"]
    assert list(sizing) == ["command", "sampler", "warm", "jobs", "seed", "trials", "warm_trials", "start", "rounds",
                            "area_um2"]
    assert (sizing["sampler"], sizing["warm"], sizing["jobs"], sizing["seed"], sizing["trials"],
            sizing["warm_trials"]) == ("tpe", 0, optimize.SIZER_JOBS, 1, TRIALS, TRIALS)
    assert sizing["start"]["violation"] == 0
    (entry,) = sizing["rounds"]
    assert list(entry) == ["round", "corrections", "predictions", "constraints", "simulations"]
    assert entry["simulations"] is None
    assert set(entry["predictions"]) == {corner for corner, *_ in stand_in.SIZING_CORNERS}
    assert sizing["area_um2"] == pytest.approx(stand_in.area(record))
    assert all(value <= 0 for value in entry["constraints"].values())


def test_shared_database(tmp_path):
    url = f"sqlite:///{tmp_path / 'study.db'}"
    first = size(tmp_path / "first", trials=12, storage=url)
    second = size(tmp_path / "second", trials=12, storage=url)
    assert first == second
    study = optuna.load_study(study_name="stand_in-seed1-round1", storage=url)
    assert len(study.trials) == 12
    with pytest.raises(DryloError, match="inputs: the stored study was made from another"):
        size(tmp_path / "third", trials=20, storage=url)


@pytest.mark.parametrize("fault, message", [
    ("raise", "stand_in.predict: trial 1: ZeroDivisionError: float division by zero; expected a result"),
    ("nan",   "stand_in.predict: figures.loopgain.gbw_mhz at tt, trial 1: nan; expected a finite number"),
])
def test_error_of_topology_stops_the_study(tmp_path, monkeypatch, fault, message):
    predict = stand_in.predict

    def broken(record, tables, corner, vdd):
        output = predict(record, tables, corner, vdd)
        if record["values"]["w_um"] != 60 and fault == "raise":
            raise ZeroDivisionError("float division by zero")
        if record["values"]["w_um"] != 60:
            output["figures"]["loopgain.gbw_mhz"] = float("nan")
        return output

    monkeypatch.setattr(stand_in, "predict", broken)
    with pytest.raises(DryloError) as caught:
        size(tmp_path)
    assert str(caught.value).startswith(message)
    assert len(stored_trials(tmp_path)) == 2


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------
def command(tmp_path, *options):
    return cli.main(["size", "stand_in", "--trials", "20", "--rounds", "0", "--record", str(RECORD),
                     "--config", str(CONFIG), "--out", str(tmp_path / "out.json"), "--build", str(tmp_path / "build"),
                     *options])


@pytest.fixture
def registered(monkeypatch):
    monkeypatch.setitem(topologies.TOPOLOGIES, stand_in.NAME, stand_in)
    monkeypatch.setattr(optimize, "open_tables", lambda folder, corners: TABLES)


def test_no_feasible_trial(tmp_path, registered, capsys):
    assert command(tmp_path, "--limits", str(UNREACHABLE)) == 1
    errors = capsys.readouterr().err.splitlines()
    assert errors[-1].startswith("drylo: ")
    assert "round1: no feasible trial of 20" in errors[-1]
    table = errors[errors.index(next(line for line in errors if "the closest is trial" in line)):]
    assert any(line.split()[0] == "a0" and line.split()[-1] in dict.fromkeys(TABLES) for line in table[2:-1])
    assert not (tmp_path / "out.json").exists()


@pytest.mark.parametrize("case, message", [
    ("missing", "file: missing; expected the [[spec]] rows of the block"),
    ("garbled", "toml: not readable (Illegal character"),
])
def test_bad_limits_end_with_one_line(tmp_path, registered, capsys, case, message):
    limits = tmp_path / "nothing.toml" if case == "missing" else GARBLED
    assert command(tmp_path, "--limits", str(limits)) == 1
    captured = capsys.readouterr()
    assert captured.err.count("\n") == 1
    assert captured.err.startswith(f"drylo: {limits}: {message}")
    assert not (tmp_path / "build").exists()


def test_unknown_topology(capsys):
    assert cli.main(["size", "nosuch"]) == 1
    assert capsys.readouterr().err == ("drylo: size: topology: 'nosuch' is not a known topology; "
                                       "expected one of tia_ota\n")


def test_bad_trial_count(tmp_path, registered, capsys):
    assert command(tmp_path, "--limits", str(LIMITS), "--trials", "0") == 1
    assert capsys.readouterr().err == "drylo: size: --trials: 0; expected a whole number of 1 or more\n"


# ---------------------------------------------------------------------------
# Verification
# ---------------------------------------------------------------------------
def test_simulated_values_and_corrections():
    specification = optimize.read_specification(TIA_LIMITS, TIA_CONFIG, "tia_ota")
    simulations = optimize.read_values(VALUES, specification)
    assert simulations["ss_1v08_85c"]["loopgain.gbw_mhz"] == 114.1988
    assert simulations["tt"]["cmfb.pm_deg"] == 52.7802
    assert simulations["ss_1v08_85c"]["noise.vn_1mhz_nv"] == 12.932674818

    # Each ratio at the corner where the simulated figure is worst for its row:
    # gbw least at ss_1v08_85c, pm least and idd greatest at ff_1v32_m20c.
    predictions = {corner: {figure: 2 * value for figure, value in figures.items()}
                   for corner, figures in simulations.items()}
    predictions["ss_1v08_85c"]["loopgain.gbw_mhz"] = 114.1988 / 0.8
    predictions["ff_1v32_m20c"]["loopgain.pm_deg"] = 57.6364 + 10
    predictions["ff_1v32_m20c"]["loopgain.gbw_mhz"] = 300.0
    predictions["ff_1v32_m20c"]["cmfb.ugf_mhz"] = 100.0
    predictions["ff_1v32_m20c"]["dc.idd_ma"] = 1.1099463101 / 1.1
    predictions["ss_1v08_85c"]["noise.vn_1mhz_nv"] = 12.932674818 / 1.2
    factors = optimize.corrections_from(specification.rows, simulations, predictions)
    assert factors["loopgain.gbw_mhz"] == pytest.approx(0.8)

    # 10 deg of excess phase at a 300 MHz crossing is a pole at 300/tan(10 deg) MHz.
    assert factors["loopgain.pm_deg.excess_pole_mhz"] == pytest.approx(300 / math.tan(math.radians(10)))
    assert "loopgain.pm_deg" not in factors
    # cmfb margin predicted at twice the simulated: 46.979 deg too high at 100 MHz
    assert factors["cmfb.pm_deg.excess_pole_mhz"] == pytest.approx(100 / math.tan(math.radians(46.979)))
    assert factors["dc.idd_ma"] == pytest.approx(1.1)
    assert factors["loopgain.a0_db"] == pytest.approx(0.5)
    # noise greatest at ss_1v08_85c, predicted 1.2 times low there
    assert factors["noise.vn_1mhz_nv"] == pytest.approx(1.2)
    assert [miss[0] for miss in optimize.simulated_misses(specification.rows, simulations)] == ["pm", "cmfb_pm"]


def test_simulation_without_a_figure_is_an_error():
    specification = optimize.read_specification(TIA_LIMITS, TIA_CONFIG, "tia_ota")
    with pytest.raises(DryloError, match="idd at ss_1v08_85c: no value; expected dc.idd_ma"):
        optimize.read_values(CASES / "values_without_idd.csv", specification)


@pytest.mark.parametrize("outcome, message", [
    ("fail", "signoff sim: exit 2: SIGNOFF ERROR: bench loopgain: ngspice stopped at tt"),
    ("pass", "values.csv: file: missing; expected the values that signoff sim leaves"),
])
def test_signoff_that_fails_or_leaves_nothing(tmp_path, monkeypatch, outcome, message):
    monkeypatch.setenv("PATH", f"{CASES / 'bin'}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIZER_SIGNOFF", outcome)
    monkeypatch.chdir(ROOT)
    specification = optimize.read_specification(TIA_LIMITS, TIA_CONFIG, "tia_ota")
    with pytest.raises(DryloError) as caught:
        values = optimize.simulate(topologies.get_topology("tia_ota"), ROOT / "designs" / "tia_ota.json", tmp_path, TIA_CONFIG)
        optimize.read_values(values, specification)
    assert message in str(caught.value)
    assert "\n" not in str(caught.value)


def test_record_layout_matches_the_hand_record():
    text = (ROOT / "designs" / "tia_ota.json").read_text()
    assert optimize.format_record(json.loads(text)) == text


def test_excess_pole_corrects_each_corner_at_its_own_crossing():
    figures = {"loopgain.pm_deg": 70.0, "loopgain.gbw_mhz": 100.0, "cmfb.pm_deg": 60.0, "cmfb.ugf_mhz": 50.0,
               "loopgain.a0_db": 60.0}
    corrections = {"loopgain.pm_deg.excess_pole_mhz": 100.0, "cmfb.pm_deg.excess_pole_mhz": None,
                   "loopgain.a0_db": 1.1}
    result = optimize.corrected(figures, corrections)
    assert result["loopgain.pm_deg"] == pytest.approx(70.0 - 45.0)
    assert result["cmfb.pm_deg"] == 60.0
    assert result["loopgain.a0_db"] == pytest.approx(66.0)
    faster = optimize.corrected(dict(figures, **{"loopgain.gbw_mhz": 300.0}), corrections)
    assert faster["loopgain.pm_deg"] == pytest.approx(70.0 - math.degrees(math.atan(3.0)))


def test_margin_predicted_low_takes_no_excess_pole():
    specification = optimize.read_specification(TIA_LIMITS, TIA_CONFIG, "tia_ota")
    simulations = optimize.read_values(VALUES, specification)
    predictions = {corner: dict(figures, **{"cmfb.ugf_mhz": 80.0}) for corner, figures in simulations.items()}
    predictions["ff_1v32_m20c"]["loopgain.pm_deg"] = 57.6364 - 1
    factors = optimize.corrections_from(specification.rows, simulations, predictions)
    assert factors["loopgain.pm_deg.excess_pole_mhz"] is None


def test_negative_simulated_phase_margin_ends_with_one_line():
    specification = optimize.read_specification(TIA_LIMITS, TIA_CONFIG, "tia_ota")
    simulations = optimize.read_values(VALUES, specification)
    simulations["ff_1v32_m20c"]["loopgain.pm_deg"] = -10.0
    predictions = {corner: dict(figures) for corner, figures in simulations.items()}
    predictions["ff_1v32_m20c"]["loopgain.pm_deg"] = 60.0
    with pytest.raises(DryloError) as caught:
        optimize.corrections_from(specification.rows, simulations, predictions)
    assert "loopgain.pm_deg" in str(caught.value) and "expected a margin between 0 and 180" in str(caught.value)
    assert "\n" not in str(caught.value)


def test_last_round_keeps_its_misses(tmp_path, registered, monkeypatch, capsys):
    # Every simulated figure as predicted, but the gain-bandwidth 1 MHz short of its target at tt
    def simulated(path, specification, corners=optimize.SIMULATED_CORNERS):
        figures = {figure: 200.0 for figure in optimize.PREDICTED}
        figures.update({"loopgain.gbw_mhz": 109.0, "loopgain.pm_deg": 70.0, "cmfb.pm_deg": 70.0,
                        "cmfb.cm_return": 0.2, "dc.idd_ma": 1.0, "loopgain.a0_db": 70.0, "noise.vn_1mhz_nv": 10.0})
        return {corner: dict(figures) for corner in corners}

    monkeypatch.setattr(optimize, "simulate", lambda topology, record, folder, config: tmp_path / "values.csv")
    monkeypatch.setattr(optimize, "read_values", simulated)

    # The stand-in has no netlist template, so only its record is written.
    monkeypatch.setattr(optimize, "publish",
                        lambda topology, record, out, *paths: Path(out).write_text(optimize.format_record(record)))
    assert command(tmp_path, "--limits", str(LIMITS), "--rounds", "1") == 1
    record = json.loads((tmp_path / "out.json").read_text())
    (entry,) = record["sizing"]["rounds"]
    assert [miss["row"] for miss in entry["misses"]] == ["gbw"]
    assert entry["misses"][0]["corner"] == "tt"
    assert "misses gbw in simulation after the last round" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Starting record brought inside every margin
# ---------------------------------------------------------------------------
SHORT = CASES / "stand_in_short.json"


def stand_in_objective():
    specification = optimize.read_specification(LIMITS, CONFIG, stand_in.NAME)
    return optimize.Objective(stand_in, TABLES, specification.rows, {}, stand_in.VARIABLES)


@pytest.mark.parametrize("jobs", [1, 2])
def test_short_start_is_brought_inside(jobs, capsys):
    objective = stand_in_objective()
    start = stand_in.start_values(stand_in.load(SHORT), TABLES)
    _, _, before = objective.evaluate(start, "start")
    assert optimize.violation(before) > 0
    moved, missed, made = optimize.bring_inside(objective, start, "start", sys.stderr, jobs=jobs)
    assert missed == 0
    assert optimize.violation(objective.evaluate(moved, "start")[2]) == 0
    assert moved["i_ua"] > start["i_ua"]
    assert 1 < made <= optimize.REPAIR_MOST
    assert "start: meets every row and margin after" in capsys.readouterr().err


def test_repair_gives_the_same_start_on_one_and_two_workers():
    objective = stand_in_objective()
    start = stand_in.start_values(stand_in.load(SHORT), TABLES)
    assert optimize.bring_inside(objective, start, "start", sys.stderr, jobs=1) == \
        optimize.bring_inside(objective, start, "start", sys.stderr, jobs=2)


def test_repair_stops_at_its_count_and_says_so(capsys):
    objective = stand_in_objective()
    start = stand_in.start_values(stand_in.load(SHORT), TABLES)
    moved, missed, made = optimize.bring_inside(objective, start, "start", sys.stderr, most=3)
    assert missed > 0 and made <= 3
    assert "start: still misses by" in capsys.readouterr().err


def test_feasible_start_is_kept_as_it_is():
    objective = stand_in_objective()
    start = stand_in.start_values(stand_in.load(RECORD), TABLES)
    assert optimize.bring_inside(objective, start, "start", sys.stderr) == (start, 0.0, 1)


@pytest.mark.parametrize("value", [10, 15, 995, 1000])
def test_unit_scale_keeps_a_stepped_variable_on_its_step(value):
    scale = optimize._UnitScale({"i_ua": optuna.distributions.IntDistribution(10, 1000, step=5)})
    units = scale.to_unit({"i_ua": value})
    assert scale.from_unit(units) == {"i_ua": value}
    assert scale.from_unit(units + 0.003)["i_ua"] % 5 == 0


@pytest.mark.parametrize("value", [2.0, 20.0, 200.0])
def test_unit_scale_of_a_logarithmic_variable(value):
    scale = optimize._UnitScale({"w_um": optuna.distributions.FloatDistribution(2, 200, log=True)})
    assert scale.to_unit({"w_um": value})[0] == pytest.approx(math.log10(value / 2) / 2)
    assert scale.from_unit(scale.to_unit({"w_um": value}))["w_um"] == pytest.approx(value)


# ---------------------------------------------------------------------------
# Samplers and warm starts
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("sampler", ["tpe", "nsga2"])
def test_each_sampler_sizes_the_stand_in_and_repeats(tmp_path, sampler):
    """A fixed seed gives the same record twice; the start is trial 0 and the study finds a smaller one."""
    records = [optimize.size(stand_in, record=SHORT, limits=LIMITS, config=CONFIG, tables=TABLES, trials=TRIALS,
                             seed=3, rounds=0, build=tmp_path / str(run), command="test", sampler=sampler)
               for run in range(2)]
    assert records[0] == records[1]
    assert records[0]["sizing"]["sampler"] == sampler
    assert records[0]["sizing"]["start"]["violation"] == 0


def test_batch_of_two_repeats_and_differs_from_one(tmp_path):
    runs = {jobs: optimize.size(stand_in, record=RECORD, limits=LIMITS, config=CONFIG, tables=TABLES, trials=TRIALS,
                                seed=1, rounds=0, build=tmp_path / str(jobs), command="test", jobs=jobs)
            for jobs in (1, 2)}
    again = optimize.size(stand_in, record=RECORD, limits=LIMITS, config=CONFIG, tables=TABLES, trials=TRIALS,
                          seed=1, rounds=0, build=tmp_path / "again", command="test", jobs=2)
    assert again == runs[2]
    assert runs[1]["sizing"]["jobs"] == 1 and runs[2]["sizing"]["jobs"] == 2


def test_unknown_sampler_fails_in_one_line():
    with pytest.raises(DryloError, match="--sampler: cmaes: unknown; expected one of tpe, nsga2, gp"):
        optimize.make_sampler("cmaes", 1)


def test_gp_sampler_without_torch_fails_in_one_line(monkeypatch):
    monkeypatch.setitem(sys.modules, "torch", None)
    with pytest.raises(DryloError, match="--sampler: gp: torch is not installed"):
        optimize.make_sampler("gp", 1)


@pytest.mark.parametrize("order", ["feasible first", "feasible last"])
def test_warm_trials_rank_feasible_by_area_then_the_rest_by_violation(tmp_path, order):
    specification = optimize.read_specification(LIMITS, CONFIG, stand_in.NAME)
    start = stand_in.start_values(stand_in.load(SHORT), TABLES)
    trials = optimize.run_study(stand_in, TABLES, specification, {}, start, stand_in.VARIABLES, seed=1, trials=TRIALS,
                                storage=optimize.open_storage(None, tmp_path, stand_in.NAME)[0], study_name="warm")
    if order == "feasible last":
        trials = list(reversed(trials))
    carried = optimize.carried_trials(trials, optimize.scales(specification.rows), 5)
    feasible = sorted((trial for trial in trials if optimize.feasible(trial)), key=lambda trial: trial.value)
    assert carried[:len(feasible[:5])] == [trial.params for trial in feasible[:5]]
    assert len(carried) == 5


def test_warm_start_enqueues_the_carried_trials_after_the_start(tmp_path):
    specification = optimize.read_specification(LIMITS, CONFIG, stand_in.NAME)
    start = stand_in.start_values(stand_in.load(RECORD), TABLES)
    carried = [{"w_um": 50.0, "l_um": 0.6, "i_ua": 200}, {"w_um": 40.0, "l_um": 0.5, "i_ua": 180}]
    trials = optimize.run_study(stand_in, TABLES, specification, {}, start, stand_in.VARIABLES, seed=1, trials=6,
                                storage=optimize.open_storage(None, tmp_path, stand_in.NAME)[0], study_name="warm",
                                warm=carried)
    ordered = sorted(trials, key=lambda trial: trial.number)
    assert [trial.params for trial in ordered[:3]] == [start, *carried]


@pytest.mark.parametrize("option, value, expected", [
    ("--warm", "51", "--warm: 51; expected 0 to 50 trials"),
    ("--warm-trials", "0", "--warm-trials: 0; expected a whole number of 1 or more"),
    ("--jobs", "0", "--jobs: 0; expected a whole number of 1 or more"),
])
def test_bad_sizer_option_ends_with_one_line(tmp_path, capsys, option, value, expected):
    status = cli.main(["size", "tia_ota", option, value, "--rounds", "0", "--build", str(tmp_path)])
    assert status != 0
    assert expected in capsys.readouterr().err


def test_study_with_no_feasible_trial_polishes_its_closest(tmp_path, monkeypatch, capsys):
    """Every POLISH_EVERY trials with none feasible, the closest trial is repaired and tried next."""
    monkeypatch.setattr(optimize, "POLISH_EVERY", 10)
    specification = optimize.read_specification(UNREACHABLE, CONFIG, stand_in.NAME)
    start = stand_in.start_values(stand_in.load(RECORD), TABLES)
    trials = optimize.run_study(stand_in, TABLES, specification, {}, start, stand_in.VARIABLES, seed=1, trials=25,
                                storage=optimize.open_storage(None, tmp_path, stand_in.NAME)[0], study_name="polish")
    printed = capsys.readouterr().err
    assert "trial 10, closest" in printed and "trial 20, closest" in printed
    assert len(trials) == 25


def test_study_with_a_feasible_trial_is_not_polished(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(optimize, "POLISH_EVERY", 10)
    specification = optimize.read_specification(LIMITS, CONFIG, stand_in.NAME)
    start = stand_in.start_values(stand_in.load(RECORD), TABLES)
    optimize.run_study(stand_in, TABLES, specification, {}, start, stand_in.VARIABLES, seed=1, trials=25,
                       storage=optimize.open_storage(None, tmp_path, stand_in.NAME)[0], study_name="kept")
    assert "closest" not in capsys.readouterr().err
