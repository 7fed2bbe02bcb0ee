import cmath
import math
import os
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
from tone import fit_pole  # noqa: E402

CASES = ROOT / "tests" / "cases"
IDEAL = CASES / "model_ideal.params"
TYPICAL = CASES / "model_tt.params"
FS = 64e6
PERIOD = 1 / FS
FIGURE = re.compile(r"^\s*[a-z][a-z0-9_]* = ")

# the ideal case: CH = 2.00 pF on both stages, CR = 0.606 pF at code 16
CH = 2.00e-12
CR = 0.606e-12
GM = 125e-6
POLE = complex(CH / (CH + CR), CR / (CH + CR))
END_OF_SHARING = 0.1e-9
AFTER_SHARE = 15.5e-9


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    model.compile_model(folder)
    return folder


def raw_run(work, *arguments):
    return subprocess.run(["vvp", "-n", str(work / "nif_model.vvp"), *arguments], capture_output=True, text=True)


# Closed-form gain of the cascade, gap 0. The input is u = exp(jwt), z = exp(jwT), and clock n spans
# t = nT + s with 0 < s <= T. In steady state every voltage in clock n is exp(jwnT) times a function
# of s. X is a stage's value at the end of the clock before. In complex form the arriving bank holds
# j X (the neighbour's end value), so the share at s = 0 leaves p X with p = a + j(1 - a). After it,
# dx/dt = k u - alpha x with k = gm/(CH + CR) and alpha = g/(CH + CR), so
#   x1(s) = (p1 X1 - d1) exp(-alpha1 s) + d1 exp(jws),  d1 = k1/(jw + alpha1)
# Stage 2 integrates x1 itself, sawtooth and all, never its sample:
#   x2(s) = p2 X2 exp(-alpha2 s) + k2 [(p1 X1 - d1) I(-alpha1, s) + d1 I(jw, s)]
# with I(lambda, s) = integral from 0 to s of exp(-alpha2 (s - r)) exp(lambda r) dr. The ends of the
# clock give X1 z = x1(T) and X2 z = x2(T), and the gain is x2(T - sample_lead) over u there.
# Lossless, this is x2(s) = p2 X2 + k2 [p1 X1 s + k1 (E(s) - s)/(jw)] with E(s) = (exp(jws) - 1)/(jw).
# A model that holds stage 1's sample X1 over the clock has k2 X1 s in place of the bracket.

def weighted_integral(rate, alpha, duration):
    if abs(rate + alpha) * duration < 1e-9:
        return duration * cmath.exp(-alpha * duration)
    return (cmath.exp(rate * duration) - cmath.exp(-alpha * duration)) / (rate + alpha)


def cascade_gain(frequency, ch1, ch2, cr, gm1, gm2, lead, g1=0.0, g2=0.0, held=False, stages=2):
    omega = 2 * math.pi * frequency
    z = cmath.exp(1j * omega * PERIOD)
    p1 = complex(ch1, cr) / (ch1 + cr)
    p2 = complex(ch2, cr) / (ch2 + cr)
    k1, k2 = gm1 / (ch1 + cr), gm2 / (ch2 + cr)
    alpha1, alpha2 = g1 / (ch1 + cr), g2 / (ch2 + cr)
    d1 = k1 / (1j * omega + alpha1)

    x1_end = d1 * (z - math.exp(-alpha1 * PERIOD)) / (z - p1 * math.exp(-alpha1 * PERIOD))
    instant = PERIOD - lead
    if stages == 1:
        x1 = (p1 * x1_end - d1) * math.exp(-alpha1 * instant) + d1 * cmath.exp(1j * omega * instant)
        return x1 * cmath.exp(-1j * omega * instant)

    def drive(s):
        if held:
            return x1_end * weighted_integral(0.0, alpha2, s)
        return (p1 * x1_end - d1) * weighted_integral(-alpha1, alpha2, s) + d1 * weighted_integral(1j * omega, alpha2, s)

    x2_end = k2 * drive(PERIOD) / (z - p2 * math.exp(-alpha2 * PERIOD))
    x2 = p2 * x2_end * math.exp(-alpha2 * instant) + k2 * drive(instant)
    return x2 * cmath.exp(-1j * omega * instant)


