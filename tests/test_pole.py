import cmath
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "measure"), str(ROOT / "tests")]

import ideal_filter  # noqa: E402
import pole  # noqa: E402
from waveform import WaveformError  # noqa: E402

PLAN = pole.DecayPlan()
POLE = cmath.rect(0.783, 2 * math.pi * 2.98e6 * PLAN.period)


def decay_table(pole_value=POLE, start=0.03, floor=0j, curve=None, stop=640e-9):
    """History nodes holding x[n] = p x[n-1] + floor after a kick, each value from one edge to the next."""
    edges = PLAN.first_edge + PLAN.period * np.arange(int((stop - PLAN.first_edge) / PLAN.period) + 1)
    state = np.zeros(len(edges), complex)
    state[4] = start
    for n in range(5, len(edges)):
        state[n] = pole_value * state[n - 1] + floor
    if curve is not None:
        state = curve(state)
    previous = np.concatenate([[0j], state[:-1]])
    times = np.concatenate([[0.0], np.ravel(np.column_stack([edges - 0.01e-9, edges + 0.01e-9])), [stop]])
    held = np.concatenate([[0j], np.ravel(np.column_stack([previous, state])), [state[-1]]])
    return {
        "time": times,
        "v(ip)": 0.29 + held.real / 2,
        "v(in)": 0.29 - held.real / 2,
        "v(qp)": 0.29 + held.imag / 2,
        "v(qn)": 0.29 - held.imag / 2,
    }


def test_pole_of_a_clean_decay():
    fitted, relative = pole.fit_decay(pole.decay_samples(decay_table()))
    assert abs(fitted - POLE) < 1e-9
    assert relative < 1e-9


def test_coupling_tail_does_not_bias_the_pole():
    fitted, _ = pole.fit_decay(pole.decay_samples(decay_table(floor=2e-5 - 1e-5j)))
    assert abs(fitted) == pytest.approx(abs(POLE), abs=1e-6)


def test_lossier_stage_reads_lower():
    lossy = cmath.rect(0.745, cmath.phase(POLE))
    fitted, _ = pole.fit_decay(pole.decay_samples(decay_table(lossy)))
    assert abs(fitted) == pytest.approx(0.745, abs=1e-6)


def test_missing_kick_fails():
    with pytest.raises(WaveformError, match="kick"):
        pole.fit_decay(pole.decay_samples(decay_table(start=1e-4)))


def test_decay_that_is_not_one_pole_fails():
    def clipped(state):
        return np.where(np.abs(state) > 0.01, 0.01 * state / np.maximum(np.abs(state), 1e-12), state)
    with pytest.raises(WaveformError, match="not one pole"):
        pole.fit_decay(pole.decay_samples(decay_table(start=0.05, curve=clipped)))


def test_growing_record_fails():
    with pytest.raises(WaveformError, match="stable"):
        pole.fit_decay(pole.decay_samples(decay_table(cmath.rect(1.02, 0.3), start=0.006)))


def test_short_record_fails():
    with pytest.raises(WaveformError, match="outside"):
        pole.decay_samples(decay_table(stop=300e-9))


def test_table_round_trip(tmp_path):
    path = tmp_path / "pole.dat"
    ideal_filter.write_table(decay_table(), path, pole.COLUMNS)
    run = subprocess.run([sys.executable, str(ROOT / "measure" / "pole.py"), str(path)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(figures["pole_mag"]) == pytest.approx(0.783, abs=1e-5)
    assert float(figures["fc_mhz"]) == pytest.approx(2.98, abs=1e-4)


@pytest.mark.parametrize("name", ["tone_garbled.dat", "absent.dat"])
def test_broken_table_fails_without_figures(name):
    run = subprocess.run([sys.executable, str(ROOT / "measure" / "pole.py"), str(ROOT / "tests" / "cases" / name)],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert run.stdout == ""
    assert "pole: error:" in run.stderr
