import cmath
import dataclasses
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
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


@pytest.mark.xfail(strict=True, reason="the filter's own start-up transient is still in the first window at 0.5 us, and "
                   "the drift term of the fit follows part of it, so fc reads 3.011% where 3.000 +- 0.01 is asked")
def test_fc_error_sign():
    fast = cmath.rect(0.785, 2 * math.pi * 3.09e6 / 64e6)
    result = tone.measure(ideal_filter.ideal_table(PLAN, fast), PLAN)
    assert result.fc_error_pct == pytest.approx(3.0, abs=0.01)


def test_fc_error_sign_after_the_start_up_transient():
    later = dataclasses.replace(PLAN, first_window=0.8e-6, switch_time=1.8e-6)
    fast = cmath.rect(0.785, 2 * math.pi * 3.09e6 / 64e6)
    result = tone.measure(ideal_filter.ideal_table(later, fast, stop=3.35e-6), later)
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
    clocks = round((table["time"][-1] - table["time"][0]) * PLAN.fs)
    assert tone.cpu_seconds_per_clock(CASES / "run_direct_op.log", table) == pytest.approx(402.5 / clocks)


def test_log_without_a_transient_time_is_refused():
    with pytest.raises(WaveformError, match="transient analysis time"):
        tone.cpu_seconds_per_clock(CASES / "run_transient_op.log", ideal_filter.ideal_table(PLAN, POLE))


def test_i_alone_read_matches_the_complex_tones():
    complex_tones = tone.measure(ideal_filter.ideal_table(PLAN, POLE), PLAN)
    i_alone = tone.measure_shared_window(ideal_filter.i_alone_table(PLAN, POLE), PLAN)
    assert i_alone["irr_db"] == pytest.approx(complex_tones.irr_db, abs=0.05)
    assert i_alone["gain_db"] == pytest.approx(complex_tones.gain_db, abs=0.05)


@pytest.mark.parametrize("q_error", [0.03, -0.03])
def test_i_alone_read_sees_a_q_gain_error(q_error):
    clean = tone.measure_shared_window(ideal_filter.i_alone_table(PLAN, POLE), PLAN)
    skewed = tone.measure_shared_window(ideal_filter.i_alone_table(PLAN, POLE, q_error=q_error), PLAN)
    predicted = ideal_filter.i_alone_rejection(PLAN, POLE, q_error=q_error)
    assert skewed["irr_db"] == pytest.approx(predicted, abs=0.02)
    assert abs(skewed["irr_db"] - clean["irr_db"]) > 0.1


def test_i_alone_read_needs_its_window():
    table = ideal_filter.i_alone_table(PLAN, POLE, stop=1.2e-6)
    with pytest.raises(WaveformError):
        tone.measure_shared_window(table, PLAN)


# offset and drift of the outputs

RAMP = {"offset": 0.2 - 0.1j, "drift": 20e3 + 8e3j}


def constant_only_gains(table, plan, windows):
    """The read before the drift was fitted: each bin against a constant alone."""
    gains = {}
    for start, frequencies in windows:
        times, output, source = tone.window_record(table, plan, start)
        terms = sorted(set(frequencies) | {-f for f in frequencies})
        design = np.column_stack([np.ones_like(times)] + [np.exp(2j * math.pi * f * times) for f in terms])
        response = dict(zip(terms, np.linalg.lstsq(design, output, rcond=None)[0][1:]))
        stimulus = dict(zip(terms, np.linalg.lstsq(design, source, rcond=None)[0][1:]))
        gains.update({f: response[f] / stimulus[f] for f in frequencies})
    return gains


def test_drifting_offset_leaves_the_rejection():
    clean = tone.measure(ideal_filter.ideal_table(PLAN, POLE), PLAN)
    drifting = tone.measure(ideal_filter.ideal_table(PLAN, POLE, **RAMP), PLAN)
    assert drifting.irr_db == pytest.approx(clean.irr_db, abs=0.05)
    assert drifting.gain_db == pytest.approx(clean.gain_db, abs=0.05)
    assert drifting.fc_mhz == pytest.approx(clean.fc_mhz, rel=0.001)


def test_constant_alone_misreads_a_drifting_offset():
    clean = tone.measure(ideal_filter.ideal_table(PLAN, POLE), PLAN)
    windows = [(PLAN.first_window, PLAN.wanted), (PLAN.second_window, (PLAN.image,))]
    gains = constant_only_gains(ideal_filter.ideal_table(PLAN, POLE, **RAMP), PLAN, windows)
    irr_db = 20 * math.log10(abs(gains[PLAN.centre]) / abs(gains[PLAN.image]))
    assert abs(irr_db - clean.irr_db) > 0.3


def test_drifting_offset_leaves_the_in_phase_read():
    drive = ideal_filter.in_phase_drive(PLAN)
    clean = tone.measure_shared_window(ideal_filter.shared_window_table(PLAN, POLE, drive), PLAN)
    drifting = tone.measure_shared_window(ideal_filter.shared_window_table(PLAN, POLE, drive, **RAMP), PLAN)
    assert drifting["irr_db"] == pytest.approx(clean["irr_db"], abs=0.05)
    assert drifting["gain_db"] == pytest.approx(clean["gain_db"], abs=0.05)


