"""The trim bench's replay (rotator logic view) at a code given by the run, for the code record's end codes.

Run by signoff as the command of bench replay in records/records.toml, with --at code=N.
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "measure"), str(ROOT / "model")]

import model  # noqa: E402
import trim  # noqa: E402
from waveform import WaveformError  # noqa: E402


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        text = os.environ["SIGNOFF_CODE"]
    except KeyError as missing:
        print(f"replay: error: {missing.args[0]} is not set (run with --at code=N)", file=sys.stderr)
        return 1
    try:
        code = float(text)
    except ValueError:
        code = -1.0
    if code != int(code) or not 0 <= code <= 31:
        print(f"replay: error: code {text!r} is not a whole number from 0 to 31", file=sys.stderr)
        return 1
    try:
        figures = trim.replay(int(code), header, netlist, folder / "replay", inphase=False)
    except (trim.TrimError, WaveformError, model.ModelError, OSError) as error:
        print(f"replay: error: {error}", file=sys.stderr)
        return 1
    print(f"code = {int(code)}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
