"""Start-up time of the bias from the startup bench's two transients.

Usage: python3 measure/startup.py [FOLDER]   (under signoff: $SIGNOFF_DIR)

The folder holds startup_op.txt (i_run_ua, the mirror current of the running state from an operating
point steered into it, and i_design_ua) and two tables, startup_enable.dat and startup_ramp.dat, each
with the columns vdd, en and imirror. Each case is timed from the later of the EN edge and VDD reaching
95% of its final value, to the moment from which the mirror current stays within 10% of i_run to the
end of the record. A current that never does reads as the rest of the record, longer than the limit.
"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveform import Settling, WaveformError, command, read_table  # noqa: E402

CASES = ("enable", "ramp")
COLUMNS = ["vdd", "en", "imirror"]
BAND = 0.10
DESIGN_WINDOW = (0.6, 1.6)
HOLD = 1e-6
# longer than the start-up limit, so that a bias that never starts reads above it
MIN_SPAN = 3e-6


def read_operating_point(path):
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: operating point file is missing")
    figures = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
        elif line.strip():
            raise WaveformError(f"{path}: unreadable line {line!r}")
    for name in ("i_run_ua", "i_design_ua"):
        if name not in figures:
            raise WaveformError(f"{path}: no {name}")
    ratio = figures["i_run_ua"] / figures["i_design_ua"]
    if not DESIGN_WINDOW[0] <= ratio <= DESIGN_WINDOW[1]:
        raise WaveformError(
            f"running current {figures['i_run_ua']:.3f} uA is {ratio:.2f} of the design value, "
            f"outside {DESIGN_WINDOW[0]} to {DESIGN_WINDOW[1]}"
        )
    return figures["i_run_ua"] * 1e-6


def start_time(table, running, what):
    time = table["time"]
    supply = table["vdd"]
    final = supply[-1]
    ready = np.nonzero(supply >= 0.95 * final)[0]
    if final <= 0 or ready.size == 0:
        raise WaveformError(f"{what}: the supply never comes up")
    supply_ready = time[ready[0]]
    enabled = np.nonzero(table["en"] >= 0.5 * final)[0]
    if enabled.size == 0:
        raise WaveformError(f"{what}: EN never rises")
    begin = max(supply_ready, time[enabled[0]])
    inside = np.abs(table["imirror"] - running) <= BAND * running
    return Settling(time, inside, begin, HOLD, MIN_SPAN, f"{what}: bias current")


def measure(folder):
    folder = Path(folder)
    running = read_operating_point(folder / "startup_op.txt")
    cases = {case: start_time(read_table(folder / f"startup_{case}.dat", COLUMNS), running, case) for case in CASES}
    worst = max(CASES, key=lambda case: cases[case].delay)
    notes = [cases[case].note() for case in CASES if cases[case].note()]
    return {"t_start_us": cases[worst].delay * 1e6, "i_run_ua": running * 1e6, "worst_case": worst, "notes": notes}


def figures(folder, run_folder=None):
    result = measure(folder)
    for note in result["notes"]:
        print(f"startup: {note}", file=sys.stderr)
    return [f"t_start_us = {result['t_start_us']:.4f}", f"i_run_ua = {result['i_run_ua']:.4f}"]


def main(argv):
    return command("startup", argv, ".", figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
