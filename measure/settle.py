"""Common-mode settling after enable, from the settle bench's waveforms.

Usage: python3 measure/settle.py [TABLE]   (under signoff: $SIGNOFF_DIR/settle.dat)
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveform import Settling, WaveformError, clocks, command, first_rise, read_table  # noqa: E402

PAIRS = ["cm_i1", "cm_q1", "cm_i2", "cm_q2"]
COLUMNS = ["en", "vcm"] + PAIRS

# the reference must come up near its design value, and every history pair must sit on it; a record
# must run longer after enable than the settling limit, so that a common mode that never settles reads
# above it
VCM_DESIGN = 0.30
VCM_WINDOW = 0.06
CM_BAND = 0.025
HOLD = 1e-6
MIN_SPAN = 5.2e-6


def measure(table):
    time = table["time"]
    if table["en"].max() < 0.5:
        raise WaveformError("EN never reaches a logic high")
    enable = first_rise(time, table["en"], 0.5 * table["en"].max(), "EN")

    reference = table["vcm"]
    parts = {"vcm": Settling(time, np.abs(reference - VCM_DESIGN) <= VCM_WINDOW, enable, HOLD, MIN_SPAN, "VCM")}
    for pair in PAIRS:
        inside = np.abs(table[pair] - reference) <= CM_BAND
        parts[pair] = Settling(time, inside, enable, HOLD, MIN_SPAN, f"common mode {pair}")
    worst = max(parts, key=lambda name: parts[name].delay)
    notes = [part.note() for part in parts.values() if part.note()]
    return {"t_cm_us": parts[worst].delay * 1e6, "worst": worst, "vcm_v": float(reference[-1]), "notes": notes}


def figures(path, run_folder=None):
    table = read_table(path, COLUMNS)
    result = measure(table)
    for note in result["notes"]:
        print(f"settle: {note}", file=sys.stderr)
    return [f"t_cm_us = {result['t_cm_us']:.4f}", f"vcm_v = {result['vcm_v']:.4f}", f"clocks = {clocks(table['time'])}"]


def main(argv):
    return command("settle", argv, "settle.dat", figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
