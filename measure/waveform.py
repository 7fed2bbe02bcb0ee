"""Reading of the ngspice waveform tables that the benches write with wrdata."""

import math
import os
import sys
from pathlib import Path

import numpy as np


# the filter's clock
FS = 64e6


class WaveformError(Exception):
    pass


def clocks(time, fs=FS):
    """Clocks that a record's time column spans."""
    return int(round((time[-1] - time[0]) * fs))


def read_table(path, columns):
    """Read a wrdata table (single time scale, vector names on the first line).

    Returns a dict of numpy arrays keyed by the requested column names, with 'time' always present.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: waveform file is missing")

    with path.open() as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise WaveformError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise WaveformError(f"{path}:{number}: unreadable number in {line.strip()!r}") from None

    if not header:
        raise WaveformError(f"{path}: empty file")
    names = [name.lower() for name in header]
    if names[0] != "time":
        raise WaveformError(f"{path}: first column is {header[0]!r}, not time")
    missing = [name for name in columns if name.lower() not in names]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)}")
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two time points")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: non-finite value in the table")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time is not monotonic")

    result = {"time": time}
    for name in columns:
        result[name] = table[:, names.index(name.lower())]
    return result


def rising_crossings(time, value, level):
    """Times at which value rises through level, linearly interpolated."""
    below = value < level
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, instants):
    """Linear interpolation of value at the given instants, which must lie inside the record."""
    instants = np.asarray(instants)
    if instants.size and (instants[0] < time[0] or instants[-1] > time[-1]):
        raise WaveformError("sampling instant outside the waveform record")
    return np.interp(instants, time, value)


def db(ratio):
    magnitude = abs(ratio)
    if magnitude == 0 or not math.isfinite(magnitude):
        raise WaveformError(f"gain of {magnitude} has no value in dB")
    return 20 * math.log10(magnitude)


def first_rise(time, value, level, what):
    crossings = rising_crossings(time, value, level)
    if crossings.size == 0:
        raise WaveformError(f"{what} never rises through {level:.3g}")
    return crossings[0]


class Settling:
    """Delay from a start instant until a condition holds to the end of the record.

    When the condition does not hold on the last point, or holds for less than the hold time before
    it, the quantity has not settled within the record. The delay is then the whole span from the start
    to the end of the record, a lower bound that fails any limit shorter than the span, and never a
    small figure. The span must be at least min_span, so that the lower bound means something.
    """

    def __init__(self, time, inside, start, hold, min_span, what):
        after = time >= start
        if not np.any(after) or time[-1] - start < min_span:
            raise WaveformError(f"{what}: the record ends less than {min_span * 1e6:.2f} us after the start")
        self.what = what
        self.span = time[-1] - start
        outside = np.nonzero(after & ~inside)[0]
        entered = start if outside.size == 0 else time[min(outside[-1] + 1, len(time) - 1)]
        self.settled = bool(inside[-1]) and time[-1] - entered >= hold
        self.delay = entered - start if self.settled else self.span

    def note(self):
        return None if self.settled else f"{self.what} has not settled within the record; reported as its span"


def command(tool, argv, default_name, figures):
    """Command-line wrapper of a post script: figures(path, run_folder) gives its 'name = value' lines.

    The input is argv[1], or default_name in $SIGNOFF_DIR under signoff, in which case run_folder is that
    folder and None otherwise. Any WaveformError prints one error line and no figure, and exits with 1.
    """
    run_folder = os.environ.get("SIGNOFF_DIR")
    if len(argv) < 2 and not run_folder:
        print(f"{tool}: error: no input given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    if len(argv) > 1:
        path, run_folder = argv[1], None
    else:
        path = os.path.join(run_folder, default_name)
    try:
        lines = figures(path, run_folder)
    except WaveformError as error:
        print(f"{tool}: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
