import cmath
import dataclasses
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "measure"), str(ROOT / "tests")]

import ideal_filter  # noqa: E402
import tone  # noqa: E402
from waveform import WaveformError  # noqa: E402

PLAN = tone.TonePlan()
POLE = cmath.rect(0.785, 2 * math.pi * 2.95e6 / 64e6)
CASES = ROOT / "tests" / "cases"


def check_known(result, delay=0.0):
    gain_db, image_db, centre = ideal_filter.analytic(PLAN, POLE, delay=delay)
    assert result.gain_db == pytest.approx(gain_db, abs=0.01)
    assert result.image_db == pytest.approx(image_db, abs=0.01)
    assert result.irr_db == pytest.approx(gain_db - image_db, abs=0.02)
    assert result.fc_mhz * 1e6 == pytest.approx(centre, rel=0.002)
    assert result.pole_mag == pytest.approx(abs(POLE), abs=0.002)


def test_ideal_pole():
    check_known(tone.measure(ideal_filter.ideal_table(PLAN, POLE), PLAN))


@pytest.mark.parametrize("delay", [7e-9, 40e-9])
def test_ideal_pole_with_delay(delay):
    check_known(tone.measure(ideal_filter.ideal_table(PLAN, POLE, delay=delay), PLAN), delay)


def test_fc_error_sign():
    fast = cmath.rect(0.785, 2 * math.pi * 3.09e6 / 64e6)
    result = tone.measure(ideal_filter.ideal_table(PLAN, fast), PLAN)
    assert result.fc_error_pct == pytest.approx(3.0, abs=0.01)


def test_swapped_i_and_q_flip_the_rejection():
    straight = tone.measure(ideal_filter.ideal_table(PLAN, POLE), PLAN)
    swapped = tone.measure(ideal_filter.ideal_table(PLAN, POLE, swap=True), PLAN)
    assert straight.irr_db > 10
    assert swapped.irr_db == pytest.approx(-straight.irr_db, abs=0.02)


def test_switched_tone_needs_the_discard():
    _, image_db, _ = ideal_filter.analytic(PLAN, POLE)
    table = ideal_filter.ideal_table(PLAN, POLE)
    with_discard = tone.measure(table, PLAN)
    without = tone.measure(table, dataclasses.replace(PLAN, discard=0.0))
    error_with = abs(with_discard.image_db - image_db)
    error_without = abs(without.image_db - image_db)
    assert error_with < 0.005
    assert error_without > 5 * error_with


def test_factor_of_two_in_gain_is_seen():
    single = tone.measure(ideal_filter.ideal_table(PLAN, POLE, gain=3.0), PLAN)
    double = tone.measure(ideal_filter.ideal_table(PLAN, POLE, gain=6.0), PLAN)
    assert double.gain_db - single.gain_db == pytest.approx(20 * math.log10(2), abs=0.01)
    assert double.irr_db == pytest.approx(single.irr_db, abs=0.01)


