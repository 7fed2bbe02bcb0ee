"""Centre of the 4/4 plus 4/8 cascade (MODE high) from its complex gains near the passband.

A 4/4 stage with a = CH/(CH + CR) has the pole a + j(1 - a), centred at atan(CR/CH). A 4/8 stage has the
denominator (1 - a z^-1)^2 - j((1 - a) z^-1)^2, whose poles are a +- (1 - a) exp(j pi/4), and its centre is
the angle of the dominant one. Both stages take the same bank, and their history capacitances are drawn so
that both centre at 3 MHz, so the fit holds the ratio of their CR/CH at its value there (2.03).
"""

import cmath
import math

import numpy as np

from waveform import WaveformError

EIGHTH_TURN = cmath.exp(1j * math.pi / 4)
DESIGN_CENTRE = 3e6
# rms of the fit's residual (log magnitude and phase in radians) above which the form does not hold: the
# MODE-high replays at tt, ss_cold and ff_hot leave 0.003, a reversed response 0.023
MAX_MISFIT = 0.01


def quartet_ratio(angle):
    """CR/CH of a 4/4 stage whose pole lies at angle (radians a clock)."""
    return math.tan(angle)


def octal_ratio(angle):
    """CR/CH of a 4/8 stage whose dominant pole lies at angle (radians a clock), below pi/4."""
    slope = math.tan(angle)
    return math.sqrt(2) * slope / (1 - slope)


def octal_pole(ratio, scale=1.0):
    """Dominant pole of a 4/8 stage of that CR/CH, every pole scaled by scale."""
    a = 1 / (1 + ratio)
    return scale * (a + (1 - a) * EIGHTH_TURN)


def stage_ratios(angle, fs):
    """CR/CH of stage 1 (4/4) and stage 2 (4/8) when the 4/8 stage's dominant pole lies at angle."""
    design = 2 * math.pi * DESIGN_CENTRE / fs
    octal = octal_ratio(angle)
    return octal * quartet_ratio(design) / octal_ratio(design), octal


def cascade_denominator(frequencies, fs, angle, scale=1.0):
    """Denominator of the cascade whose 4/8 pole lies at angle, with z^-1 taken as scale exp(-jw/fs)."""
    delay = scale * np.exp(-2j * math.pi * np.asarray(frequencies, dtype=float) / fs)
    first_ratio, second_ratio = stage_ratios(angle, fs)
    first = 1 / (1 + first_ratio)
    second = 1 / (1 + second_ratio)
    return (1 - complex(first, 1 - first) * delay) * ((1 - second * delay) ** 2 - 1j * ((1 - second) * delay) ** 2)


def _residual(angle, scale, frequencies, gains, fs):
    omega = 2 * math.pi * np.asarray(frequencies, dtype=float)
    remainder = np.asarray(gains) * cascade_denominator(frequencies, fs, angle, scale)
    magnitude = np.log(np.abs(remainder))
    phase = np.unwrap(np.angle(remainder))
    design = np.column_stack([np.ones_like(omega), omega])
    coefficients, *_ = np.linalg.lstsq(design, phase, rcond=None)
    return np.concatenate([magnitude - magnitude.mean(), phase - design @ coefficients])


def fit_octal(frequencies, gains, fs):
    """4/8 pole angle and pole scale of K exp(-jw tau) / D(z) fitted to complex gains, D of the cascade.

    K (complex) and tau are free, as in fit_pole, and the angle sets CR/CH of both stages. The scale
    multiplies every pole and takes up the loss of lossy stages, which would otherwise pull the angle.
    Returns (angle, scale).
    """
    if len(frequencies) != len(gains) or len(frequencies) < 3:
        raise WaveformError(f"the octal fit needs at least three gains, got {len(gains)}")
    if not all(np.isfinite(gain) and gain != 0 for gain in gains):
        raise WaveformError("the octal fit got a gain that is zero or not finite")

    # the 4/8 form holds for centres below fs/8 only
    highest = 2 * math.pi / 8 * 0.95
    best = None
    for angle in np.linspace(2 * math.pi * 0.5e6 / fs, highest, 48):
        for scale in np.linspace(0.80, 1.02, 23):
            cost = np.sum(_residual(angle, scale, frequencies, gains, fs) ** 2)
            if best is None or cost < best[0]:
                best = (cost, angle, scale)

    angle, scale = best[1], best[2]
    step = 1e-7
    for _ in range(100):
        residual = _residual(angle, scale, frequencies, gains, fs)
        jacobian = np.column_stack([
            (_residual(angle + step, scale, frequencies, gains, fs) - residual) / step,
            (_residual(angle, scale + step, frequencies, gains, fs) - residual) / step,
        ])
        delta, *_ = np.linalg.lstsq(jacobian, -residual, rcond=None)
        angle += delta[0]
        scale += delta[1]
        if not 0 < angle < math.pi / 4:
            raise WaveformError(f"octal fit left the 4/8 form's range (centre {angle * fs / (2 * math.pi):.4g} Hz)")
        if abs(delta[0]) < 1e-12 and abs(delta[1]) < 1e-12:
            break
    else:
        raise WaveformError("octal fit did not converge")

    # a response without a passband fits with the poles shrunk towards zero, where the angle means nothing;
    # the scale may then land on either side of zero, so the magnitude is tested before the stability
    quartet, _ = stage_ratios(angle, fs)
    dominant = abs(octal_pole(octal_ratio(angle), scale))
    if dominant < 0.5:
        raise WaveformError(f"octal fit finds no passband (4/8 pole magnitude {dominant:.3f})")
    if not 0 < scale * abs(complex(1, quartet)) / (1 + quartet) < 1:
        raise WaveformError(f"octal fit gives an unstable 4/4 pole (scale {scale:.4f})")
    if dominant >= 1:
        raise WaveformError(f"octal fit gives an unstable 4/8 pole (scale {scale:.4f})")

    # the form must fit: a response of another shape can converge on a poor fit, whose angle is no centre
    misfit = math.sqrt(np.mean(_residual(angle, scale, frequencies, gains, fs) ** 2))
    if misfit > MAX_MISFIT:
        raise WaveformError(f"octal fit does not fit the gains (rms residual {misfit:.4f}, at most {MAX_MISFIT})")
    return angle, scale


def fit_octal_pole(frequencies, gains, fs):
    """Dominant 4/8 pole of the fitted cascade; its angle times fs/2pi is the centre."""
    angle, scale = fit_octal(frequencies, gains, fs)
    return octal_pole(octal_ratio(angle), scale)
