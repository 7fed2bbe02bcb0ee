import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "measure")]

import model  # noqa: E402

TYPICAL = ROOT / "tests" / "cases" / "model_tt.params"
FS = 64e6
BANK = [f"{prefix}{code}" for prefix in ("cr_code", "cr2_code") for code in range(32)]


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    folder = tmp_path_factory.mktemp("trim")
    model.compile_model(folder)
    return folder


def scaled_bank(tmp_path, factor):
    """The typical case with the banks of both stages scaled, as a process shift of CR would."""
    lines = []
    for line in TYPICAL.read_text().splitlines():
        name, _, value = line.partition("=")
        if name.strip() in BANK:
            line = f"{name.strip()} = {float(value) * factor!r}"
        lines.append(line)
    path = tmp_path / f"model_bank_{factor}.params"
    path.write_text("\n".join(lines) + "\n")
    return path


def imbalance_db(figures):
    gains = model.gains(figures)
    return 20 * math.log10(abs(gains[4e6]) / abs(gains[2e6]))


def check_trim(params, work, lowest, highest, mode="low"):
    found = model.run_model(params, work, mode=mode)
    code = found["trim_code"]
    assert lowest <= code <= highest
    below, above = (model.run_model(params, work, code=neighbour, mode=mode) for neighbour in (code - 1, code + 1))

    # the search's own balance agrees with the gains that it printed, and beats both neighbours
    target = found["trim_target_db"]
    assert found["trim_imbalance_db"] == pytest.approx(imbalance_db(found), abs=1e-5)
    for neighbour in (below, above):
        assert abs(imbalance_db(neighbour) - target) >= abs(found["trim_imbalance_db"] - target)

    # 3 MHz lies within one code step of the trimmed centre
    centre = model.fit_fc(found, FS, mode)
    lower, upper = model.fit_fc(below, FS, mode), model.fit_fc(above, FS, mode)
    assert lower < 3e6 < upper
    assert centre == pytest.approx(3e6, abs=upper - centre)
    return found


# a small bank needs a higher code, a large one a lower code
@pytest.mark.parametrize("factor, lowest, highest", [(0.90, 24, 31), (1.07, 5, 12), (1.00, 15, 17), (1.16, 0, 4)])
def test_trim_returns_to_three_megahertz(work, tmp_path, factor, lowest, highest):
    found = check_trim(scaled_bank(tmp_path, factor), work, lowest, highest)
    assert found["trim_target_db"] == 0


# the 4/8 stage moves 0.65% a code against 0.93%, so a bank 10% small needs more codes than in MODE low
def test_trim_in_mode_high(work, tmp_path):
    found = check_trim(scaled_bank(tmp_path, 0.90), work, 26, 30, mode="high")

    # the 4/8 cascade balances below 0 dB, at the ratio of its own closed form
    assert found["trim_target_db"] == pytest.approx(-0.897, abs=0.005)


def test_both_picks_are_exercised(work, tmp_path):
    # successive approximation leaves the highest code whose centre is still low; the pick then
    # takes the code above when that balances better
    upper = model.run_model(scaled_bank(tmp_path, 0.90), work)
    lower = model.run_model(scaled_bank(tmp_path, 1.16), work)
    assert upper["trim_imbalance_db"] > 0
    assert lower["trim_imbalance_db"] < 0


@pytest.mark.parametrize("factor, end, side, mode", [(0.86, 31, "low", "low"), (1.21, 0, "high", "low"),
                                                     (0.87, 31, "low", "high"), (1.20, 0, "high", "high")])
def test_offset_beyond_the_range_fails(work, tmp_path, factor, end, side, mode):
    params = scaled_bank(tmp_path, factor)
    message = f"trim out of range: code {end} still leaves fc {side}"
    with pytest.raises(model.ModelError, match=re.escape(message)) as caught:
        model.run_model(params, work, mode=mode)
    assert re.search(r"imbalance [-+]?\d+\.\d+ dB, target [-+]?\d+\.\d+ dB", str(caught.value))

    # the command line fails on the same path in both modes, so it is run once, in the faster mode
    if mode == "high":
        return
    result = subprocess.run(["vvp", "-n", str(work / "nif_model.vvp"), f"+params={params}", "+search"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert message in result.stderr
    assert not [line for line in result.stdout.splitlines() if " = " in line]


def test_range_ends_are_reachable(work, tmp_path):
    # just inside either end the search still succeeds, so the failures above mark the ends of the range
    assert model.run_model(scaled_bank(tmp_path, 0.88), work)["trim_code"] >= 29
    assert model.run_model(scaled_bank(tmp_path, 1.19), work)["trim_code"] <= 1
