"""A whole-filter deck run as the trim bench's replay is, then read by its post script.

Usage: python3 measure/deck.py DECK POST [--rotator logic]

Run by signoff as the command of a whole-filter bench, with $SIGNOFF_DIR, $SIGNOFF_HEADER and
$SIGNOFF_NETLIST set. The deck's transient starts from its Newton operating point, passed on as nodesets,
and is run again without its largest step, then at ngspice's own truncation tolerance, where it stops on a
time step too small. The figures that the deck echoes and those of POST (a script under measure/, given
the run folder as $SIGNOFF_DIR) are printed; the whole-filter post scripts print the clocks that the
record spans. With --rotator logic the rotator runs in its logic view (benches/rotator_logic.inc), as the
trim replays do.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "measure"), str(ROOT / "model")]

import model  # noqa: E402
import trim  # noqa: E402
from waveform import WaveformError  # noqa: E402

ECHOED = re.compile(r"^([a-z][a-z0-9_]*) = ([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.M | re.I)


def run(deck, post, folder, header, netlist, view="transistor"):
    if view == "logic":
        netlist = trim.logic_netlist(netlist, folder / "logic")
    text = trim.compose(deck, header, netlist)
    trim.run_from_operating_point(text, folder)
    echoed = ECHOED.findall((folder / "run.log").read_text(errors="replace"))
    result = subprocess.run([sys.executable, str(ROOT / post)], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(folder)})
    if result.returncode != 0:
        raise trim.TrimError(f"{post}: {result.stderr.strip() or f'exit {result.returncode}'}")
    return [f"{name} = {value}" for name, value in echoed] + result.stdout.strip().splitlines()


def main(argv):
    view = "transistor"
    if len(argv) == 5 and argv[3] == "--rotator" and argv[4] in ("logic", "transistor"):
        view = argv[4]
    elif len(argv) != 3:
        print("usage: deck.py DECK POST [--rotator logic]", file=sys.stderr)
        return 2
    signoff = trim.signoff_run("deck")
    if signoff is None:
        return 1
    folder, header, netlist = signoff
    try:
        lines = run(argv[1], argv[2], folder / "run", header, netlist, view)
    except (trim.TrimError, WaveformError, model.ModelError, OSError) as error:
        print(f"deck: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
