"""MODE high read of the tone bench: samples where SAMPLE is high, windows for the 4/8 stage's slow pole."""

import cmath
import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
import tone  # noqa: E402
from waveform import WaveformError, db  # noqa: E402

FS = 64e6


def cascade(loss=1.0, centre=3e6):
    """Pole coefficients of a 4/4 stage and a 4/8 stage that both centre at the frequency."""
    angle = math.tan(2 * math.pi * centre / FS)
    quartet = 1 / (1 + angle)
    octal = 1 / (1 + angle / ((1 - angle) * math.sqrt(0.5)))
    return quartet, octal, loss


def response(frequency, quartet, octal, loss):
    """Y over the input of the ideal 4/4 stage followed by the 4/8 stage, one clock per z^-1."""
    z = cmath.exp(-2j * math.pi * frequency / FS)
    first = 1 / (1 - loss * (quartet + 1j * (1 - quartet)) * z)
    second = loss * (1 - octal) * z / ((1 - loss * octal * z) ** 2 - 1j * (loss * (1 - octal) * z) ** 2)
    return first * second


def octal_table(plan, coefficients, rate=4, phase=3, every_clock=False, stop=None):
    """Tone bench table of the ideal cascade from rest, SAMPLE high in one clock of every rate."""
    quartet, octal, loss = coefficients
    period = 1 / FS
    count = int((stop or plan.stop) / period)
    edges = 0.5e-9 + period * np.arange(count)
    instants = edges - plan.sample_lead

    def stimulus(time):
        wanted = sum(1e-3 * np.exp(1j * (2 * math.pi * f * time + p)) for f, p in zip(plan.wanted, (0, 2.1, 4.2)))
        return np.where(time < plan.switch_time, wanted, 1e-3 * np.exp(2j * math.pi * plan.image * time))

    drive = stimulus(instants)
    first = x = y = 0j
    output = np.zeros(count, complex)
    for n in range(count):
        first = loss * (quartet + 1j * (1 - quartet)) * first + drive[n]
        x, y = loss * (octal * x + 1j * (1 - octal) * y) + first, loss * (octal * y + (1 - octal) * x)
        output[n] = y

    converting = np.ones(count) if every_clock else (np.arange(count) % rate == phase).astype(float)
    times = np.concatenate([instants, edges - 0.05e-9, edges + 0.05e-9])
    clock = np.concatenate([np.zeros(count), np.zeros(count), np.full(count, 1.2)])
    held = np.concatenate([output, output, np.roll(output, -1)])
    sample = 1.2 * np.concatenate([converting, converting, np.roll(converting, -1)])
    order = np.argsort(times, kind="stable")
    times, clock, held, sample = times[order], clock[order], held[order], sample[order]
    source = stimulus(times)
    return {
        "time": times, "clk": clock, "sample": sample,
        "outip": 0.3 + held.real / 2, "outin": 0.3 - held.real / 2,
        "outqp": 0.3 + held.imag / 2, "outqn": 0.3 - held.imag / 2,
        "srcip": 0.6 + source.real / 2, "srcin": 0.6 - source.real / 2,
        "srcqp": 0.6 + source.imag / 2, "srcqn": 0.6 - source.imag / 2,
    }


@pytest.mark.parametrize("loss", [1.0, 0.98])
def test_ideal_octal_cascade_is_read_true(loss):
    plan = tone.plan_for("high")
    coefficients = cascade(loss)
    result = tone.measure(octal_table(plan, coefficients), plan)
    gain = db(response(3e6, *coefficients))
    rejection = gain - db(response(-3e6, *coefficients))
    assert result.gain_db == pytest.approx(gain, abs=0.04)
    assert result.irr_db == pytest.approx(rejection, abs=0.08)
    assert result.fc_mhz == pytest.approx(3.0, rel=2e-3)


def test_low_mode_windows_misread_the_octal_cascade():
    high = tone.plan_for("high")
    low = dataclasses.replace(high, first_window=0.5e-6, switch_time=1.5e-6, discard=0.5e-6)
    coefficients = cascade()
    gain = db(response(3e6, *coefficients))
    assert tone.measure(octal_table(low, coefficients), low).gain_db < gain - 0.2


def test_conversion_phase_does_not_move_the_read():
    plan = tone.plan_for("high")
    coefficients = cascade(0.98)
    first = tone.measure(octal_table(plan, coefficients, phase=3), plan)
    other = tone.measure(octal_table(plan, coefficients, phase=1), plan)
    assert other.gain_db == pytest.approx(first.gain_db, abs=0.01)
    assert other.irr_db == pytest.approx(first.irr_db, abs=0.02)


def test_factor_of_two_in_gain_is_seen():
    plan = tone.plan_for("high")
    table = octal_table(plan, cascade(0.98))
    doubled = dict(table, outip=0.3 + 2 * (table["outip"] - 0.3), outin=0.3 + 2 * (table["outin"] - 0.3),
                   outqp=0.3 + 2 * (table["outqp"] - 0.3), outqn=0.3 + 2 * (table["outqn"] - 0.3))
    assert tone.measure(doubled, plan).gain_db - tone.measure(table, plan).gain_db == pytest.approx(6.02, abs=0.01)


def test_sample_high_every_clock_is_refused():
    plan = tone.plan_for("high")
    with pytest.raises(WaveformError, match="expected 16"):
        tone.measure(octal_table(plan, cascade(0.98), every_clock=True), plan)


def test_high_mode_read_needs_the_sample_column(tmp_path):
    plan = tone.plan_for("high")
    table = octal_table(plan, cascade(0.98))
    names = [name for name in tone.COLUMNS]
    path = tmp_path / "tone.dat"
    np.savetxt(path, np.column_stack([table["time"]] + [table[name] for name in names]),
               header=" ".join(["time"] + names), comments="")
    with pytest.raises(WaveformError, match="no column sample"):
        tone.read_table(path, tone.columns(plan))


def test_unknown_mode_is_refused():
    with pytest.raises(WaveformError, match="neither low nor high"):
        tone.plan_for("octal")


def test_high_mode_runs_longer():
    low, high = tone.plan_for("low"), tone.plan_for("high")
    assert low.stop == pytest.approx(2.05e-6) and low.shared_stop == pytest.approx(1.02e-6)
    assert high.stop == pytest.approx(4.05e-6)
    assert high.rate == 4 and low.rate == 1
