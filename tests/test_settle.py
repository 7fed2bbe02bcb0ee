import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import settle  # noqa: E402
from waveform import WaveformError  # noqa: E402

TIME = np.linspace(0, 8e-6, 8001)
ENABLE_AT = 1e-6


def settling(tau, final=0.30, delay=0.0):
    """Zero until EN (plus delay), then an exponential approach to final."""
    start = ENABLE_AT + delay
    return np.where(TIME < start, 0.0, final * (1 - np.exp(-(TIME - start) / tau)))


def table(**pairs):
    result = {
        "time": TIME,
        "en": np.where(TIME < ENABLE_AT, 0.0, 1.2),
        "vcm": settling(0.1e-6),
    }
    for pair in settle.PAIRS:
        result[pair] = pairs.get(pair, settling(0.3e-6))
    return result


def expected(tau, delay=0.0, final=0.30):
    # the band is CM_BAND about a reference that is itself still settling; both are exponentials
    time = TIME[TIME >= ENABLE_AT]
    reference = final * (1 - np.exp(-(time - ENABLE_AT) / 0.1e-6))
    value = np.where(time < ENABLE_AT + delay, 0.0, final * (1 - np.exp(-(time - ENABLE_AT - delay) / tau)))
    outside = np.nonzero(np.abs(value - reference) > settle.CM_BAND)[0]
    return (time[outside[-1] + 1] - ENABLE_AT) * 1e6


def test_known_settling():
    result = settle.measure(table())
    assert result["t_cm_us"] == pytest.approx(expected(0.3e-6), abs=0.002)
    assert result["t_cm_us"] == pytest.approx(0.3 * np.log(0.30 / 0.025), rel=0.1)


@pytest.mark.parametrize("slow", ["cm_i1", "cm_q2"])
def test_worst_pair_in_either_place(slow):
    result = settle.measure(table(**{slow: settling(1.0e-6)}))
    assert result["t_cm_us"] == pytest.approx(expected(1.0e-6), abs=0.002)
    assert result["t_cm_us"] > 2


def test_worst_pair_order_does_not_matter():
    first = settle.measure(table(cm_i1=settling(0.5e-6), cm_q1=settling(0.9e-6)))
    second = settle.measure(table(cm_i1=settling(0.9e-6), cm_q1=settling(0.5e-6)))
    assert first["t_cm_us"] == pytest.approx(second["t_cm_us"])
    assert first["t_cm_us"] == pytest.approx(expected(0.9e-6), abs=0.002)


SPAN_US = (TIME[-1] - ENABLE_AT) * 1e6


def unsettled(result, name):
    assert result["t_cm_us"] == pytest.approx(SPAN_US, abs=0.002)
    assert result["t_cm_us"] > 5
    assert any(name in note for note in result["notes"])


def test_bias_that_never_starts_reads_the_whole_record():
    dead = table(**{pair: np.zeros_like(TIME) for pair in settle.PAIRS})
    dead["vcm"] = np.zeros_like(TIME)
    unsettled(settle.measure(dead), "VCM")


def test_common_mode_on_the_wrong_level_reads_the_whole_record():
    unsettled(settle.measure(table(cm_q1=settling(0.2e-6, final=0.6))), "cm_q1")


def test_common_mode_that_leaves_its_band_reads_the_whole_record():
    drifting = settling(0.3e-6) + np.where(TIME > 7.5e-6, 0.05, 0.0)
    unsettled(settle.measure(table(cm_i2=drifting)), "cm_i2")


def test_settling_too_late_to_show_reads_the_whole_record():
    unsettled(settle.measure(table(cm_q2=settling(0.3e-6, delay=5.8e-6))), "cm_q2")


def test_record_too_short_to_judge_fails():
    short = {name: values[TIME <= 5e-6] for name, values in table().items()}
    with pytest.raises(WaveformError, match="record ends"):
        settle.measure(short)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "settle.dat"
    path.write_text("time en vcm cm_i1\n0 0 0 0\n1e-9 0 0 0\n")
    with pytest.raises(WaveformError, match="no column"):
        settle.measure(settle.read_table(path, settle.COLUMNS))


def test_figures_count_the_clocks_of_the_record(tmp_path):
    data = table()
    path = tmp_path / "settle.dat"
    columns = ["time", *settle.COLUMNS]
    path.write_text(" ".join(columns) + "\n" + "\n".join(" ".join(f"{data[name][row]:.9g}" for name in columns)
                                                        for row in range(len(TIME))) + "\n")
    assert settle.figures(path)[-1] == "clocks = 512"
