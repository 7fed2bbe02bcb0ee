import cmath
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "measure"), str(ROOT / "tests")]

from octal_fit import (cascade_denominator, fit_octal, fit_octal_pole, octal_pole, octal_ratio,  # noqa: E402
                       stage_ratios)
from test_octal_model import octal_cascade  # noqa: E402
from tone import fit_pole  # noqa: E402
from waveform import WaveformError  # noqa: E402

FS = 64e6
WANTED = [2e6, 3e6, 4e6]


def angle_of(frequency):
    return 2 * math.pi * frequency / FS


def fitted_form(angle, scale, gain=2 - 1j, delay=3e-9):
    return [gain * cmath.exp(-2j * math.pi * f * delay) / cascade_denominator([f], FS, angle, scale)[0]
            for f in WANTED]


def test_dominant_pole_sits_at_the_angle():
    for centre in (2.6e6, 3e6, 3.4e6):
        angle = angle_of(centre)
        assert cmath.phase(octal_pole(octal_ratio(angle))) == pytest.approx(angle, rel=1e-12)
    quartet, octal = stage_ratios(angle_of(3e6), FS)
    assert quartet == pytest.approx(math.tan(angle_of(3e6)), rel=1e-12)
    assert octal == pytest.approx(0.616, abs=0.001)
    assert octal / quartet == pytest.approx(2.03, abs=0.01)


@pytest.mark.parametrize("centre, scale", [(3e6, 0.97), (2.6e6, 0.99), (3.4e6, 1.0)])
def test_form_with_gain_delay_and_loss(centre, scale):
    angle, fitted_scale = fit_octal(WANTED, fitted_form(angle_of(centre), scale), FS)
    assert angle == pytest.approx(angle_of(centre), rel=1e-9)
    assert fitted_scale == pytest.approx(scale, rel=1e-9)


def test_ideal_cascade_at_three_megahertz():
    gains = [octal_cascade(f) for f in WANTED]
    pole = fit_octal_pole(WANTED, gains, FS)
    assert cmath.phase(pole) * FS / (2 * math.pi) == pytest.approx(3e6, rel=0.002)

    # the 4/4 fit reads the same gains about 1.6% low
    quartet = fit_pole(WANTED, gains, FS)
    assert 100 * (cmath.phase(quartet) * FS / (2 * math.pi) / 3e6 - 1) == pytest.approx(-1.6, abs=0.2)


@pytest.mark.parametrize("frequencies, gains, message", [
    (WANTED[:2], [1, 1], "at least three gains"),
    (WANTED, [1, 0, 1], "zero or not finite"),
    (WANTED, [1, float("nan"), 1], "zero or not finite"),
    (WANTED, [1, 1, 1], "no passband"),
    (WANTED, fitted_form(angle_of(3e6), 1.1), "unstable 4/8 pole"),
    (WANTED, fitted_form(angle_of(3e6), 0.97)[::-1], "did not converge|does not fit"),
])
def test_fit_failures(frequencies, gains, message):
    with pytest.raises(WaveformError, match=message):
        fit_octal(frequencies, gains, FS)

