"""CPU seconds a whole-filter clock costs, for each circuit that CI's whole-filter runs simulate.

Run by signoff as the command of bench clock_cost in records/records.toml at tt, on a machine doing nothing
else, one run after another: the filter at code 16 read with the in-phase drive, with the rotator's
transistors in MODE low, and with its logic view in MODE low and in MODE high. Each run's figure is its
transient's CPU time (ngspice's rusage) over the clocks it simulated; the operating points are left out.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "measure"), str(ROOT / "model")]

import model  # noqa: E402
import trim  # noqa: E402
from waveform import WaveformError  # noqa: E402

CIRCUITS = [("transistor", "low"), ("logic", "low"), ("logic", "high")]
CODE = 16


def main():
    run = trim.signoff_run("clock_cost")
    if run is None:
        return 1
    folder, header, netlist = run
    lines = []
    for view, mode in CIRCUITS:
        try:
            figures = trim.replay(CODE, header, netlist, folder / f"{view}_{mode}", True, None, mode, view)
        except (trim.TrimError, WaveformError, model.ModelError, OSError) as error:
            print(f"clock_cost: error: {view} view, MODE {mode}: {error}", file=sys.stderr)
            return 1
        lines.append(f"cpu_s_per_clock_{view}_{mode} = {figures['cpu_s_per_clock']:.4g}")
        lines.append(f"clocks_{view}_{mode} = {figures['clocks']}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
