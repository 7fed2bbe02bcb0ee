"""Runs the real-number model of the filter in Icarus and reads its figures.

Usage: python3 model/model.py PARAMS [--code N] [--mode low|high] [--rate N] [--sar-reset] [--work FOLDER]

Without --code the production trim search runs and its code is printed with the figures at that code.
"""

import argparse
import cmath
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "measure"))
from octal_fit import fit_octal_pole  # noqa: E402
from tone import fit_pole  # noqa: E402
from waveform import WaveformError  # noqa: E402

SOURCES = [HERE / "model_parameters.sv", HERE / "charge_sharing_stage.sv", HERE / "transfer_table.sv",
           HERE / "nif_model.sv"]
TONES = {"p2": 2e6, "p3": 3e6, "p4": 4e6, "m3": -3e6}
GAIN_FIGURES = [f"model_gain_{name}_{part}" for name in TONES for part in ("re", "im")]
CODE_FIGURES = GAIN_FIGURES + ["model_gain_db", "model_image_db"]
SEARCH_FIGURES = ["trim_code", "trim_imbalance_db", "trim_target_db"] + CODE_FIGURES
FIGURE_LINE = re.compile(r"([a-z][a-z0-9_]*) = (\S+)")
FS = 64e6
MODES = ("low", "high")


class ModelError(Exception):
    pass


