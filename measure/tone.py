"""Gain, image rejection and centre frequency from the tone bench's waveforms.

Usage: python3 measure/tone.py [TABLE]

Under signoff the table is $SIGNOFF_DIR/tone.dat, and $SIGNOFF_DIR/run.log must show an operating
point found without ngspice's transient fallback.
"""

import cmath
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import octal_fit  # noqa: E402
import waveform  # noqa: E402
from waveform import WaveformError, command, db, read_table, rising_crossings, sample  # noqa: E402

COLUMNS = ["clk", "outip", "outin", "outqp", "outqn", "srcip", "srcin", "srcqp", "srcqn"]
MODE_RATE = {"low": 1, "high": 4}


@dataclass(frozen=True)
class TonePlan:
    fs: float = 64e6
    window_clocks: int = 64
    first_window: float = 0.5e-6
    switch_time: float = 1.5e-6
    discard: float = 0.5e-6
    wanted: tuple = (2e6, 3e6, 4e6)
    image: float = -3e6
    centre: float = 3e6
    sample_lead: float = 0.1e-9
    mode: str = "low"

    @property
    def second_window(self):
        return self.switch_time + self.discard

    @property
    def rate(self):
        """Clocks per output sample, as the SAR converts in the mode."""
        return MODE_RATE[self.mode]

    @property
    def window(self):
        return self.window_clocks / self.fs

    @property
    def stop(self):
        """End of the tone deck's transient: the second window and a little beyond its last edge."""
        return self.second_window + self.window + 0.05e-6

    @property
    def shared_stop(self):
        """End of the in-phase deck's transient, which has the first window alone."""
        return self.first_window + self.window + 0.02e-6


def plan_for(mode):
    """The windows of the whole-filter reads in a mode (TonePlan's own defaults are the resetting SAR
    bench's)."""
    if mode not in MODE_RATE:
        raise WaveformError(f"mode {mode!r} is neither low nor high")
    if mode == "high":
        # the dominant 4/8 pole (0.93 lossless) still holds 9% of a step after 32 clocks, which read the
        # ideal cascade's gain 0.34 dB and its rejection 0.44 dB low; 64 clocks bring both under 0.07 dB.
        # its windows keep 64 clocks, since one sample in four leaves 16 for the fit's eight terms
        return TonePlan(mode=mode, first_window=1e-6, switch_time=2e-6, discard=1e-6)
    # 32-clock windows read the tt replay of 64-clock windows within 0.007 dB in gain and image rejection
    # and 0.06% in fc, with the first window and the discard after the switch kept at 0.5 us: a 0.25 us
    # discard read the image 0.18 dB off
    return TonePlan(mode=mode, window_clocks=32, switch_time=1e-6)


def columns(plan):
    """Columns a read needs: MODE high takes its samples where SAMPLE is high."""
    return COLUMNS + (["sample"] if plan.rate > 1 else [])


def clocks(table, plan):
    return waveform.clocks(table["time"], plan.fs)


@dataclass
class ToneResult:
    gain_db: float
    image_db: float
    irr_db: float
    fc_mhz: float
    fc_error_pct: float
    pole_mag: float

    def lines(self):
        return [
            f"gain_db = {self.gain_db:.4f}",
            f"image_db = {self.image_db:.4f}",
            f"irr_db = {self.irr_db:.4f}",
            f"fc_mhz = {self.fc_mhz:.5f}",
            f"fc_error_pct = {self.fc_error_pct:.4f}",
            f"pole_mag = {self.pole_mag:.5f}",
        ]


def window_samples(instants, start, plan):
    period = 1 / plan.fs
    expected = plan.window_clocks // plan.rate
    # half a period of slack on each side, so an edge a few ps early still counts
    chosen = (instants >= start - period / 2) & (instants < start + (plan.window_clocks - 0.5) * period)
    if np.count_nonzero(chosen) != expected:
        raise WaveformError(
            f"{np.count_nonzero(chosen)} sampling clock edges in the window at {start * 1e6:.3f} us, "
            f"expected {expected}"
        )
    return chosen


