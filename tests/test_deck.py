"""The whole-filter deck runner: echoed figures, the post script's figures and its failures."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
import deck  # noqa: E402
import trim  # noqa: E402

LOG = """Total iterations = 44533
Transient analysis time = 17.2
sample_ns = 0.0412
vcm_v = 2.93e-01
note = not a number
"""


@pytest.fixture
def fake_run(monkeypatch):
    def run_from_operating_point(text, folder, fallback=None):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.log").write_text(LOG)

    monkeypatch.setattr(trim, "compose", lambda name, header, netlist: "deck")
    monkeypatch.setattr(trim, "run_from_operating_point", run_from_operating_point)


def post_script(tmp_path, body):
    path = tmp_path / "post.py"
    path.write_text(body)
    return str(path)


def test_echoed_and_post_figures(fake_run, tmp_path):
    post = post_script(tmp_path, "import os\nprint('gain_db = 19.9')\nprint(os.environ['SIGNOFF_DIR'])\n")
    lines = deck.run("benches/sar.sp", post, tmp_path / "run", "header", "netlist")
    assert lines[:2] == ["sample_ns = 0.0412", "vcm_v = 2.93e-01"]
    assert lines[2] == "gain_db = 19.9"
    assert lines[3] == str(tmp_path / "run")


def test_failing_post_fails_the_run(fake_run, tmp_path):
    post = post_script(tmp_path, "import sys\nprint('tone: error: no window', file=sys.stderr)\nsys.exit(1)\n")
    with pytest.raises(trim.TrimError, match="no window"):
        deck.run("benches/sar.sp", post, tmp_path / "run", "header", "netlist")


def test_missing_environment_prints_no_figure(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert deck.main(["deck.py", "benches/settle.sp", "measure/settle.py"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_DIR is not set" in captured.err