def test_table_round_trip(tmp_path):
    path = tmp_path / "tone.dat"
    ideal_filter.write_table(ideal_filter.ideal_table(PLAN, POLE), path, tone.COLUMNS)
    run = subprocess.run([sys.executable, str(ROOT / "measure" / "tone.py"), str(path)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert set(figures) >= {"gain_db", "image_db", "irr_db", "fc_mhz", "fc_error_pct"}
    assert float(figures["fc_mhz"]) == pytest.approx(2.95, rel=0.002)


def test_complex_gains_from_a_table_file(tmp_path):
    path = tmp_path / "tone.dat"
    ideal_filter.write_table(ideal_filter.ideal_table(PLAN, POLE), path, tone.COLUMNS)
    gains = tone.file_gains(path, PLAN)
    assert sorted(gains) == sorted(PLAN.wanted + (PLAN.image,))
    for frequency, gain in gains.items():
        expected = 3.0 / (1 - POLE * cmath.exp(-2j * math.pi * frequency / PLAN.fs)) ** 2
        assert abs(gain / expected - 1) < 0.002, f"{frequency / 1e6:+.0f} MHz"


def test_complex_gains_need_the_file(tmp_path):
    with pytest.raises(WaveformError, match="missing"):
        tone.file_gains(tmp_path / "absent.dat", PLAN)


@pytest.mark.parametrize("name", ["tone_garbled.dat", "tone_text.dat", "tone_no_output.dat", "absent.dat"])
def test_broken_table_fails_without_figures(name):
    run = subprocess.run([sys.executable, str(ROOT / "measure" / "tone.py"), str(CASES / name)],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert run.stdout == ""
    assert "tone: error:" in run.stderr


def test_short_record_fails():
    table = ideal_filter.ideal_table(PLAN, POLE, stop=2.5e-6)
    with pytest.raises(WaveformError, match="clock edges"):
        tone.measure(table, PLAN)


def test_missing_clock_swing_fails():
    table = ideal_filter.ideal_table(PLAN, POLE)
    table["clk"] = table["clk"] * 0
    with pytest.raises(WaveformError, match="clock"):
        tone.measure(table, PLAN)


def test_direct_operating_point_is_accepted():
    tone.check_operating_point(CASES / "run_direct_op.log")


def test_transient_operating_point_is_refused():
    with pytest.raises(WaveformError, match="fell back to a transient"):
        tone.check_operating_point(CASES / "run_transient_op.log")


def test_missing_log_is_refused(tmp_path):
    with pytest.raises(WaveformError, match="missing"):
        tone.check_operating_point(tmp_path / "run.log")


def test_run_folder_with_a_transient_operating_point_prints_nothing(tmp_path):
    ideal_filter.write_table(ideal_filter.ideal_table(PLAN, POLE), tmp_path / "tone.dat", tone.COLUMNS)
    (tmp_path / "run.log").write_text((CASES / "run_transient_op.log").read_text())
    run = subprocess.run([sys.executable, str(ROOT / "measure" / "tone.py")], capture_output=True, text=True,
                         env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode != 0
    assert run.stdout == ""


def test_cpu_seconds_per_clock_from_the_log():
    table = ideal_filter.ideal_table(PLAN, POLE)
    clocks = (table["time"][-1] - table["time"][0]) * PLAN.fs
    assert tone.cpu_seconds_per_clock(CASES / "run_direct_op.log", table) == pytest.approx(402.5 / clocks)


def test_log_without_a_transient_time_is_refused():
    with pytest.raises(WaveformError, match="transient analysis time"):
        tone.cpu_seconds_per_clock(CASES / "run_transient_op.log", ideal_filter.ideal_table(PLAN, POLE))


def test_i_alone_read_matches_the_complex_tones():
    complex_tones = tone.measure(ideal_filter.ideal_table(PLAN, POLE), PLAN)
    i_alone = tone.measure_i_alone(ideal_filter.i_alone_table(PLAN, POLE), PLAN)
    assert i_alone["irr_db"] == pytest.approx(complex_tones.irr_db, abs=0.05)
    assert i_alone["gain_db"] == pytest.approx(complex_tones.gain_db, abs=0.05)


@pytest.mark.parametrize("q_error", [0.03, -0.03])
def test_i_alone_read_sees_a_q_gain_error(q_error):
    clean = tone.measure_i_alone(ideal_filter.i_alone_table(PLAN, POLE), PLAN)
    skewed = tone.measure_i_alone(ideal_filter.i_alone_table(PLAN, POLE, q_error=q_error), PLAN)
    predicted = ideal_filter.i_alone_rejection(PLAN, POLE, q_error=q_error)
    assert skewed["irr_db"] == pytest.approx(predicted, abs=0.02)
    assert abs(skewed["irr_db"] - clean["irr_db"]) > 0.1


def test_i_alone_read_needs_its_window():
    table = ideal_filter.i_alone_table(PLAN, POLE, stop=1.2e-6)
    with pytest.raises(WaveformError):
        tone.measure_i_alone(table, PLAN)