def fit_phasors(times, values, frequencies):
    """Complex amplitudes of the tones at frequencies (and at their mirrors) in sampled complex values.

    The tones are fitted by least squares jointly with an offset and a linear drift, because the outputs
    drift by several mV per microsecond in the window and a constant alone lets the drift into the bins.
    """
    terms = sorted(set(frequencies) | {-frequency for frequency in frequencies})
    span = times[-1] - times[0] if len(times) > 1 else 0.0
    if span <= 0:
        raise WaveformError("the tone window holds no span of time")
    ramp = (times - 0.5 * (times[0] + times[-1])) / span
    design = np.column_stack([np.ones_like(ramp), ramp] + [np.exp(2j * math.pi * f * times) for f in terms])
    if len(times) < 2 * design.shape[1]:
        raise WaveformError(f"{len(times)} samples are too few to fit {design.shape[1]} terms")
    coefficients, _, rank, singular = np.linalg.lstsq(design, values, rcond=None)
    if rank < design.shape[1] or singular[-1] < 1e-6 * singular[0]:
        raise WaveformError("the tone fit is singular")
    return dict(zip(terms, coefficients[2:]))


def window_record(table, plan, start):
    """Sampling instants of one window with the complex output and stimulus sampled at them."""
    clock = table["clk"]
    if clock.max() - clock.min() < 0.2:
        raise WaveformError("no clock swing in the record")
    level = 0.5 * (clock.max() + clock.min())
    edges = rising_crossings(table["time"], clock, level)
    instants = edges - plan.sample_lead
    instants = instants[instants > table["time"][0]]
    if plan.rate > 1:
        # the SAR converts at the end of each clock in which SAMPLE is high
        instants = instants[sample(table["time"], table["sample"], instants) > level]
    times = instants[window_samples(instants, start, plan)]

    def sampled(positive, negative):
        return sample(table["time"], table[positive] - table[negative], times)

    output = sampled("outip", "outin") + 1j * sampled("outqp", "outqn")
    source = sampled("srcip", "srcin") + 1j * sampled("srcqp", "srcqn")
    return times, output, source


def complex_gains(table, plan):
    """Complex gain of the filter at each wanted tone and at the image, from sampled outputs."""
    return window_gains(table, plan, [(plan.first_window, plan.wanted), (plan.second_window, (plan.image,))])


def file_gains(path, plan=TonePlan()):
    """Complex gains at the wanted tones and the image from a tone bench's table file."""
    return complex_gains(read_table(path, COLUMNS), plan)


def shared_window_gains(table, plan):
    """Gains at +3 and -3 MHz from one window whose drive holds both tones."""
    return window_gains(table, plan, [(plan.first_window, (plan.centre, plan.image))])


def window_gains(table, plan, windows):
    gains = {}
    for start, frequencies in windows:
        times, output, source = window_record(table, plan, start)
        stimulus = fit_phasors(times, source, frequencies)
        response = fit_phasors(times, output, frequencies)
        for frequency in frequencies:
            if abs(stimulus[frequency]) < 1e-9:
                raise WaveformError(f"no stimulus at {frequency / 1e6:+.1f} MHz")
            gains[frequency] = response[frequency] / stimulus[frequency]
    return gains


def _pole_residual(pole, frequencies, gains, fs):
    omega = 2 * math.pi * np.asarray(frequencies)
    remainder = np.asarray(gains) * (1 - pole * np.exp(-1j * omega / fs)) ** 2
    magnitude = np.log(np.abs(remainder))
    phase = np.unwrap(np.angle(remainder))
    design = np.column_stack([np.ones_like(omega), omega])
    coefficients, *_ = np.linalg.lstsq(design, phase, rcond=None)
    return np.concatenate([magnitude - magnitude.mean(), phase - design @ coefficients])


