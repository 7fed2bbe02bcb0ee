"""Common-mode settling after enable, from the settle bench's waveforms.

Usage: python3 measure/settle.py [TABLE]   (under signoff: $SIGNOFF_DIR/settle.dat)
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveform import WaveformError, command, entry_time, first_rise, read_table  # noqa: E402

PAIRS = ["cm_i1", "cm_q1", "cm_i2", "cm_q2"]
COLUMNS = ["en", "vcm"] + PAIRS

# the reference must come up near its design value, and every history pair must sit on it
VCM_DESIGN = 0.30
VCM_WINDOW = 0.06
CM_BAND = 0.025
HOLD = 1e-6


def measure(table):
    time = table["time"]
    enable = first_rise(time, table["en"], 0.5 * table["en"].max(), "EN")
    if table["en"].max() < 0.5:
        raise WaveformError("EN never reaches a logic high")

    reference = table["vcm"]
    reference_ok = np.abs(reference - VCM_DESIGN) <= VCM_WINDOW
    entry_time(time, reference_ok, enable, HOLD, "VCM")

    times = {}
    for pair in PAIRS:
        inside = np.abs(table[pair] - reference) <= CM_BAND
        times[pair] = entry_time(time, inside, enable, HOLD, f"common mode {pair}")
    worst = max(PAIRS, key=lambda pair: times[pair])
    return {"t_cm_us": times[worst] * 1e6, "worst_pair": worst, "vcm_v": float(reference[-1])}


def figures(path):
    result = measure(read_table(path, COLUMNS))
    return [f"t_cm_us = {result['t_cm_us']:.4f}", f"vcm_v = {result['vcm_v']:.4f}"]


def main(argv):
    return command("settle", argv, "settle.dat", figures)

if __name__ == "__main__":
    sys.exit(main(sys.argv))
