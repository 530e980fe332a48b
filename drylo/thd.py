# ---------------------------------------------------------------------------
# thd.py: harmonic distortion of a written waveform
# ---------------------------------------------------------------------------
import argparse
import math
import os
import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy

from drylo.errors import DryloError

HARMONICS = range(2, 10)
COLUMNS   = 2
NAME      = re.compile(r"^[A-Za-z_][\w().,#+\-]*$")

# ---------------------------------------------------------------------------
# Tolerances
# ---------------------------------------------------------------------------
# ngspice writes times to nine digits, so the steps of a linearized record
# scatter by up to 1e-13 s at 10 us, a few parts in 1e5 of a 4 ns step.
# Every period of the window is held to the last, so that a transient that
# decays inside the window is seen whole. A settled run of the tia deck
# changes by at most 4e-5 of its fundamental, at its last sample.
UNIFORM_REL   = 1e-3      # of the mean time step
WHOLE_SAMPLES = 1e-3      # samples per period off a whole number
PERIODIC_REL  = 1e-3      # of the fundamental's amplitude
FLOOR         = 1e-15     # harmonic over fundamental, so that a clean waveform prints -300 dB

Waveform = namedtuple("Waveform", "source lines time value")


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------
def _number(text):
    try:
        return float(text)
    except ValueError:
        return None


def read_waveform(path):
    """Time and one waveform from a two-column text file, with an optional header of names."""
    path = Path(path)
    if not path.exists():
        raise DryloError(path, "file", "missing; expected the waveform that the deck writes")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DryloError(path, "file", f"not readable ({error}); expected a text file") from None

    lines, rows = [], []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        values = [_number(field) for field in fields]

        # header
        if not rows and not lines and all(value is None for value in values) and all(
                NAME.match(field) for field in fields):
            if len(fields) != COLUMNS:
                raise DryloError(path, f"line {number}", f"{len(fields)} names; expected {COLUMNS}, "
                                 "time and the waveform")
            continue

        if any(value is None for value in values):
            raise DryloError(path, f"line {number}", f"'{line.strip()}'; expected {COLUMNS} numbers")
        if len(values) < COLUMNS:
            raise DryloError(path, f"line {number}", f"{len(values)} column; too few, expected {COLUMNS}, "
                             "time and the waveform")
        if len(values) > COLUMNS:
            raise DryloError(path, f"line {number}", f"{len(values)} columns; expected {COLUMNS}, "
                             "time and the waveform")
        if not all(math.isfinite(value) for value in values):
            raise DryloError(path, f"line {number}", f"'{line.strip()}'; expected finite numbers")
        lines.append(number)
        rows.append(values)

    if not rows:
        raise DryloError(path, "file", "no samples; expected time and the waveform")
    table = numpy.array(rows)
    return Waveform(path, numpy.array(lines), table[:, 0], table[:, 1])


# ---------------------------------------------------------------------------
# Spectrum
# ---------------------------------------------------------------------------
def samples_per_period(waveform, fundamental):
    time, source = waveform.time, waveform.source
    if len(time) < 2:
        raise DryloError(source, "samples", f"{len(time)}; expected a record of many periods")

    steps = numpy.diff(time)
    if numpy.any(steps <= 0):
        index = int(numpy.argmax(steps <= 0)) + 1
        raise DryloError(source, f"line {waveform.lines[index]}", f"time {time[index]:.9g} s after "
                         f"{time[index - 1]:.9g} s; expected increasing time")
    step = (time[-1] - time[0]) / (len(time) - 1)
    deviation = numpy.abs(steps - step)
    if numpy.max(deviation) > UNIFORM_REL * step:
        index = int(numpy.argmax(deviation)) + 1
        raise DryloError(source, f"line {waveform.lines[index]}", f"time step {steps[index - 1]:.6g} s against "
                         f"the mean {step:.6g} s; expected uniform time")

    samples = 1 / (fundamental * step)
    if abs(samples - round(samples)) > WHOLE_SAMPLES:
        raise DryloError(source, "time step", f"{step:.6g} s gives {samples:.6f} samples per period of "
                         f"{fundamental:g} Hz; expected a whole number (not coherent)")
    samples = round(samples)
    if samples <= 2 * max(HARMONICS):
        raise DryloError(source, "time step", f"{step:.6g} s puts harmonic {max(HARMONICS)} of {fundamental:g} Hz "
                         f"above Nyquist; expected more than {2 * max(HARMONICS)} samples per period")
    return samples