# One stage with a gap, from the same steps: the Gm charges CH alone for the gap, then the bank
# (j X) shares, then the Gm charges CH + CR. A segment of length d at capacitance C gives
#   x -> x exp(-alpha d) + k (exp(jw(s + d)) - exp(jws) exp(-alpha d))/(jw + alpha)
# and every state is kept as a pair (coefficient of X, constant).

def single_stage_gain(frequency, ch, cr, gm, lead, gap, g):
    omega = 2 * math.pi * frequency
    a = ch / (ch + cr)

    def segment(state, start, stop, capacitance):
        alpha, k = g / capacitance, gm / capacitance
        decay = math.exp(-alpha * (stop - start))
        rise = k * (cmath.exp(1j * omega * stop) - cmath.exp(1j * omega * start) * decay) / (1j * omega + alpha)
        return state[0] * decay, state[1] * decay + rise

    def at(s):
        state = segment((1.0, 0.0), 0.0, min(s, gap), ch)
        if s <= gap:
            return state
        state = (a * state[0] + (1 - a) * 1j, a * state[1])
        return segment(state, gap, s, ch + cr)

    end = at(PERIOD)
    x_end = end[1] / (cmath.exp(1j * omega * PERIOD) - end[0])
    instant = PERIOD - lead
    sample = at(instant)
    return (sample[0] * x_end + sample[1]) * cmath.exp(-1j * omega * instant)


def check_gains(figures, expected):
    for frequency, gain in model.gains(figures).items():
        assert abs(gain / expected(frequency) - 1) < 0.002, f"{frequency / 1e6:+.0f} MHz"


# the drawn bank loses capacitance when bits are selected together, so the model reads its bank per code
def test_bank_is_read_at_each_code(work, tmp_path):
    short = 0.676e-12
    params = variant(tmp_path, IDEAL, sample_lead=END_OF_SHARING, cr_code31=short)
    figures = model.run_model(params, work, code=31, stages=1)
    check_gains(figures, lambda f: cascade_gain(f, CH, CH, short, GM, GM, END_OF_SHARING, stages=1))


@pytest.mark.parametrize("lead", [0.0, END_OF_SHARING, AFTER_SHARE])
def test_single_pole(work, tmp_path, lead):
    params = variant(tmp_path, IDEAL, sample_lead=lead)
    figures = model.run_model(params, work, code=16, stages=1)
    check_gains(figures, lambda f: cascade_gain(f, CH, CH, CR, GM, GM, lead, stages=1))

    # integrating a constant current over a clock adds sinc(f/fs), which is divided out before the fit
    wanted = [2e6, 3e6, 4e6]
    gains = model.gains(figures)
    pole = fit_pole(wanted, [(gains[f] / np.sinc(f / FS)) ** 2 for f in wanted], FS)
    assert cmath.phase(pole) == pytest.approx(cmath.phase(POLE), rel=0.002)
    assert abs(pole) == pytest.approx(abs(POLE), rel=0.002)
    centre_db = 20 * math.log10(abs(cascade_gain(3e6, CH, CH, CR, GM, GM, lead, stages=1)))
    assert 20 * math.log10(abs(gains[3e6])) == pytest.approx(centre_db, abs=0.017)


def test_sampling_instant_matters(work, tmp_path):
    late = model.run_model(variant(tmp_path, IDEAL, sample_lead=END_OF_SHARING), work, code=16)
    early = model.run_model(variant(tmp_path, IDEAL, sample_lead=AFTER_SHARE), work, code=16)
    assert abs(late["model_gain_db"] - early["model_gain_db"]) > 1.0


