# ---------------------------------------------------------------------------
# test_thd.py: the THD post script on synthetic waveforms
# ---------------------------------------------------------------------------
import math
import os
import re
import shlex
import subprocess
import tomllib
from pathlib import Path

import numpy
import pytest

from drylo import thd
from drylo.errors import DryloError

ROOT    = Path(__file__).resolve().parents[1]
SIGNOFF = ROOT / "signoff" / "tia_ota.toml"
FIGURE  = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")

# the deck's record
FUNDAMENTAL_HZ = 1e6
PERIODS        = 8
SAMPLES        = 250
START_S        = 2e-6
RECORD_PERIODS = 8
AMPLITUDE_V    = 0.7

# tolerances
LEVEL_DB = 0.1
LINEAR   = 1e-6

# harmonic: (level in dB below the fundamental, phase in rad)
HARMONIC_LEVELS = {2: (-55, 0.3), 3: (-48, -1.1), 5: (-63, 2.0)}


# ---------------------------------------------------------------------------
# Synthetic records
# ---------------------------------------------------------------------------
def record_time(samples=SAMPLES, periods=RECORD_PERIODS, frequency=FUNDAMENTAL_HZ):
    step = 1 / (frequency * samples)
    return START_S + step * numpy.arange(periods * samples + 1)


def sine(time, harmonics=(), frequency=FUNDAMENTAL_HZ, amplitude=AMPLITUDE_V, offset=0.01):
    value = offset + amplitude * numpy.sin(2 * math.pi * frequency * time)
    for k, (level_db, phase) in harmonics:
        value += amplitude * 10 ** (level_db / 20) * numpy.sin(2 * math.pi * k * frequency * time + phase)
    return value


def write(folder, time, value, name="tia_wave.txt", header=" time            vout           "):
    """A record as ngspice's wrdata writes it: a header of names, nine digits."""
    lines = [header] if header is not None else []
    lines += [f" {t:.8e} {v:.8e} " for t, v in zip(time, value)]
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path, periods=PERIODS, fundamental=FUNDAMENTAL_HZ):
    return thd.figures(thd.read_waveform(path), fundamental, periods)


def one_line_failure(capsys, arguments):
    """The message of a command line that must fail with exit 1 and one line."""
    assert thd.main(arguments) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.count("\n") == 1, captured.err
    return captured.err


def command_line(path, periods=PERIODS):
    return ["--fundamental", f"{FUNDAMENTAL_HZ:g}", "--periods", str(periods), str(path)]


def decaying_change(amplitude, time_constant, time):
    """Largest difference of a decaying exponential between the window's first period and its last."""
    first = time[-PERIODS * SAMPLES]
    return amplitude * math.exp(-(first - time[0]) / time_constant) * (
        1 - math.exp(-(PERIODS - 1) / (FUNDAMENTAL_HZ * time_constant)))


# ---------------------------------------------------------------------------
# Closed forms
# ---------------------------------------------------------------------------
def closed_form_thd_db(levels):
    return 10 * math.log10(sum(10 ** (level_db / 10) for level_db, _ in levels.values()))


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def test_known_harmonics_read_their_closed_form(tmp_path):
    time    = record_time(periods=10)
    figures = run(write(tmp_path, time, sine(time, HARMONIC_LEVELS.items())))

    assert figures["thd_db"] == pytest.approx(closed_form_thd_db(HARMONIC_LEVELS), abs=LEVEL_DB)
    assert figures["hd2_db"] == pytest.approx(HARMONIC_LEVELS[2][0], abs=LEVEL_DB)
    assert figures["hd3_db"] == pytest.approx(HARMONIC_LEVELS[3][0], abs=LEVEL_DB)
    assert figures["vout_vppd"] == pytest.approx(2 * AMPLITUDE_V, rel=LINEAR)


# H2 to H9 count, H10 does not
@pytest.mark.parametrize("harmonic, counted", [(9, True), (10, False)])
def test_thd_sums_the_second_to_the_ninth(tmp_path, harmonic, counted):
    levels  = {3: (-60, 0.0), harmonic: (-50, 0.7)}
    time    = record_time()
    figures = run(write(tmp_path, time, sine(time, levels.items())))

    expected = closed_form_thd_db(levels if counted else {3: levels[3]})
    assert abs(closed_form_thd_db(levels) - closed_form_thd_db({3: levels[3]})) > 10 * LEVEL_DB
    assert figures["thd_db"] == pytest.approx(expected, abs=LEVEL_DB)


def test_a_pure_sine_reads_the_floor(tmp_path):
    time    = record_time()
    figures = run(write(tmp_path, time, sine(time)))

    # nine printed digits leave a residue near -200 dB
    assert figures["thd_db"] < -150
    assert figures["vout_vppd"] == pytest.approx(2 * AMPLITUDE_V, rel=LINEAR)


