import cmath
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "measure"), str(ROOT / "tests")]

import model  # noqa: E402
from parameter_files import variant  # noqa: E402

CASES = ROOT / "tests" / "cases"
IDEAL = CASES / "model_ideal.params"
TYPICAL = CASES / "model_tt.params"
LINEAR_TABLE = CASES / "gm_linear.table"
FS = 64e6
PERIOD = 1 / FS
GM = 125e-6
CH = 2.00e-12
CR = 0.606e-12
GRID_WINDOW = 256


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    model.compile_model(folder)
    return folder


def write_table(path, function, limit=1.0, points=401):
    voltages = np.linspace(-limit, limit, points)
    path.write_text("".join(f"{float(v)!r} {float(function(v))!r}\n" for v in voltages))
    return path


def raw_run(work, *arguments):
    return subprocess.run(["vvp", "-n", str(work / "nif_model.vvp"), *arguments], capture_output=True, text=True)


# One lossless stage without a gap, sampled at the end of the clock: the Gm charges CH + CR over the
# whole clock, so x[n] = p x[n-1] + (gm/(CH + CR)) times the integral of the tone over the clock, and
#   H(z) = k / (1 - p z^-1),  k = gm/(CH + CR) (1 - z^-1)/(jw),  p = a + j(1 - a),  z = exp(jwT)
def single_stage(frequency):
    a = CH / (CH + CR)
    pole = complex(a, 1 - a)
    omega = 2 * math.pi * frequency
    inverse = cmath.exp(-1j * omega * PERIOD)
    integral = PERIOD if frequency == 0 else (1 - inverse) / (1j * omega)
    return GM / (CH + CR) * integral / (1 - pole * inverse)


@pytest.mark.parametrize("frequency", [-15.75e6, -3e6, -0.25e6, 0.0, 3e6, 9.5e6, 16e6])
def test_single_tone_on_one_ideal_stage(work, tmp_path, frequency):
    params = variant(tmp_path, IDEAL, sample_lead=0.0)
    figures = model.run_model(params, work, code=16, stages=1, tones=[frequency], window=GRID_WINDOW)
    gain = model.tone_gains(figures)[frequency]
    assert abs(gain / single_stage(frequency) - 1) < 1e-4


def test_tones_together_match_tones_alone(work):
    frequencies = [-12.5e6, -3e6, 2.75e6, 3e6, 3.25e6, 11e6]
    together = model.tone_gains(model.run_model(TYPICAL, work, code=16, tones=frequencies, window=GRID_WINDOW,
                                                settle=128))
    for frequency in frequencies:
        alone = model.run_model(TYPICAL, work, code=16, tones=[frequency], window=GRID_WINDOW, settle=128)
        assert abs(together[frequency] / model.tone_gains(alone)[frequency] - 1) < 1e-6


def test_standard_tones_as_a_list(work):
    standard = model.run_model(TYPICAL, work, code=16)
    listed = model.tone_gains(model.run_model(TYPICAL, work, code=16, tones=list(model.TONES.values())))
    for frequency, gain in model.gains(standard).items():
        assert listed[frequency] == gain


def test_linear_model_ignores_amplitude_and_leaves_empty_bins_empty(work):
    # the settling is long, so that the start-up transient leaves nothing in the empty bin
    small = model.run_model(TYPICAL, work, code=16, tones=[3e6], bins=[2.25e6], window=GRID_WINDOW, settle=256)
    large = model.run_model(TYPICAL, work, code=16, tones=[3e6], bins=[2.25e6], window=GRID_WINDOW, settle=256,
                            amplitude=0.5)
    assert abs(model.tone_gains(large)[3e6] / model.tone_gains(small)[3e6] - 1) < 1e-9
    assert abs(model.bin_outputs(large)[2.25e6]) < 1e-9 * 0.5 * abs(model.tone_gains(large)[3e6])


def test_linear_table_gives_the_linear_gains(work):
    linear = model.run_model(TYPICAL, work, code=16)
    tabled = model.run_model(TYPICAL, work, code=16, gm_table=LINEAR_TABLE)
    for frequency, gain in model.gains(linear).items():
        assert abs(model.gains(tabled)[frequency] / gain - 1) < 1e-9


# fundamental of V0 tanh(A cos(t)/V0) over gm A, the describing function of a tanh cell
def tanh_compression(amplitude, knee):
    angles = np.linspace(0, 2 * math.pi, 20001)[:-1]
    fundamental = 2 * np.mean(knee * np.tanh(amplitude * np.cos(angles) / knee) * np.cos(angles))
    return fundamental / amplitude