@pytest.mark.parametrize("lead", [END_OF_SHARING, AFTER_SHARE])
def test_ideal_cascade(work, tmp_path, lead):
    params = variant(tmp_path, IDEAL, sample_lead=lead)
    figures = model.run_model(params, work, code=16)
    check_gains(figures, lambda f: cascade_gain(f, CH, CH, CR, GM, GM, lead))

    fc, pole = model.centre(model.gains(figures), FS)
    assert fc == pytest.approx(cmath.phase(POLE) * FS / (2 * math.pi), rel=0.002)
    assert abs(pole) == pytest.approx(abs(POLE), rel=0.002)
    continuous_db = 20 * math.log10(abs(cascade_gain(3e6, CH, CH, CR, GM, GM, lead)))
    assert figures["model_gain_db"] == pytest.approx(continuous_db, abs=0.017)

    # a model that held stage 1's sample for the clock would read about 0.9 dB high
    held_db = 20 * math.log10(abs(cascade_gain(3e6, CH, CH, CR, GM, GM, lead, held=True)))
    assert held_db - continuous_db > 0.8
    assert figures["model_gain_db"] < held_db - 0.8


def test_cascade_with_loss_and_unequal_stages(work, tmp_path):
    ch1, ch2 = 2.00e-12, 2.20e-12
    gm1, gm2 = 125e-6, 100e-6
    rout1, g_in2, rout2 = 400e3, 2e-6, 120e3
    params = variant(tmp_path, IDEAL, gm1=gm1, gm2=gm2, rout1=rout1, rout2=rout2, g_in2=g_in2,
                     c_load2=ch2 - 1.45e-12)
    figures = model.run_model(params, work, code=16)
    g1, g2 = 1 / rout1 + g_in2, 1 / rout2

    def expected(frequency, **changes):
        values = dict(ch1=ch1, ch2=ch2, cr=CR, gm1=gm1, gm2=gm2, lead=END_OF_SHARING, g1=g1, g2=g2)
        values.update(changes)
        return cascade_gain(frequency, **values)

    check_gains(figures, expected)

    # each slip below would move some gain by more than the tolerance (gm1 and gm2 only enter as a product)
    slips = [dict(ch1=ch2, ch2=ch1), dict(g1=1 / rout1), dict(g1=g2, g2=g1), dict(g2=0.0)]
    for slip in slips:
        worst = max(abs(expected(f, **slip) / expected(f) - 1) for f in model.TONES.values())
        assert worst > 0.004, slip


@pytest.mark.parametrize("lead", [END_OF_SHARING, PERIOD - 0.2e-9])
def test_single_stage_gap_and_loss(work, tmp_path, lead):
    # the second instant falls inside the 0.4 ns gap, before the share
    gap, rout1, g_in2 = 0.4e-9, 200e3, 1e-6
    params = variant(tmp_path, IDEAL, gap=gap, rout1=rout1, g_in2=g_in2, sample_lead=lead)
    figures = model.run_model(params, work, code=16, stages=1)
    conductance = 1 / rout1 + g_in2
    check_gains(figures, lambda f: single_stage_gain(f, CH, CR, GM, lead, gap, conductance))

    lossless = max(abs(single_stage_gain(f, CH, CR, GM, lead, gap, 1 / rout1) /
                       single_stage_gain(f, CH, CR, GM, lead, gap, conductance) - 1) for f in model.TONES.values())
    assert lossless > 0.004


@pytest.mark.parametrize("name", ["gm1", "gm2"])
def test_double_gm_reads_six_db_more(work, tmp_path, name):
    single = model.run_model(TYPICAL, work, code=16)
    double = model.run_model(variant(tmp_path, TYPICAL, **{name: 250e-6}), work, code=16)
    assert double["model_gain_db"] - single["model_gain_db"] == pytest.approx(20 * math.log10(2), abs=0.02)
    assert double["model_image_db"] - single["model_image_db"] == pytest.approx(20 * math.log10(2), abs=0.02)


def test_reversed_ring_moves_the_passband(work):
    forward = model.run_model(TYPICAL, work, code=16)
    reversed_ring = model.run_model(TYPICAL, work, code=16, ring="reversed")
    assert forward["model_gain_db"] - forward["model_image_db"] > 10
    assert reversed_ring["model_image_db"] == pytest.approx(forward["model_gain_db"], abs=1e-4)
    assert reversed_ring["model_gain_db"] == pytest.approx(forward["model_image_db"], abs=1e-4)

    # the mirrored filter is the complex conjugate of the forward one
    mirrored = model.gains(reversed_ring)[-3e6]
    assert abs(mirrored - model.gains(forward)[3e6].conjugate()) < 1e-6 * abs(mirrored)


