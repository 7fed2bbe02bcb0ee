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
from octal_fit import octal_ratio  # noqa: E402
from parameter_files import variant  # noqa: E402
from tone import fit_pole  # noqa: E402

CASES = ROOT / "tests" / "cases"
IDEAL = CASES / "model_ideal.params"
TYPICAL = CASES / "model_tt.params"
FS = 64e6
PERIOD = 1 / FS
GM = 125e-6
CR = 0.606e-12
C_SAR = 0.1e-12
GRID_WINDOW = 256
FIGURE = re.compile(r"^\s*[a-z][a-z0-9_]* = ", re.M)

# both stages centred at exactly 3 MHz on the 0.606 pF bank
CENTRE_ANGLE = 2 * math.pi * 3e6 / FS
CH1 = CR / math.tan(CENTRE_ANGLE)
CH_OCTAL = CR / octal_ratio(CENTRE_ANGLE)

# figures of the committed model before the 4/8 mode, on model_tt.params as they were printed
TODAY = {
    16: {
        "model_gain_p2_re": "7.7785900952e+00", "model_gain_p2_im": "5.5910566319e+00",
        "model_gain_p3_re": "1.1045132651e+01", "model_gain_p3_im": "-1.8436762330e+00",
        "model_gain_p4_re": "5.5238940675e+00", "model_gain_p4_im": "-7.7547999830e+00",
        "model_gain_m3_re": "-9.4373334002e-01", "model_gain_m3_im": "1.2425703525e+00",
        "model_gain_db": "20.982771", "model_image_db": "3.864301",
    },
    31: {
        "model_gain_p2_re": "4.8196936424e+00", "model_gain_p2_im": "5.0258239723e+00",
        "model_gain_p3_re": "8.6906671545e+00", "model_gain_p3_im": "1.1096950560e+00",
        "model_gain_p4_re": "6.8958265404e+00", "model_gain_p4_im": "-5.0117777924e+00",
        "model_gain_m3_re": "-7.4218569477e-01", "model_gain_m3_im": "1.0471738967e+00",
        "model_gain_db": "18.851300", "model_image_db": "2.168024",
    },
}
TODAY_SEARCH = {"trim_code": "16", "trim_imbalance_db": "-0.053143", **TODAY[16]}


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    folder = tmp_path_factory.mktemp("octal")
    model.compile_model(folder)
    return folder


def raw_run(work, *arguments):
    return subprocess.run(["vvp", "-n", str(work / "nif_model.vvp"), *arguments], capture_output=True, text=True)


def centred(tmp_path, **changes):
    """The ideal case with stage 1 and the octal stage both centred at 3.000 MHz at code 16."""
    values = dict(ch_stage=CH1 - 0.60e-12, ch_x2=CH_OCTAL - 0.05e-12, ch_y2=CH_OCTAL - 0.55e-12)
    values.update(changes)
    return variant(tmp_path, IDEAL, **values)


def octal_stage(frequency, ch=CH_OCTAL, cr=CR, gm=GM):
    """Lossless 4/8 stage driven by a Gm, sampled at the end of the clock."""
    a = ch / (ch + cr)
    omega = 2 * math.pi * frequency
    inverse = cmath.exp(-1j * omega * PERIOD)
    integral = PERIOD if frequency == 0 else (1 - inverse) / (1j * omega)
    k = gm / (ch + cr)
    return k * (1 - a) * inverse * integral / ((1 - a * inverse) ** 2 - 1j * ((1 - a) * inverse) ** 2)


# Lossless 4/4 + 4/8 cascade without a gap, sampled at the end of the clock. Stage 1 ends each clock at
# A = k1 E / (z - p1) with E = (z - 1)/(jw), stage 2's Gm integrates stage 1's voltage over the next clock,
# q = T p1 A + k1 (E - T)/(jw), and the Y nodes end at k2 (1 - a) q / ((z - a)^2 - j (1 - a)^2).
def octal_cascade(frequency, ch1=CH1, ch2=CH_OCTAL, cr=CR, gm1=GM, gm2=GM):
    omega = 2 * math.pi * frequency
    z = cmath.exp(1j * omega * PERIOD)
    first = ch1 / (ch1 + cr)
    pole = complex(first, 1 - first)
    a = ch2 / (ch2 + cr)
    k1, k2 = gm1 / (ch1 + cr), gm2 / (ch2 + cr)
    edge = (z - 1) / (1j * omega)
    end = k1 * edge / (z - pole)
    charge = PERIOD * pole * end + k1 * (edge - PERIOD) / (1j * omega)
    return k2 * (1 - a) * charge / ((z - a) ** 2 - 1j * (1 - a) ** 2)