def test_in_phase_read_matches_the_complex_tones():
    complex_tones = tone.measure(ideal_filter.ideal_table(PLAN, POLE), PLAN)
    table = ideal_filter.shared_window_table(PLAN, POLE, ideal_filter.in_phase_drive(PLAN))
    in_phase = tone.measure_shared_window(table, PLAN)
    assert in_phase["irr_db"] == pytest.approx(complex_tones.irr_db, abs=0.05)
    assert in_phase["gain_db"] == pytest.approx(complex_tones.gain_db, abs=0.05)


def test_in_phase_drive_starts_at_a_zero_crossing():
    function, _ = ideal_filter.in_phase_drive(PLAN)
    assert abs(function(np.array([0.0]))[0]) < 1e-15


# gain error at stage 1's Q input, as a mismatch of stage 1's Q Gm gives

@pytest.mark.parametrize("q_error", [0.03, -0.03])
def test_in_phase_read_sees_a_q_error_at_stage_1(q_error):
    drive = ideal_filter.in_phase_drive(PLAN)
    clean = tone.measure_shared_window(ideal_filter.shared_window_table(PLAN, POLE, drive), PLAN)
    table = ideal_filter.shared_window_table(PLAN, POLE, drive, q_error_input=q_error)
    skewed = tone.measure_shared_window(table, PLAN)
    gain_db, image_db = ideal_filter.shared_window_read(PLAN, POLE, drive, q_error_input=q_error)
    assert skewed["gain_db"] == pytest.approx(gain_db, abs=0.01)
    assert skewed["image_db"] == pytest.approx(image_db, abs=0.01)
    assert skewed["irr_db"] == pytest.approx(gain_db - image_db, abs=0.02)
    assert abs(skewed["gain_db"] - clean["gain_db"]) > 0.1


def test_i_alone_read_is_blind_to_a_q_error_at_stage_1():
    drive = ideal_filter.i_alone_drive(PLAN)
    clean = tone.measure_shared_window(ideal_filter.shared_window_table(PLAN, POLE, drive), PLAN)
    skewed = tone.measure_shared_window(
        ideal_filter.shared_window_table(PLAN, POLE, drive, q_error_input=0.03), PLAN)
    assert skewed["gain_db"] == pytest.approx(clean["gain_db"], abs=1e-6)
    assert skewed["irr_db"] == pytest.approx(clean["irr_db"], abs=1e-6)


def test_complex_tones_see_a_q_error_at_stage_1_in_the_gain():
    clean = tone.measure(ideal_filter.ideal_table(PLAN, POLE), PLAN)
    skewed = tone.measure(ideal_filter.ideal_table(PLAN, POLE, q_error_input=0.03), PLAN)
    assert skewed.gain_db - clean.gain_db == pytest.approx(20 * math.log10(1.015), abs=0.005)
    assert skewed.irr_db == pytest.approx(clean.irr_db, abs=0.01)


# fits that cannot be made

def test_too_few_samples_fail_the_fit():
    times = np.arange(10) / PLAN.fs
    with pytest.raises(WaveformError, match="too few"):
        tone.fit_phasors(times, np.zeros(10, complex), PLAN.wanted)


def test_singular_fit_fails():
    times = np.zeros(64)
    with pytest.raises(WaveformError):
        tone.fit_phasors(times, np.zeros(64, complex), PLAN.wanted)
    aliased = np.arange(64) / PLAN.fs
    with pytest.raises(WaveformError, match="singular"):
        tone.fit_phasors(aliased, np.zeros(64, complex), (3e6, 67e6))


def test_ideal_pole_in_the_short_windows_of_mode_low():
    low = tone.plan_for("low")
    assert low.window_clocks == 32 and low.first_window == PLAN.first_window and low.discard == PLAN.discard
    result = tone.measure(ideal_filter.ideal_table(low, POLE, stop=low.stop), low)
    gain_db, image_db, centre = ideal_filter.analytic(low, POLE)
    assert result.gain_db == pytest.approx(gain_db, abs=0.01)
    assert result.image_db == pytest.approx(image_db, abs=0.01)
    assert result.fc_mhz * 1e6 == pytest.approx(centre, rel=0.002)


def test_figures_count_the_clocks_of_the_record(tmp_path):
    table = ideal_filter.ideal_table(PLAN, POLE)
    path = tmp_path / "tone.dat"
    columns = ["time", *tone.COLUMNS]
    path.write_text(" ".join(columns) + "\n" + "\n".join(" ".join(f"{table[name][row]:.12g}" for name in columns)
                                                        for row in range(len(table["time"]))) + "\n")
    lines = tone.figures(path)
    assert f"clocks = {tone.clocks(table, PLAN)}" in lines
    assert tone.clocks(table, PLAN) == round((table["time"][-1] - table["time"][0]) * 64e6)
