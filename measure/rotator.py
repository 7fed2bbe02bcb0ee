"""Failures of the rotator's Icarus bench on the RTL and on the netlist that Yosys makes from it.

Usage: python3 measure/rotator.py [RTL]

Run by signoff as the command of the rotator bench, with $SIGNOFF_DIR as the work folder. RTL defaults to
the project's rtl/rotator.sv.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = [ROOT / "tb" / "rotator_tb.sv", ROOT / "tb" / "rotator_reference.sv"]
SCRIPT = ROOT / "synth" / "rotator.ys"
TOOLS = ["yosys", "iverilog", "vvp"]


class RotatorError(Exception):
    pass


def kit_files():
    if not os.environ.get("PDK_ROOT"):
        raise RotatorError("PDK_ROOT is not set")
    cells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    liberty = cells / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    models = [cells / "verilog" / "sg13g2_stdcell.v", cells / "verilog" / "sg13g2_udp.v"]
    for path in [liberty, *models]:
        if not path.is_file():
            raise RotatorError(f"kit file {path} is missing")
    return liberty, models


def execute(arguments, folder, log, environment=None):
    with open(folder / log, "w") as stream:
        status = subprocess.run(arguments, cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                env=environment).returncode
    if status != 0:
        raise RotatorError(f"{arguments[0]} ended with status {status}, see {folder / log}")
    return (folder / log).read_text()


def link(path, target):
    if path.is_symlink() or path.exists():
        path.unlink()
    path.symlink_to(Path(target).resolve())


def synthesise(rtl, liberty, folder):
    folder.mkdir(parents=True, exist_ok=True)

    # yosys reads its inputs through links, because a .ys script cannot expand variables
    link(folder / "rotator.sv", rtl)
    link(folder / "cells.lib", liberty)
    execute(["yosys", "-q", "-l", "yosys.log", "-s", str(SCRIPT)], folder, "yosys.out",
            dict(os.environ, TMPDIR="/tmp"))

    netlist = folder / "rotator.v"
    if not netlist.is_file():
        raise RotatorError(f"yosys wrote no netlist {netlist}")
    return netlist


def failures_in(text, source):
    lines = [line for line in text.splitlines() if re.match(r"\s*failures\b", line)]
    if not lines:
        raise RotatorError(f"{source}: no failures line")
    if len(lines) > 1:
        raise RotatorError(f"{source}: {len(lines)} failures lines")
    match = re.fullmatch(r"failures = (\d+)", lines[0].strip())
    if not match:
        raise RotatorError(f"{source}: unparsed line '{lines[0]}'")
    return int(match.group(1))


def simulate(name, sources, folder, defines=(), parameters=None):
    folder.mkdir(parents=True, exist_ok=True)
    options = [f"-D{define}" for define in defines]
    options += [f"-Protator_tb.{key}={value}" for key, value in (parameters or {}).items()]

    # the bench comes first, so that its timescale also covers the netlist, which has none
    execute(["iverilog", "-g2012", "-gspecify", *options, "-o", f"{name}.vvp", "-s", "rotator_tb",
             *map(str, BENCH), *map(str, sources)], folder, f"{name}_compile.log")
    log = execute(["vvp", "-n", f"{name}.vvp"], folder, f"{name}.log")
    return failures_in(log, folder / f"{name}.log")


def run(folder, rtl=ROOT / "rtl" / "rotator.sv"):
    rtl = Path(rtl).resolve()
    missing = [tool for tool in TOOLS if not shutil.which(tool)]
    if missing:
        raise RotatorError(f"{', '.join(missing)} not on PATH")
    for path in [rtl, SCRIPT, *BENCH]:
        if not path.is_file():
            raise RotatorError(f"{path} is missing")
    liberty, models = kit_files()

    netlist = synthesise(rtl, liberty, folder / "synth")
    rtl_failures = simulate("rtl", [rtl], folder)
    netlist_failures = simulate("netlist", [netlist, *models], folder, defines=["NETLIST"])
    return {"failures": rtl_failures + netlist_failures, "rtl_failures": rtl_failures,
            "netlist_failures": netlist_failures}


def main(arguments):
    if len(arguments) > 1:
        print("usage: python3 measure/rotator.py [RTL]", file=sys.stderr)
        return 1
    if "SIGNOFF_DIR" not in os.environ:
        print("rotator: error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = run(Path(os.environ["SIGNOFF_DIR"]).resolve(), *map(Path, arguments))
    except (RotatorError, OSError) as error:
        print(f"rotator: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