# Per-clock model of a lossless 4/8 stage with a resetting SAR, lifted over the N clocks between conversions.
# The state is (X, Y) at the end of a clock. The SAR leaves an output node with the sample at the edge,
# when the bank leaves too, and comes back discharged after the share, so the node alone gives up
# c_sar Y: the clock after a conversion has a (1 - c_sar/CH) Y in place of a Y in Y's own term.
def octal_with_sar(frequency, rate, c_sar, ch=CH_OCTAL, cr=CR, gm=GM):
    omega = 2 * math.pi * frequency
    z = cmath.exp(1j * omega * PERIOD)
    a = ch / (ch + cr)
    ring = np.array([[a, 1j * (1 - a)], [1 - a, a]])
    after = np.array([[a, 1j * (1 - a)], [1 - a, a * (1 - c_sar / ch)]])
    drive = np.array([gm / (ch + cr), 0.0]) * (z - 1) / (1j * omega)
    lifted = np.linalg.matrix_power(ring, rate - 1) @ after
    source = sum(np.linalg.matrix_power(ring, rate - 1 - k) @ drive * z ** k for k in range(rate))
    state = np.linalg.solve(np.eye(2) - lifted * z ** -rate, source)
    return state[1] / z ** rate


# the tones run together, which the linear model allows (test_model_tones.py)
def test_octal_stage_alone(work, tmp_path):
    tones = [-15e6, -11e6, -7e6, -3e6, -0.25e6, 0.0, 1e6, 2e6, 2.75e6, 3e6, 3.25e6, 4e6, 6e6, 9.5e6, 13e6, 16e6]
    params = centred(tmp_path, sample_lead=0.0)
    figures = model.run_model(params, work, code=16, mode="high", first_stage=2, tones=tones, window=GRID_WINDOW)
    for frequency, gain in model.tone_gains(figures).items():
        assert abs(gain / octal_stage(frequency) - 1) < 1e-4, f"{frequency / 1e6:+.2f} MHz"


def test_octal_cascade_closed_form(work, tmp_path):
    figures = model.run_model(centred(tmp_path), work, code=16, mode="high")
    for frequency, gain in model.gains(figures).items():
        # Y is flat after the share, so the sampling lead only turns the input's phase
        expected = octal_cascade(frequency) * cmath.exp(2j * math.pi * frequency * 0.1e-9)
        assert abs(gain / expected - 1) < 0.002, f"{frequency / 1e6:+.0f} MHz"


def test_mode_low_reproduces_todays_cascade(work):
    # the premise: the typical case gives the merged node and the second bank today's values
    values = dict(line.split(" = ") for line in TYPICAL.read_text().splitlines() if not line.startswith("#"))
    assert values["ch_merged2"] == values["ch_stage"]
    assert all(values[f"cr2_code{code}"] == values[f"cr_code{code}"] for code in range(32))

    for code, today in TODAY.items():
        figures = model.run_model(TYPICAL, work, code=code)
        assert figures == {name: float(value) for name, value in today.items()}
    search = model.run_model(TYPICAL, work)
    assert search.pop("trim_target_db") == 0
    assert search == {name: float(value) if "." in value or "e" in value else int(value)
                      for name, value in TODAY_SEARCH.items()}


def test_mode_high_uses_the_octal_nodes(work, tmp_path):
    # MODE low reads neither ch_x2 nor ch_y2, and MODE high does not read ch_merged2
    base = model.run_model(TYPICAL, work, code=16)
    moved = model.run_model(variant(tmp_path, TYPICAL, ch_x2=0.5e-12, ch_y2=0.3e-12), work, code=16)
    assert moved == base
    high = model.run_model(TYPICAL, work, code=16, mode="high")
    assert high == model.run_model(variant(tmp_path, TYPICAL, ch_merged2=2e-12), work, code=16, mode="high")
    assert high != model.run_model(variant(tmp_path, TYPICAL, ch_y2=0.5e-12), work, code=16, mode="high")

    # the second bank sets stage 2 alone
    alone = model.run_model(TYPICAL, work, code=16, first_stage=2)
    assert model.run_model(variant(tmp_path, TYPICAL, cr2_code16=0.66e-12), work, code=16, first_stage=2) != alone
    assert model.run_model(variant(tmp_path, TYPICAL, cr_code16=0.66e-12), work, code=16, first_stage=2) == alone


# the reversed ring mirrors the passband, and its Y nodes sit a quarter turn further on
def test_reversed_octal_ring(work):
    tones = [2e6, 3e6, 4e6, 7e6, -2e6, -3e6, -4e6, -7e6]
    forward = model.tone_gains(model.run_model(TYPICAL, work, code=16, mode="high", tones=tones))
    mirrored = model.tone_gains(model.run_model(TYPICAL, work, code=16, mode="high", tones=tones, ring="reversed"))
    for frequency in tones:
        assert abs(mirrored[-frequency] / forward[frequency].conjugate() + 1j) < 1e-6