def harmonics(waveform, fundamental, periods):
    """Amplitudes of the fundamental and its harmonics over the last periods, and the periods' largest change."""
    samples = samples_per_period(waveform, fundamental)
    length = samples * periods
    if len(waveform.value) < length:
        raise DryloError(waveform.source, "samples", f"{len(waveform.value)}; too short, expected {length} "
                         f"for {periods} periods of {samples}")

    # rectangular window on whole periods, so that harmonic k sits in bin k*periods
    window = waveform.value[-length:]
    bins = numpy.abs(numpy.fft.rfft(window)) * 2 / length
    amplitudes = {k: float(bins[k * periods]) for k in (1, *HARMONICS)}
    if amplitudes[1] == 0:
        raise DryloError(waveform.source, "fundamental", f"0 at {fundamental:g} Hz; expected a sine")

    # every period of the window against the last
    change = numpy.max(numpy.abs(window.reshape(periods, samples) - window[-samples:]))
    return amplitudes, float(change) / amplitudes[1]


def settled_harmonics(waveform, fundamental, periods):
    amplitudes, change = harmonics(waveform, fundamental, periods)
    if change > PERIODIC_REL:
        raise DryloError(waveform.source, "waveform", f"its periods differ from the last by {change:.3g} of the "
                         f"fundamental; expected at most {PERIODIC_REL:g}, periodic at {fundamental:g} Hz "
                         "(not coherent or not settled)")
    return amplitudes


def level(ratio):
    return 20 * math.log10(ratio + FLOOR)


def spectrum(waveform, fundamental, periods):
    """The fundamental's amplitude in V and each harmonic in dB below it."""
    amplitudes = settled_harmonics(waveform, fundamental, periods)
    return amplitudes[1], {k: level(amplitudes[k] / amplitudes[1]) for k in HARMONICS}


def figures(waveform, fundamental, periods):
    amplitudes = settled_harmonics(waveform, fundamental, periods)
    distortion = math.sqrt(sum(amplitudes[k] ** 2 for k in HARMONICS))
    return {
        "thd_db":    level(distortion / amplitudes[1]),
        "hd2_db":    level(amplitudes[2] / amplitudes[1]),
        "hd3_db":    level(amplitudes[3] / amplitudes[1]),
        "vout_vppd": float(2 * amplitudes[1]),
    }


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise DryloError("drylo.thd", "arguments", message)


def main(argv=None):
    parser = _Parser(prog="python3 -m drylo.thd", description="THD of a periodic waveform written by a deck")
    parser.add_argument("--fundamental", type=float, required=True, help="fundamental frequency in Hz")
    parser.add_argument("--periods", type=int, required=True, help="whole periods at the end of the record")
    parser.add_argument("--spectrum", action="store_true", help="print each harmonic in dB below the fundamental")
    parser.add_argument("file", help="time and waveform, relative to $SIGNOFF_DIR when that is set")
    try:
        args = parser.parse_args(argv)
        if not (math.isfinite(args.fundamental) and args.fundamental > 0):
            raise DryloError("drylo.thd", "--fundamental", f"{args.fundamental}; expected a frequency above 0 Hz")
        if args.periods < 2:
            raise DryloError("drylo.thd", "--periods", f"{args.periods}; expected 2 or more, "
                             "so that periods can be compared")
        path = Path(os.environ.get("SIGNOFF_DIR") or ".") / args.file
        waveform = read_waveform(path)
        if args.spectrum:
            fundamental, levels = spectrum(waveform, args.fundamental, args.periods)
        else:
            results = figures(waveform, args.fundamental, args.periods)
    except DryloError as error:
        print(error, file=sys.stderr)
        return 1

    if args.spectrum:
        print(f"h1 = {fundamental:.6g} V")
        for k, value in levels.items():
            print(f"h{k} = {value:.2f} dBc")
        return 0

    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