def test_the_file_is_read_without_a_header(tmp_path):
    time = record_time()
    path = write(tmp_path, time, sine(time, HARMONIC_LEVELS.items()), header=None)

    assert run(path)["hd3_db"] == pytest.approx(HARMONIC_LEVELS[3][0], abs=LEVEL_DB)


# ---------------------------------------------------------------------------
# Periodic at the fundamental
# ---------------------------------------------------------------------------
def test_a_sine_off_the_fundamental_is_not_coherent(tmp_path, capsys):
    time = record_time()
    path = write(tmp_path, time, sine(time, frequency=1.02e6))

    assert "not coherent" in one_line_failure(capsys, command_line(path))


# A decaying component whose change over the window is just under, and just over, the tolerance.
@pytest.mark.parametrize("ratio, passes", [(0.98, True), (1.02, False)])
def test_a_decaying_component_at_the_tolerance(tmp_path, ratio, passes):
    time_constant = 3e-6
    time          = record_time()
    unit_change   = decaying_change(1.0, time_constant, time)
    amplitude     = ratio * thd.PERIODIC_REL * AMPLITUDE_V / unit_change
    value         = sine(time) + amplitude * numpy.exp(-(time - time[0]) / time_constant)
    path          = write(tmp_path, time, value)

    if passes:
        assert run(path)["vout_vppd"] == pytest.approx(2 * AMPLITUDE_V, rel=1e-3)
    else:
        with pytest.raises(DryloError, match="not settled"):
            run(path)


# The largest change is found in whichever period of the window it lies.
@pytest.mark.parametrize("period", [0, 3, PERIODS - 2])
def test_a_disturbed_period_anywhere_in_the_window_fails(tmp_path, period):
    time  = record_time()
    value = sine(time)
    first = len(time) - PERIODS * SAMPLES
    index = first + period * SAMPLES + SAMPLES // 2
    value[index] += 2 * thd.PERIODIC_REL * AMPLITUDE_V

    with pytest.raises(DryloError, match="not coherent or not settled"):
        run(write(tmp_path, time, value))


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------
# the window's 2000 samples, and one fewer
@pytest.mark.parametrize("dropped, passes", [(1, True), (2, False)])
def test_a_record_shorter_than_the_window_fails(tmp_path, capsys, dropped, passes):
    time = record_time()[dropped:]
    path = write(tmp_path, time, sine(time))
    if passes:
        assert thd.main(command_line(path)) == 0
    else:
        assert "too short" in one_line_failure(capsys, command_line(path))


# 18 samples a period put H9 at Nyquist
@pytest.mark.parametrize("samples, passes", [(19, True), (18, False)])
def test_harmonics_above_nyquist_fail(tmp_path, capsys, samples, passes):
    time = record_time(samples=samples)
    path = write(tmp_path, time, sine(time))
    if passes:
        assert thd.main(command_line(path)) == 0
    else:
        assert "above Nyquist" in one_line_failure(capsys, command_line(path))


@pytest.mark.parametrize("samples, passes", [(250.0008, True), (250.0012, False)])
def test_a_window_of_a_fractional_sample_count_fails(tmp_path, capsys, samples, passes):
    time = START_S + numpy.arange(RECORD_PERIODS * 250 + 1) / (FUNDAMENTAL_HZ * samples)
    path = write(tmp_path, time, sine(time))
    if passes:
        assert thd.main(command_line(path)) == 0
    else:
        assert "not coherent" in one_line_failure(capsys, command_line(path))


@pytest.mark.parametrize("shift, passes", [(0.8e-3, True), (1.2e-3, False)])
def test_time_off_its_uniform_step_fails(tmp_path, capsys, shift, passes):
    time   = record_time()
    step   = time[1] - time[0]
    moved  = time.copy()
    moved[500] += shift * step
    path   = write(tmp_path, moved, sine(time))
    if passes:
        assert thd.main(command_line(path)) == 0
    else:
        assert "expected uniform time" in one_line_failure(capsys, command_line(path))


def test_time_that_does_not_increase_fails(tmp_path, capsys):
    time  = record_time()
    moved = time.copy()
    moved[[700, 701]] = moved[[701, 700]]
    path  = write(tmp_path, moved, sine(time))

    assert "expected increasing time" in one_line_failure(capsys, command_line(path))


# ---------------------------------------------------------------------------
# Bad files
# ---------------------------------------------------------------------------
def test_a_missing_file_fails(tmp_path, capsys):
    assert "missing" in one_line_failure(capsys, command_line(tmp_path / "tia_wave.txt"))


def test_a_folder_in_place_of_the_file_fails(tmp_path, capsys):
    (tmp_path / "tia_wave.txt").mkdir()

    assert "not readable" in one_line_failure(capsys, command_line(tmp_path / "tia_wave.txt"))