def compile_model(work):
    """Compile the SystemVerilog into work/nif_model.vvp and return its path."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    image = work / "nif_model.vvp"
    if shutil.which("iverilog") is None:
        raise ModelError("iverilog is not on PATH")
    missing = [str(source) for source in SOURCES if not source.is_file()]
    if missing:
        raise ModelError(f"model source missing: {', '.join(missing)}")
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(source) for source in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed:\n{result.stderr.strip() or result.stdout.strip()}")
    return image


def _stale(image):
    return not image.is_file() or any(source.stat().st_mtime > image.stat().st_mtime for source in SOURCES)


def parse_figures(text, expected):
    """Every line must be one 'name = value' figure, each expected name exactly once and nothing else."""
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE_LINE.fullmatch(line.strip())
        if not match:
            raise ModelError(f"model output line {number} is not a figure: {line!r}")
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise ModelError(f"model output line {number}: {name} = {field!r} is not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"model output line {number}: {name} = {field} is not finite")
        if name in figures:
            raise ModelError(f"model output gives {name} twice")
        if name not in expected:
            raise ModelError(f"model output has an unexpected figure {name}")
        figures[name] = value
    missing = [name for name in expected if name not in figures]
    if missing:
        raise ModelError(f"model output lacks {', '.join(missing)}")
    if "trim_code" in figures:
        code = figures["trim_code"]
        if code != int(code) or not 0 <= code <= 31:
            raise ModelError(f"trim_code = {code} is not a code from 0 to 31")
        figures["trim_code"] = int(code)
    return figures


def frequency_list(frequencies):
    return ",".join(repr(float(frequency)) for frequency in frequencies)


def run_model(params, work, code=None, stages=2, ring="forward", steps=None, tones=None, bins=None,
              window=None, settle=None, amplitude=None, gm_table=None, mode="low", rate=None, sar_reset=False,
              first_stage=None):
    """Figures of the model at a trim code, or of the trim search and its code when no code is given.

    tones replaces the four standard tones by a list of frequencies (Hz), whose gains come back as
    model_tone<k>_*; bins adds output amplitudes at further frequencies as model_bin<k>_*. mode is the
    MODE pin, rate the clocks from one output sample to the next, sar_reset resets the SAR capacitor at
    each conversion, and first_stage=2 drives stage 2's Gm from the input with stage 1 left out.
    """
    search = code is None
    image = Path(work) / "nif_model.vvp"
    if _stale(image):
        image = compile_model(work)

    command = ["vvp", "-n", str(image), f"+params={params}", f"+stages={stages}", f"+ring={ring}", f"+mode={mode}"]
    command.append("+search" if search else f"+code={code}")
    if sar_reset:
        command.append("+sar_reset")
    options = {"steps": steps, "window": window, "settle": settle,
               "amplitude": None if amplitude is None else repr(float(amplitude)), "gm_table": gm_table,
               "tones": frequency_list(tones) if tones else None, "bins": frequency_list(bins) if bins else None,
               "rate": rate, "first_stage": first_stage}
    command += [f"+{name}={value}" for name, value in options.items() if value is not None]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"cannot run vvp: {error}") from None
    if result.returncode != 0:
        # the model's own message is on stderr, and vvp's own errors on stdout
        message = result.stderr.strip() or result.stdout.strip() or "no message"
        raise ModelError(f"model run failed with status {result.returncode}: {message}")
    if tones:
        expected = tone_figures("tone", len(tones))
    else:
        expected = SEARCH_FIGURES if search else CODE_FIGURES
    return parse_figures(result.stdout, expected + tone_figures("bin", len(bins or [])))


def tone_figures(kind, count):
    return [f"model_{kind}{k}_{part}" for k in range(count) for part in ("hz", "re", "im")]


def listed(figures, kind):
    """Complex values of model_<kind><k>_* keyed by frequency (Hz), in the order of the list."""
    values = {}
    k = 0
    while f"model_{kind}{k}_hz" in figures:
        values[figures[f"model_{kind}{k}_hz"]] = complex(figures[f"model_{kind}{k}_re"], figures[f"model_{kind}{k}_im"])
        k += 1
    return values


def tone_gains(figures):
    """Complex gains of a run with its own tone list, keyed by frequency (Hz)."""
    return listed(figures, "tone")


def bin_outputs(figures):
    """Complex output amplitudes (V) at the extra bins of a run, keyed by frequency (Hz)."""
    return listed(figures, "bin")


def gains(figures):
    """Complex gains keyed by tone frequency (Hz)."""
    return {
        frequency: complex(figures[f"model_gain_{name}_re"], figures[f"model_gain_{name}_im"])
        for name, frequency in TONES.items()
    }


def centre(complex_gains, fs=FS, mode="low"):
    """Centre frequency and pole, fitted as the tone bench fits the transistors.

    In MODE low the pole is the per-stage pole of the 4/4 cascade, and in MODE high the dominant pole of
    the 4/8 stage, from the fit of the 4/4 times 4/8 form.
    """
    if mode not in MODES:
        raise ModelError(f"mode {mode!r} is neither low nor high")
    wanted = [2e6, 3e6, 4e6]
    fit = fit_octal_pole if mode == "high" else fit_pole
    try:
        pole = fit(wanted, [complex_gains[frequency] for frequency in wanted], fs)
    except WaveformError as error:
        raise ModelError(f"pole fit failed: {error}") from None
    return cmath.phase(pole) * fs / (2 * math.pi), pole


def fit_fc(figures, fs=FS, mode="low"):
    """Centre frequency (Hz) from the figures of a run in that mode."""
    return centre(gains(figures), fs, mode)[0]


def clock_frequency(params):
    """fs from a parameter file that the model has already accepted."""
    for line in Path(params).read_text().splitlines():
        name, _, value = line.split("#")[0].partition("=")
        if name.strip() == "fs":
            return float(value)
    raise ModelError(f"{params}: no fs")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.py", description="Run the real-number model of the filter.")
    parser.add_argument("params", help="parameter file")
    parser.add_argument("--code", type=int, help="trim code; without it the trim search runs")
    parser.add_argument("--mode", choices=MODES, default="low", help="MODE pin (default low)")
    parser.add_argument("--rate", type=int, help="clocks from one output sample to the next (default 1)")
    parser.add_argument("--sar-reset", action="store_true", help="reset the SAR capacitor at each conversion")
    parser.add_argument("--work", default=str(HERE.parent / "build" / "model"), help="folder for the compiled model")
    options = parser.parse_args(argv)

    try:
        figures = run_model(options.params, options.work, code=options.code, mode=options.mode, rate=options.rate,
                            sar_reset=options.sar_reset)
        fc, pole = centre(gains(figures), clock_frequency(options.params), options.mode)
    except ModelError as error:
        print(f"model.py: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"model_fc_mhz = {fc / 1e6:.5f}")
    print(f"model_pole_mag = {abs(pole):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