def fit_pole(frequencies, gains, fs):
    """Per-stage pole p of K exp(-jw tau) / (1 - p exp(-jw/fs))^2 fitted to complex gains.

    K (complex) and tau are free, so a pure delay does not bias the pole angle.
    """
    best = None
    for magnitude in np.linspace(0.55, 0.97, 22):
        for angle in np.linspace(2 * math.pi * 0.5e6 / fs, 2 * math.pi * 8e6 / fs, 32):
            pole = cmath.rect(magnitude, angle)
            cost = np.sum(_pole_residual(pole, frequencies, gains, fs) ** 2)
            if best is None or cost < best[0]:
                best = (cost, pole)

    pole = best[1]
    step = 1e-7
    for _ in range(100):
        residual = _pole_residual(pole, frequencies, gains, fs)
        jacobian = np.column_stack([
            (_pole_residual(pole + step, frequencies, gains, fs) - residual) / step,
            (_pole_residual(pole + 1j * step, frequencies, gains, fs) - residual) / step,
        ])
        delta, *_ = np.linalg.lstsq(jacobian, -residual, rcond=None)
        pole += complex(delta[0], delta[1])
        if abs(complex(delta[0], delta[1])) < 1e-12:
            break
    else:
        raise WaveformError("pole fit did not converge")
    if not 0 < abs(pole) < 1:
        raise WaveformError(f"fitted pole {pole:.4f} is not a stable pole")
    return pole


def fitted_centre(frequencies, gains, plan):
    """Centre (Hz) and the pole it is the angle of: the per-stage pole in MODE low, the dominant 4/8 pole in
    MODE high."""
    fit = octal_fit.fit_octal_pole if plan.mode == "high" else fit_pole
    pole = fit(frequencies, gains, plan.fs)
    return cmath.phase(pole) * plan.fs / (2 * math.pi), pole


def measure(table, plan=TonePlan()):
    gains = complex_gains(table, plan)
    gain_db = db(gains[plan.centre])
    image_db = db(gains[plan.image])
    fc, pole = fitted_centre(plan.wanted, [gains[f] for f in plan.wanted], plan)
    return ToneResult(
        gain_db=gain_db,
        image_db=image_db,
        irr_db=gain_db - image_db,
        fc_mhz=fc / 1e6,
        fc_error_pct=100 * (fc / plan.centre - 1),
        pole_mag=abs(pole),
    )


def measure_shared_window(table, plan=TonePlan()):
    """Gain, image and rejection from one window driven at +3 and -3 MHz at once, as in the mismatch replay."""
    gains = shared_window_gains(table, plan)
    gain_db = db(gains[plan.centre])
    image_db = db(gains[plan.image])
    return {"gain_db": gain_db, "image_db": image_db, "irr_db": gain_db - image_db}


def check_operating_point(log_path):
    """A transient fallback leaves latches wherever they settle, so such a run is refused."""
    log_path = Path(log_path)
    if not log_path.is_file():
        raise WaveformError(f"{log_path}: simulator log is missing")
    text = log_path.read_text(errors="replace")
    if "Transient op started" in text:
        raise WaveformError("the operating point fell back to a transient")
    if "No. of Data Rows" not in text:
        raise WaveformError(f"{log_path}: no analysis finished")


def cpu_seconds_per_clock(log_path, table, plan=TonePlan()):
    """The transient's own CPU time over the clocks it simulated, from ngspice's rusage report."""
    match = re.search(r"^Transient analysis time = ([0-9.eE+-]+)", Path(log_path).read_text(errors="replace"), re.M)
    if not match:
        raise WaveformError(f"{log_path}: no transient analysis time")
    return float(match.group(1)) / clocks(table, plan)


def figures(path, run_folder=None):
    if run_folder:
        check_operating_point(os.path.join(run_folder, "run.log"))
    table = read_table(path, COLUMNS)
    lines = measure(table).lines() + [f"clocks = {clocks(table, TonePlan())}"]
    if run_folder:
        seconds = cpu_seconds_per_clock(os.path.join(run_folder, "run.log"), table)
        lines.append(f"cpu_s_per_clock = {seconds:.3f}")
    return lines


def main(argv):
    return command("tone", argv, "tone.dat", figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
