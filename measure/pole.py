"""Pole of one stage from the free decay of its history nodes after a kick at the Gm input.

Usage: python3 measure/pole.py [TABLE]

Under signoff the table is $SIGNOFF_DIR/pole.dat.
"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveform import WaveformError, command, read_table, sample  # noqa: E402

COLUMNS = ["v(ip)", "v(in)", "v(qp)", "v(qn)"]


@dataclass(frozen=True)
class DecayPlan:
    period: float = 15.625e-9
    first_edge: float = 5e-9
    sample_lead: float = 0.3125e-9
    first_clock: int = 6
    last_clock: int = 36
    least_start: float = 5e-3
    worst_residual: float = 0.02


def decay_samples(table, plan=DecayPlan()):
    """Complex differential state just before each clock edge of the decay."""
    clocks = np.arange(plan.first_clock, plan.last_clock + 1)
    instants = plan.first_edge + clocks * plan.period - plan.sample_lead
    i_part = sample(table["time"], table["v(ip)"] - table["v(in)"], instants)
    q_part = sample(table["time"], table["v(qp)"] - table["v(qn)"], instants)
    return i_part + 1j * q_part


def fit_decay(state, plan=DecayPlan()):
    """Pole p and constant c of x[n+1] = p x[n] + c, by least squares.

    The constant takes up what the kick's coupling tail still drives in, so it does not bias the pole.
    """
    if len(state) < 8:
        raise WaveformError(f"{len(state)} samples are too few for the decay fit")
    if abs(state[0]) < plan.least_start:
        raise WaveformError(f"the decay starts at {abs(state[0]) * 1e3:.2f} mV, so the kick did not reach the stage")
    design = np.column_stack([state[:-1], np.ones(len(state) - 1)])
    coefficients, _, rank, _ = np.linalg.lstsq(design, state[1:], rcond=None)
    if rank < 2:
        raise WaveformError("the decay fit is singular")
    pole = coefficients[0]
    residual = state[1:] - design @ coefficients
    relative = np.sqrt(np.mean(np.abs(residual) ** 2)) / np.sqrt(np.mean(np.abs(state[1:]) ** 2))
    if relative > plan.worst_residual:
        raise WaveformError(f"the decay is not one pole: {100 * relative:.1f}% of it is left after the fit")
    if not 0 < abs(pole) < 1:
        raise WaveformError(f"fitted pole {pole:.4f} is not a stable pole")
    return pole, relative


def figures(path, run_folder=None):
    plan = DecayPlan()
    pole, relative = fit_decay(decay_samples(read_table(path, COLUMNS), plan), plan)
    return [
        f"pole_mag = {abs(pole):.5f}",
        f"fc_mhz = {np.angle(pole) / (2 * math.pi * plan.period) / 1e6:.5f}",
        f"fit_residual_pct = {100 * relative:.3f}",
    ]


def main(argv):
    return command("pole", argv, "pole.dat", figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