def test_fit_reads_the_octal_cascade(work, tmp_path):
    gains = model.gains(model.run_model(centred(tmp_path), work, code=16, mode="high"))
    fc, pole = model.centre(gains, FS, "high")
    assert fc == pytest.approx(3e6, rel=0.002)
    assert abs(pole) == pytest.approx(abs(CH_OCTAL + CR * cmath.exp(1j * math.pi / 4)) / (CH_OCTAL + CR), abs=0.002)

    # the 4/4 form reads the same cascade about 1.6% low
    wanted = [2e6, 3e6, 4e6]
    quartet = fit_pole(wanted, [gains[f] for f in wanted], FS)
    assert 100 * (cmath.phase(quartet) * FS / (2 * math.pi) / 3e6 - 1) == pytest.approx(-1.6, abs=0.2)
    assert model.centre(gains, FS)[0] == pytest.approx(cmath.phase(quartet) * FS / (2 * math.pi))


# true centre of a lossy 4/8 stage: the X node decays over the gap on CH and after the share on CH + CR
def lossy_centre(params, code):
    values = {name.strip(): float(value) for name, _, value in
              (line.partition("=") for line in params.read_text().splitlines() if not line.startswith("#"))}
    cr = values[f"cr2_code{code}"]
    ch_x = values["ch_x2"] + values["c_out"]
    ch_y = values["ch_y2"] + values["c_load2"]
    g, gap = 1 / values["rout2"], values["gap"]
    a_x, a_y = ch_x / (ch_x + cr), ch_y / (ch_y + cr)
    decay = math.exp(-g * gap / ch_x - g * (PERIOD - gap) / (ch_x + cr))
    ring = np.array([[decay * a_x, 1j * decay * (1 - a_x) * math.exp(g * gap / ch_x)], [1 - a_y, a_y]])
    roots = np.linalg.eigvals(ring)
    return cmath.phase(roots[np.argmax(abs(roots))]) * FS / (2 * math.pi)


# the loss of the X nodes would pull a fit without a pole scale by 0.3% at code 16 and 1.5% at code 0
@pytest.mark.parametrize("code", [0, 16, 31])
def test_fit_follows_a_lossy_stage(work, code):
    fc = model.fit_fc(model.run_model(TYPICAL, work, code=code, mode="high"), FS, "high")
    assert fc == pytest.approx(lossy_centre(TYPICAL, code), rel=0.0015)


def test_trim_target_is_the_ideal_ratio(work, tmp_path):
    expected = 20 * math.log10(abs(octal_cascade(4e6)) / abs(octal_cascade(2e6)))
    params = centred(tmp_path)
    found = model.run_model(params, work, mode="high")
    assert found["trim_target_db"] == pytest.approx(expected, abs=2e-6)
    assert found["trim_target_db"] == pytest.approx(-0.9, abs=0.01)

    # the ideal cascade centred at 3 MHz balances exactly there
    gains = model.gains(model.run_model(params, work, code=16, mode="high"))
    assert 20 * math.log10(abs(gains[4e6]) / abs(gains[2e6])) == pytest.approx(expected, abs=0.002)


def test_decimated_output_matches_every_clock(work):
    every = model.gains(model.run_model(TYPICAL, work, code=16, mode="high"))
    fourth = model.gains(model.run_model(TYPICAL, work, code=16, mode="high", rate=4))
    for frequency, gain in every.items():
        assert abs(fourth[frequency] / gain - 1) < 1e-9


# The hand model above is exact for a lossless stage without a gap, and the model steps the same charge,
# so the two agree to rounding and to the settling left after 256 clocks (0.93^256, about 1e-8).
@pytest.mark.parametrize("rate", [1, 4])
def test_sar_reset_on_one_octal_stage(work, tmp_path, rate):
    params = centred(tmp_path, sample_lead=0.0)
    tones = [2e6, 3e6, 4e6, -3e6]
    kept = model.tone_gains(model.run_model(params, work, code=16, mode="high", first_stage=2, rate=rate,
                                            tones=tones))
    reset = model.tone_gains(model.run_model(params, work, code=16, mode="high", first_stage=2, rate=rate,
                                             tones=tones, sar_reset=True))
    for frequency in tones:
        assert abs(kept[frequency] / octal_with_sar(frequency, rate, 0.0) - 1) < 1e-6
        assert abs(reset[frequency] / octal_with_sar(frequency, rate, C_SAR) - 1) < 1e-6