def test_an_empty_file_fails(tmp_path, capsys):
    (tmp_path / "tia_wave.txt").write_text(" time vout\n")

    assert "no samples" in one_line_failure(capsys, command_line(tmp_path / "tia_wave.txt"))


@pytest.mark.parametrize("line, message", [
    (" 4.00000000e-06 -3.4e-01x ",  "expected 2 numbers"),
    (" 4.00000000e-06 nan ",        "expected finite numbers"),
    (" 4.00000000e-06 inf ",        "expected finite numbers"),
    (" 4.00000000e-06 ",            "too few"),
    (" 4.00000000e-06 1.0 2.0 ",    "3 columns"),
    (" time vout ",                 "expected 2 numbers"),
])
def test_a_garbled_line_fails(tmp_path, capsys, line, message):
    time  = record_time()
    path  = write(tmp_path, time, sine(time))
    lines = path.read_text().splitlines()
    lines[700] = line
    path.write_text("\n".join(lines) + "\n")

    error = one_line_failure(capsys, command_line(path))
    assert "line 701" in error and message in error


def test_a_header_of_one_name_fails(tmp_path, capsys):
    time = record_time()
    path = write(tmp_path, time, sine(time), header=" vout ")

    assert "1 names; expected 2" in one_line_failure(capsys, command_line(path))


@pytest.mark.parametrize("arguments, message", [
    (["--fundamental", "0", "--periods", "8", "f.txt"],   "--fundamental"),
    (["--fundamental", "1e6", "--periods", "1", "f.txt"], "--periods"),
    (["--fundamental", "1e6", "f.txt"],                   "arguments"),
])
def test_bad_arguments_fail(capsys, arguments, message):
    assert message in one_line_failure(capsys, arguments)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def post_command():
    for bench in tomllib.loads(SIGNOFF.read_text())["bench"]:
        if bench["name"] == "tia":
            return bench["post"]
    raise AssertionError("signoff/tia_ota.toml has no tia bench")


def signoff_post(folder):
    """The post script as signoff runs it: bash from the project's root, SIGNOFF_DIR at the run."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(["bash", "-c", post_command()], cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=60)


def test_the_post_script_prints_figures_as_signoff_runs_it(tmp_path):
    time   = record_time()
    write(tmp_path, time, sine(time, HARMONIC_LEVELS.items()))
    result = signoff_post(tmp_path)

    assert result.returncode == 0, result.stderr
    assert shlex.split(post_command())[:3] == ["python3", "-m", "drylo.thd"]
    figures = {match.group(1): float(match.group(2))
               for match in map(FIGURE.match, result.stdout.splitlines()) if match}
    assert set(figures) == {"thd_db", "hd2_db", "hd3_db", "vout_vppd"}
    assert figures["thd_db"] == pytest.approx(closed_form_thd_db(HARMONIC_LEVELS), abs=LEVEL_DB)
    assert figures["vout_vppd"] == pytest.approx(2 * AMPLITUDE_V, rel=1e-5)


def test_the_post_script_fails_in_one_line_as_signoff_runs_it(tmp_path):
    result = signoff_post(tmp_path)

    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.count("\n") == 1
    assert f"{tmp_path / 'tia_wave.txt'}: file: missing" in result.stderr


def test_without_signoff_dir_the_file_is_read_from_the_working_folder(tmp_path, monkeypatch, capsys):
    time = record_time()
    write(tmp_path, time, sine(time))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.chdir(tmp_path)

    assert thd.main(command_line("tia_wave.txt")) == 0
    assert "vout_vppd = 1.4" in capsys.readouterr().out


# ---------------------------------------------------------------------------
# Spectrum
# ---------------------------------------------------------------------------
def test_spectrum_prints_each_harmonic_below_the_fundamental(tmp_path, capsys):
    time = record_time()
    write(tmp_path, time, sine(time, HARMONIC_LEVELS.items()))
    assert thd.main(["--fundamental", "1e6", "--periods", "8", "--spectrum", str(tmp_path / "tia_wave.txt")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["h1"].split()[0]) == pytest.approx(AMPLITUDE_V, rel=LINEAR)
    for k in range(2, 10):
        read = float(printed[f"h{k}"].split()[0])
        if k in HARMONIC_LEVELS:
            assert read == pytest.approx(HARMONIC_LEVELS[k][0], abs=LEVEL_DB)
        else:
            assert read < -120     # the nine digits of the record


def test_spectrum_of_an_unsettled_record_fails(tmp_path, capsys):
    time = record_time()
    value = sine(time) + 0.01 * numpy.exp(-(time - START_S) / 2e-6)
    write(tmp_path, time, value)
    assert thd.main(["--fundamental", "1e6", "--periods", "8", "--spectrum", str(tmp_path / "tia_wave.txt")]) == 1
    assert "not settled" in capsys.readouterr().err