BROKEN = [
    ("model_missing.params", "parameter gm2 is missing"),
    ("model_duplicate.params", "gm1 is given twice"),
    ("model_garbled.params", 'expected "name = value"'),
    ("model_unit_suffix.params", 'gm1 = "125u" is not a number'),
    ("model_overflow.params", "is not a finite number"),
    ("model_negative_capacitance.params", "a capacitance must be positive"),
    ("model_unknown.params", 'unknown parameter "g_in_2"'),
]


def check_refused(result, message):
    assert result.returncode != 0
    assert message in result.stderr
    assert not [line for line in result.stdout.splitlines() if FIGURE.match(line)]


@pytest.mark.parametrize("case, message", BROKEN)
def test_broken_parameter_file(work, case, message):
    check_refused(raw_run(work, f"+params={CASES / case}", "+code=16"), message)
    with pytest.raises(model.ModelError, match=re.escape(message)):
        model.run_model(CASES / case, work, code=16)


def test_missing_parameter_file(work, tmp_path):
    absent = tmp_path / "absent.params"
    check_refused(raw_run(work, f"+params={absent}", "+code=16"), "cannot open the parameter file")
    with pytest.raises(model.ModelError, match="cannot open the parameter file"):
        model.run_model(absent, work)


@pytest.mark.parametrize("arguments, message", [
    (["+code=32"], "must be a whole number from 0 to 31"),
    (["+code=3x"], "must be a whole number from 0 to 31"),
    (["+code=-1"], "must be a whole number from 0 to 31"),
    (["+code=1.0"], "must be a whole number from 0 to 31"),
    (["+code=4", "+stages=3"], "must be a whole number from 1 to 2"),
    ([], "give +code=N or +search"),
    (["+code=4", "+search"], "exclude each other"),
    (["+code=4", "+ring=backward"], "neither forward nor reversed"),
])
def test_bad_options(work, arguments, message):
    check_refused(raw_run(work, f"+params={TYPICAL}", *arguments), message)


def test_no_parameter_option(work):
    check_refused(raw_run(work, "+code=4"), "no parameter file given")


def test_command_line(work):
    run = subprocess.run([sys.executable, str(ROOT / "model" / "model.py"), str(IDEAL), "--code", "16",
                          "--work", str(work)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(figures["model_fc_mhz"]) == pytest.approx(cmath.phase(POLE) * FS / (2 * math.pi) / 1e6, rel=0.002)

    broken = subprocess.run([sys.executable, str(ROOT / "model" / "model.py"), str(CASES / "model_missing.params"),
                             "--work", str(work)], capture_output=True, text=True)
    assert broken.returncode != 0
    assert "parameter gm2 is missing" in broken.stderr
    assert broken.stdout == ""


GOOD_OUTPUT = "\n".join(f"{name} = 1.5" for name in model.CODE_FIGURES)


@pytest.mark.parametrize("text, message", [
    (GOOD_OUTPUT + "\nVCD info: dumpfile opened", "not a figure"),
    (GOOD_OUTPUT.replace("model_image_db = 1.5", ""), "lacks model_image_db"),
    (GOOD_OUTPUT + "\nmodel_gain_db = 2.5", "twice"),
    (GOOD_OUTPUT.replace("model_gain_db = 1.5", "model_gain_db = nan"), "not finite"),
    (GOOD_OUTPUT.replace("model_gain_db = 1.5", "model_gain_db = 1.5dB"), "not a number"),
    (GOOD_OUTPUT + "\nmodel_fc = 3", "unexpected figure"),
])
def test_output_is_read_strictly(text, message):
    assert model.parse_figures(GOOD_OUTPUT, model.CODE_FIGURES)["model_gain_db"] == 1.5
    with pytest.raises(model.ModelError, match=message):
        model.parse_figures(text, model.CODE_FIGURES)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(model.ModelError, match="iverilog is not on PATH"):
        model.compile_model(tmp_path / "work")
    assert not os.path.exists(tmp_path / "work" / "nif_model.vvp")
