import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "measure"), str(ROOT / "tests")]

import startup  # noqa: E402
from ideal_filter import write_table  # noqa: E402
from waveform import WaveformError  # noqa: E402

RUNNING = 10e-6


def enable_case(delay, tau=0.2e-6, final=RUNNING):
    """VDD up from the start, EN at 1 us, the current rising delay after EN."""
    time = np.linspace(0, 5e-6, 5001)
    start = 1e-6 + delay
    current = np.where(time < start, 1e-12, final * (1 - np.exp(-(time - start) / tau)))
    return {"time": time, "vdd": np.full_like(time, 1.2), "en": np.where(time < 1e-6, 0.0, 1.2), "imirror": current}


def ramp_case(up_at, tau=0.2e-6, final=RUNNING):
    """VDD ramped over 10 us with EN tied to it, the current rising from up_at."""
    time = np.linspace(0, 14e-6, 14001)
    supply = np.minimum(time / 10e-6, 1.0) * 1.2
    current = np.where(time < up_at, 1e-12, final * (1 - np.exp(-(time - up_at) / tau)))
    return {"time": time, "vdd": supply, "en": supply, "imirror": current}


def write_case(folder, enable, ramp, running_ua=10.0, design_ua=10.0):
    folder.mkdir(exist_ok=True)
    (folder / "startup_op.txt").write_text(f"i_run_ua = {running_ua}\ni_design_ua = {design_ua}\n")
    write_table(enable, folder / "startup_enable.dat", startup.COLUMNS)
    write_table(ramp, folder / "startup_ramp.dat", startup.COLUMNS)
    return folder


def rise(tau):
    # time to enter the 10% band of an exponential
    return tau * np.log(10)


def test_enable_edge_timed_from_the_edge(tmp_path):
    result = startup.measure(write_case(tmp_path / "run", enable_case(0.3e-6), ramp_case(5e-6)))
    assert result["t_start_us"] == pytest.approx(0.3 + rise(0.2), abs=0.002)


def test_ramp_timed_from_ninety_five_percent(tmp_path):
    # the bias comes up at 5 us, long before VDD reaches 95% at 9.5 us: already up then, so 0
    result = startup.measure(write_case(tmp_path / "run", enable_case(0.0, tau=0.01e-6), ramp_case(5e-6)))
    assert result["t_start_us"] == pytest.approx(rise(0.01), abs=0.002)
    late = startup.measure(write_case(tmp_path / "late", enable_case(0.0, tau=0.01e-6), ramp_case(10.5e-6)))
    assert late["t_start_us"] == pytest.approx(1.0 + rise(0.2), abs=0.002)


@pytest.mark.parametrize("slow", ["enable", "ramp"])
def test_worst_case_in_either_order(tmp_path, slow):
    enable = enable_case(1.2e-6 if slow == "enable" else 0.1e-6)
    ramp = ramp_case(10.7e-6 if slow == "ramp" else 9.6e-6)
    result = startup.measure(write_case(tmp_path / "run", enable, ramp))
    expected = (1.2 if slow == "enable" else 1.2) + rise(0.2)
    assert result["worst_case"] == slow
    assert result["t_start_us"] == pytest.approx(expected, abs=0.002)


def test_already_running_reads_zero(tmp_path):
    running = ramp_case(0.0)
    enable = enable_case(0.0)
    enable["imirror"] = np.full_like(enable["time"], RUNNING)
    result = startup.measure(write_case(tmp_path / "run", enable, running))
    assert result["t_start_us"] == 0


def test_bias_that_never_starts_reads_the_rest_of_the_record(tmp_path):
    dead = enable_case(0.0)
    dead["imirror"] = np.full_like(dead["time"], 1e-12)
    result = startup.measure(write_case(tmp_path / "run", dead, ramp_case(5e-6)))
    assert result["t_start_us"] == pytest.approx(4.0, abs=0.002)
    assert result["worst_case"] == "enable"
    assert any("enable: bias current" in note for note in result["notes"])


def test_current_that_falls_away_reads_the_rest_of_the_record(tmp_path):
    fading = ramp_case(5e-6)
    fading["imirror"] = np.where(fading["time"] > 13.5e-6, 0.5 * RUNNING, fading["imirror"])
    result = startup.measure(write_case(tmp_path / "run", enable_case(0.1e-6), fading))
    assert result["t_start_us"] == pytest.approx(14.0 - 9.5, abs=0.002)
    assert any("ramp: bias current" in note for note in result["notes"])


def test_record_too_short_to_judge_fails(tmp_path):
    short = {name: values[:3501] for name, values in enable_case(0.1e-6).items()}
    with pytest.raises(WaveformError, match="record ends"):
        startup.measure(write_case(tmp_path / "run", short, ramp_case(5e-6)))


def test_running_current_far_from_design_fails(tmp_path):
    with pytest.raises(WaveformError, match="design value"):
        startup.measure(write_case(tmp_path / "run", enable_case(0.1e-6), ramp_case(5e-6), running_ua=2.0))


def test_missing_table_fails_without_figures(tmp_path):
    folder = write_case(tmp_path / "run", enable_case(0.1e-6), ramp_case(5e-6))
    (folder / "startup_ramp.dat").unlink()
    result = subprocess.run([sys.executable, str(ROOT / "measure" / "startup.py"), str(folder)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "startup: error:" in result.stderr