# Stage 1 hands stage 2 a pure tone, so the reset costs the cascade what it costs stage 2 alone, losses and
# all. The typical case (CH 0.99 pF, CR 0.606 pF, 100 fF) loses 0.64 dB at every fourth clock and 2.9 dB at
# every clock, about three quarters of the lossless stage's 0.75 and 3.25 dB.
@pytest.mark.parametrize("rate, low, high", [(4, 0.55, 0.75), (1, 2.6, 3.2)])
def test_sar_reset_on_the_cascade(work, rate, low, high):
    kept = model.run_model(TYPICAL, work, code=16, mode="high", rate=rate)
    reset = model.run_model(TYPICAL, work, code=16, mode="high", rate=rate, sar_reset=True)
    loss = kept["model_gain_db"] - reset["model_gain_db"]
    assert low < loss < high

    alone = model.gains(model.run_model(TYPICAL, work, code=16, mode="high", rate=rate, first_stage=2))
    alone_reset = model.gains(model.run_model(TYPICAL, work, code=16, mode="high", rate=rate, first_stage=2,
                                              sar_reset=True))
    cascade = model.gains(kept)
    cascade_reset = model.gains(reset)
    for frequency in cascade:
        ratio = cascade_reset[frequency] / cascade[frequency]
        assert abs(ratio / (alone_reset[frequency] / alone[frequency]) - 1) < 1e-6


def test_sar_reset_in_mode_low(work, tmp_path):
    # after a conversion a 4/4 node shares (CH - c_sar) x with the bank's CR j x, so its pole is p - c_sar/(CH + CR)
    params = variant(tmp_path, IDEAL, sample_lead=0.0)
    ch = 1.40e-12 + 0.05e-12 + 0.55e-12
    reset = model.tone_gains(model.run_model(params, work, code=16, first_stage=2, sar_reset=True, tones=[3e6]))
    z = cmath.exp(2j * math.pi * 3e6 * PERIOD)
    pole = complex(ch, CR) / (ch + CR) - C_SAR / (ch + CR)
    expected = GM / (ch + CR) * (1 - 1 / z) / (2j * math.pi * 3e6) / (1 - pole / z)
    assert abs(reset[3e6] / expected - 1) < 1e-6


def check_refused(result, message):
    assert result.returncode != 0
    assert message in result.stderr
    assert not FIGURE.search(result.stdout)


@pytest.mark.parametrize("arguments, message", [
    (["+mode=medium"], "+mode=medium is neither low nor high"),
    (["+mode="], "is neither low nor high"),
    (["+rate=0"], "+rate=0 must be a whole number from 1"),
    (["+rate=four"], "must be a whole number from 1"),
    (["+rate=3"], "+rate=3 does not divide the 64-clock window"),
    (["+rate=4", "+window=66", "+tones=3e6"], "+rate=4 does not divide the 66-clock window"),
    (["+rate=4", "+tones=3e6,19e6"], "fall in the same bin of the 64-clock window at one sample every 4 clocks"),
    (["+rate=8", "+mode=high", "+tones=2e6", "+bins=10e6"], "fall in the same bin"),
    (["+rate=4", "+tones=3.1e6"], "periods of the tone"),
    (["+sar_reset", "+stages=1"], "+sar_reset needs stage 2's output"),
    (["+first_stage=2", "+stages=1"], "leaves out stage 1"),
    (["+first_stage=3"], "must be a whole number from 1 to 2"),
])
def test_bad_mode_or_rate(work, arguments, message):
    check_refused(raw_run(work, f"+params={TYPICAL}", "+code=16", *arguments), message)


def test_bad_mode_in_python(work):
    with pytest.raises(model.ModelError, match="neither low nor high"):
        model.run_model(TYPICAL, work, code=16, mode="middle")
    with pytest.raises(model.ModelError, match="neither low nor high"):
        model.centre({2e6: 1, 3e6: 1, 4e6: 1}, FS, "middle")
    run = subprocess.run([sys.executable, str(ROOT / "model" / "model.py"), str(TYPICAL), "--code", "16",
                          "--mode", "middle", "--work", str(work)], capture_output=True, text=True)
    assert run.returncode != 0
    assert "invalid choice" in run.stderr
    assert run.stdout == ""


def test_sar_capacitor_inside_the_load(work, tmp_path):
    check_refused(raw_run(work, f"+params={variant(tmp_path, TYPICAL, c_sar=0.6e-12)}", "+code=16"),
                  "the SAR capacitor is part of c_load2 and cannot exceed it")


def test_command_line_in_mode_high(work, tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "model" / "model.py"), str(centred(tmp_path)), "--code", "16",
                          "--mode", "high", "--work", str(work)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(figures["model_fc_mhz"]) == pytest.approx(3.0, rel=0.002)
