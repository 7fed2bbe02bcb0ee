"""Response of the trimmed filter from -16 to +16 MHz on the model, with the transistor replay's tones.

Usage: python3 records/response.py [--runs FOLDER] [--out FOLDER]
"""

import cmath
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "records"), str(ROOT / "model"), str(ROOT / "measure")]

import model  # noqa: E402
import tone  # noqa: E402
from runs import CORNERS, Failures, RunError, checked, number, parser, relative, trim_point, write_csv  # noqa: E402
from waveform import WaveformError  # noqa: E402

# 0.25 MHz grid, so a 256-clock window holds whole periods of every tone
GRID = [k * 0.25e6 for k in range(-64, 65)]
WINDOW = 256
SETTLE = 128
COLUMNS = ["corner", "trim_code", "source", "frequency_mhz", "gain_db", "phase_deg", "run"]


def rows_of(source, gains, corner, code, run):
    for frequency in sorted(gains):
        gain = gains[frequency]
        yield {"corner": corner, "trim_code": code, "source": source, "frequency_mhz": f"{frequency / 1e6:.2f}",
               "gain_db": number(20 * math.log10(abs(gain))), "phase_deg": number(math.degrees(cmath.phase(gain))),
               "run": relative(run)}


def main(argv=None):
    options = parser("response").parse_args(argv)
    runs = Path(options.runs)
    failures = Failures("response")
    rows = []

    for corner in CORNERS:
        run = runs / f"trim_{corner}"
        if not checked(run, failures):
            continue
        try:
            folder, code = trim_point(run, corner)
            sweep = model.run_model(folder / "model.params", runs / "model", code=code, tones=GRID, window=WINDOW,
                                    settle=SETTLE)
        except (RunError, model.ModelError) as error:
            failures.add(run, error)
            continue
        rows += rows_of("model", model.tone_gains(sweep), corner, code, run)
        try:
            rows += rows_of("transistors", tone.file_gains(folder / "replay" / "tone.dat"), corner, code, run)
        except WaveformError as error:
            failures.add(folder / "replay", error)

    write_csv(Path(options.out) / "response.csv", COLUMNS, rows)
    failures.write(options.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
