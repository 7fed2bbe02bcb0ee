"""Start-up and common-mode settling waveforms for the datasheet, decimated from the benches' tables.

Usage: python3 records/waveforms.py [--runs FOLDER] [--out FOLDER]
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "records"), str(ROOT / "measure")]

from runs import CORNERS, Failures, RunError, checked, number, parser, point_folder, write_csv  # noqa: E402
from waveform import WaveformError, read_table  # noqa: E402

POINTS = 400
SETTLE_TEMPERATURES = [-40, 85]

# (file in the run folder, columns read, columns written with their scale)
STARTUP = (["vdd", "en", "imirror"], [("vdd_v", "vdd", 1.0), ("en_v", "en", 1.0), ("imirror_ua", "imirror", 1e6)])
SETTLE = (["en", "vcm", "cm_i1", "cm_q1", "cm_i2", "cm_q2"],
          [("en_v", "en", 1.0), ("vcm_v", "vcm", 1.0), ("cm_i1_v", "cm_i1", 1.0), ("cm_q1_v", "cm_q1", 1.0),
           ("cm_i2_v", "cm_i2", 1.0), ("cm_q2_v", "cm_q2", 1.0)])


def decimate(table, names, count=POINTS):
    """Indices of about count points spread evenly along the curves, so that edges keep their points.

    Each column is scaled to its own range, and the points are chosen at even steps of the path
    length through time and every column.
    """
    columns = [table["time"]] + [table[name] for name in names]
    scaled = [(column - column.min()) / ((column.max() - column.min()) or 1.0) for column in columns]
    steps = np.sqrt(sum(np.diff(column) ** 2 for column in scaled))
    length = np.concatenate([[0.0], np.cumsum(steps)])
    targets = np.linspace(0.0, length[-1], count)
    indices = np.searchsorted(length, targets).clip(0, len(length) - 1)
    return np.unique(np.concatenate([[0], indices, [len(length) - 1]]))


def rows_of(table, indices, columns, fixed):
    for k in indices:
        row = dict(fixed)
        row["time_us"] = number(table["time"][k] * 1e6, 7)
        for name, column, scale in columns:
            row[name] = number(table[column][k] * scale, 7)
        yield row


def record(out, name, keys, spec, sources, failures):
    read, columns = spec
    rows = []
    for fixed, path, run in sources:
        try:
            table = read_table(path, read)
        except WaveformError as error:
            failures.add(run, error)
            continue
        rows += rows_of(table, decimate(table, read), columns, fixed)
    write_csv(out / name, keys + ["time_us"] + [column[0] for column in columns], rows)


def main(argv=None):
    options = parser("waveforms").parse_args(argv)
    runs, out = Path(options.runs), Path(options.out)
    failures = Failures("waveforms")

    startup, settle = runs / "startup", runs / "settle"
    enable_sources, ramp_sources, settle_sources = [], [], []
    if checked(startup, failures, "tables"):
        for corner in CORNERS:
            try:
                folder = point_folder(startup, "startup", corner)
            except RunError as error:
                failures.add(startup, error)
                continue
            enable_sources.append(({"corner": corner}, folder / "startup_enable.dat", startup))
            ramp_sources.append(({"corner": corner}, folder / "startup_ramp.dat", startup))
    if checked(settle, failures, "tables"):
        for temperature in SETTLE_TEMPERATURES:
            try:
                folder = point_folder(settle, "settle", f"ss_cold_temp_{temperature}")
            except RunError as error:
                failures.add(settle, error)
                continue
            settle_sources.append(({"corner": "ss_cold", "temp_c": temperature}, folder / "run" / "settle.dat", settle))

    record(out, "startup_enable.csv", ["corner"], STARTUP, enable_sources, failures)
    record(out, "startup_ramp.csv", ["corner"], STARTUP, ramp_sources, failures)
    record(out, "settle.csv", ["corner", "temp_c"], SETTLE, settle_sources, failures)
    failures.write(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
