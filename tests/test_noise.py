import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import noise  # noqa: E402
from waveform import WaveformError  # noqa: E402

SCRIPT = ROOT / "measure" / "noise.py"


def test_ktc_part_by_hand():
    # 4 k T Cs / (gm Ts)^2 over 1 MHz of 32 MHz: two nodes, each with its own and the carried charge,
    # Cs = 2.00 pF in series with 0.606 pF, T = 300.15 K
    series = 2.00e-12 * 0.606e-12 / 2.606e-12
    expected = math.sqrt(4 * 1.380649e-23 * 300.15 * series / (125e-6 / 64e6) ** 2 / 32)
    result = noise.estimate(125e-6, 1e-12, 27.0)
    assert result["ktc_uvrms"] == pytest.approx(expected * 1e6, rel=1e-6)
    assert result["ktc_uvrms"] == pytest.approx(7.95, abs=0.01)


def test_carried_charge_doubles_the_ktc_power():
    # the switch's own charge alone would give 5.62 uVrms at 27 C, 125 uS
    result = noise.estimate(125e-6, 1e-12, 27.0)
    assert result["ktc_uvrms"] == pytest.approx(5.62 * math.sqrt(2), abs=0.01)


def test_stage_gain_by_hand():
    # pole 0.7675 + 0.2325j at angle 0.2945 rad, so |1 - p/z| = 1 - |p| at the centre
    a = 2.00 / 2.606
    expected = 125e-6 / 64e6 / 2.606e-12 / (1 - math.hypot(a, 1 - a))
    assert noise.stage_gain(125e-6) == pytest.approx(expected, rel=1e-3)


def test_doubling_gm_halves_the_ktc_part():
    single = noise.estimate(125e-6, 1e-12, 27.0)
    double = noise.estimate(250e-6, 1e-12, 27.0)
    assert double["ktc_uvrms"] == pytest.approx(single["ktc_uvrms"] / 2, rel=1e-6)


def test_parts_add_in_power_and_stage_two_is_divided_by_the_gain():
    result = noise.estimate(125e-6, 10e-6, 27.0)
    stage = math.hypot(10.0, result["ktc_uvrms"])
    assert result["vn_uvrms"] == pytest.approx(stage * math.sqrt(1 + 1 / result["stage_gain"] ** 2), rel=1e-9)


def test_hot_is_noisier_than_cold():
    assert noise.estimate(125e-6, 1e-12, 85.0)["ktc_uvrms"] > noise.estimate(125e-6, 1e-12, -40.0)["ktc_uvrms"]


def run(tmp_path, text, temp="27"):
    path = tmp_path / "noise.txt"
    if text is not None:
        path.write_text(text)
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_TEMP": temp} if temp else {"PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True, env=environment)


def test_command_prints_the_figure(tmp_path):
    result = run(tmp_path, "gm_us = 125\nvn_gm_uvrms = 13\n")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["vn_uvrms"]) == pytest.approx(15.760, abs=0.01)


@pytest.mark.parametrize("text", [None, "", "gm_us = 125\n", "gm_us = 125\nvn_gm_uvrms = nan\n",
                                  "gm_us = 125\nvn_gm_uvrms 13\n", "gm_us = -125\nvn_gm_uvrms = 13\n"])
def test_broken_figures_fail_without_a_figure(tmp_path, text):
    result = run(tmp_path, text)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "noise: error:" in result.stderr


def test_missing_temperature_fails(tmp_path):
    result = run(tmp_path, "gm_us = 125\nvn_gm_uvrms = 13\n", temp=None)
    assert result.returncode != 0
    assert result.stdout == ""


def test_read_figures_names_the_missing_one(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("vn_gm_uvrms = 13\n")
    with pytest.raises(WaveformError, match="gm_us"):
        noise.read_figures(path)