@pytest.mark.parametrize("amplitude", [0.05, 0.2, 0.4])
def test_tanh_table_compresses_one_stage(work, tmp_path, amplitude):
    knee = 0.2
    table = write_table(tmp_path / "tanh.table", lambda v: GM * knee * math.tanh(v / knee))
    linear = model.run_model(TYPICAL, work, code=16, stages=1, tones=[3e6], window=GRID_WINDOW)
    tabled = model.run_model(TYPICAL, work, code=16, stages=1, tones=[3e6], window=GRID_WINDOW, amplitude=amplitude,
                             gm_table=table)
    ratio = abs(model.tone_gains(tabled)[3e6] / model.tone_gains(linear)[3e6])
    assert 20 * math.log10(ratio) == pytest.approx(20 * math.log10(tanh_compression(amplitude, knee)), abs=0.01)


def test_tanh_table_compresses_the_cascade_more(work, tmp_path):
    knee = 0.2
    table = write_table(tmp_path / "tanh.table", lambda v: GM * knee * math.tanh(v / knee))
    linear = model.run_model(TYPICAL, work, code=16, tones=[3e6], window=GRID_WINDOW)
    gains = {}
    for stages in (1, 2):
        tabled = model.run_model(TYPICAL, work, code=16, stages=stages, tones=[3e6], window=GRID_WINDOW,
                                 amplitude=0.05, gm_table=table)
        single = model.run_model(TYPICAL, work, code=16, stages=stages, tones=[3e6], window=GRID_WINDOW)
        gains[stages] = 20 * math.log10(abs(model.tone_gains(tabled)[3e6] / model.tone_gains(single)[3e6]))
    assert gains[2] < gains[1] - 0.5
    small = model.run_model(TYPICAL, work, code=16, tones=[3e6], window=GRID_WINDOW, amplitude=1e-4, gm_table=table)
    assert abs(model.tone_gains(small)[3e6] / model.tone_gains(linear)[3e6] - 1) < 1e-5


# a cubic cell i = g1 v + g3 v^3 on I and on Q takes (3/4) g3 |z|^2 z from a complex input z, so two
# tones of amplitude A give a current (3/4) g3 A^3 at 2 f1 - f2, which the stage filters as any other
def test_cubic_table_third_order_product(work, tmp_path):
    g3 = -0.02
    amplitude = 0.02
    low, high, product = 2.75e6, 3.25e6, 2.25e6
    table = write_table(tmp_path / "cubic.table", lambda v: GM * v + g3 * v ** 3, limit=0.2)
    tabled = model.run_model(TYPICAL, work, code=16, stages=1, tones=[low, high], bins=[product],
                             window=GRID_WINDOW, settle=128, amplitude=amplitude, gm_table=table)
    linear = model.run_model(TYPICAL, work, code=16, stages=1, tones=[product], window=GRID_WINDOW)
    expected = 0.75 * g3 * amplitude ** 3 * model.tone_gains(linear)[product] / GM
    assert abs(model.bin_outputs(tabled)[product] / expected - 1) < 0.01


def test_input_outside_the_table_fails(work, tmp_path):
    table = write_table(tmp_path / "narrow.table", lambda v: GM * v, limit=0.05)
    arguments = [f"+params={TYPICAL}", "+code=16", f"+gm_table={table}", "+amplitude=0.03"]
    run = raw_run(work, *arguments)
    assert run.returncode != 0
    assert "outside the transfer table" in run.stderr
    assert not re.search(r"^model_\w+ = ", run.stdout, re.M)
    with pytest.raises(model.ModelError, match="outside the transfer table"):
        model.run_model(TYPICAL, work, code=16, gm_table=table, amplitude=0.03)


@pytest.mark.parametrize("case, message", [
    ("gm_three_fields.table", 'expected "voltage current"'),
    ("gm_falling.table", "must rise"),
    ("gm_text.table", "is not a pair of numbers"),
    ("gm_short.table", "at least 3 are needed"),
    ("absent.table", "cannot open the transfer table"),
])
def test_broken_table(work, case, message):
    with pytest.raises(model.ModelError, match=re.escape(message)):
        model.run_model(TYPICAL, work, code=16, gm_table=CASES / case)


@pytest.mark.parametrize("arguments, message", [
    (["+tones=3.1e6"], "periods of the tone"),
    (["+tones=3e6", "+bins=2.5e6"], "periods of the bin"),
    (["+tones=3e6,67e6"], "fall in the same bin"),
    (["+tones=3e6", "+bins=-61e6"], "fall in the same bin"),
    (["+tones=3e6,,4e6"], "is not a frequency"),
    (["+tones=3MHz"], "is not a frequency"),
    (["+tones=3e6", "+amplitude=-1e-3"], "must be a positive number"),
    (["+tones=3e6", "+window=0"], "must be a whole number from 1"),
])
def test_bad_tone_options(work, arguments, message):
    run = raw_run(work, f"+params={TYPICAL}", "+code=16", *arguments)
    assert run.returncode != 0
    assert message in run.stderr
    assert not re.search(r"^model_\w+ = ", run.stdout, re.M)


def test_tones_exclude_the_search(work):
    run = raw_run(work, f"+params={TYPICAL}", "+search", "+tones=3e6")
    assert run.returncode != 0
    assert "+tones and +search exclude each other" in run.stderr
