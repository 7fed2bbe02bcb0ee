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
BANK = [f"cr_code{code}" for code in range(32)]


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    folder = tmp_path_factory.mktemp("trim")
    model.compile_model(folder)
    return folder


def scaled_bank(tmp_path, factor):
    """The typical case with every bank capacitance scaled, as a process shift of CR would."""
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


def centre_at(params, work, code):
    return model.fit_fc(model.run_model(params, work, code=code), FS)


# a small bank needs a higher code, a large one a lower code
@pytest.mark.parametrize("factor, lowest, highest", [(0.90, 24, 31), (1.07, 5, 12), (1.00, 15, 17), (1.16, 0, 4)])
def test_trim_returns_to_three_megahertz(work, tmp_path, factor, lowest, highest):
    params = scaled_bank(tmp_path, factor)
    found = model.run_model(params, work)
    code = found["trim_code"]
    assert lowest <= code <= highest

    # the search's own balance agrees with the gains that it printed, and beats both neighbours
    assert found["trim_imbalance_db"] == pytest.approx(imbalance_db(found), abs=1e-5)
    for neighbour in (code - 1, code + 1):
        if 0 <= neighbour <= 31:
            assert abs(imbalance_db(model.run_model(params, work, code=neighbour))) >= abs(found["trim_imbalance_db"])

    # 3 MHz lies within one code step of the trimmed centre
    centre = model.fit_fc(found, FS)
    below, above = centre_at(params, work, code - 1), centre_at(params, work, code + 1)
    assert below < 3e6 < above
    assert centre == pytest.approx(3e6, abs=above - centre)


def test_both_picks_are_exercised(work, tmp_path):
    # successive approximation leaves the highest code whose centre is still low; the pick then
    # takes the code above when that balances better
    upper = model.run_model(scaled_bank(tmp_path, 0.90), work)
    lower = model.run_model(scaled_bank(tmp_path, 1.16), work)
    assert upper["trim_imbalance_db"] > 0
    assert lower["trim_imbalance_db"] < 0


@pytest.mark.parametrize("factor, end, side", [(0.86, 31, "low"), (1.21, 0, "high")])
def test_offset_beyond_the_range_fails(work, tmp_path, factor, end, side):
    params = scaled_bank(tmp_path, factor)
    message = f"trim out of range: code {end} still leaves fc {side}"
    with pytest.raises(model.ModelError, match=re.escape(message)) as caught:
        model.run_model(params, work)
    assert re.search(r"imbalance [-+]?\d+\.\d+ dB", str(caught.value))

    result = subprocess.run(["vvp", "-n", str(work / "nif_model.vvp"), f"+params={params}", "+search"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert message in result.stderr
    assert not [line for line in result.stdout.splitlines() if " = " in line]


def test_range_ends_are_reachable(work, tmp_path):
    # just inside either end the search still succeeds, so the failures above mark the ends of the range
    assert model.run_model(scaled_bank(tmp_path, 0.88), work)["trim_code"] >= 29
    assert model.run_model(scaled_bank(tmp_path, 1.19), work)["trim_code"] <= 1
