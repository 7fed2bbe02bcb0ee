import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RTL = ROOT / "rtl" / "rotator.sv"
sys.path[:0] = [str(ROOT / "measure"), str(ROOT / "synth")]

import rotator  # noqa: E402
import rotator_spice  # noqa: E402

RING_RESET = re.compile(r"always_ff @\(posedge CLK or negedge run\)\n(\s*)if \(!run\)\n\s*ring <= 8'b0000_0001;\n"
                        r"\s*else\n\s*(ring <= .*;)")
PORTS = ["CLK", "EN", "MODE", "S1", "S2", "S3", "S4", "T1", "T2", "T3", "T4", "T5", "T6", "T7", "T8",
         "T1O", "T3O", "T5O", "T7O", "MERGE", "SAMPLE"]
FAULTS = ["rotator_first_flop_nor.patch", "rotator_mode_enable_only.patch"]


def command(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "measure" / "rotator.py"), *map(str, arguments)],
                          env=environment, capture_output=True, text=True)


def figures(stdout):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", stdout, re.M)}


def edited_rtl(folder, old, new):
    folder.mkdir(parents=True, exist_ok=True)
    text = RTL.read_text()
    changed = old.sub(new, text) if isinstance(old, re.Pattern) else text.replace(old, new)
    assert changed != text
    copy = folder / "rotator.sv"
    copy.write_text(changed)
    return copy


def test_failures_line_is_read():
    assert rotator.failures_in((CASES / "rotator_passed.log").read_text(), "log") == 0
    assert rotator.failures_in("FAIL at 4.906 ns, reset: S4..S1 xxxx\nfailures = 12\n", "log") == 12


@pytest.mark.parametrize("case", ["rotator_garbled.log", "rotator_cut_short.log"])
def test_stored_broken_log_fails(case):
    with pytest.raises(rotator.RotatorError):
        rotator.failures_in((CASES / case).read_text(), case)


@pytest.mark.parametrize("text", ["", "failures = 1\nfailures = 0\n", "failures: 0\n", "failures = -1\n",
                                  "failures = 2 of 9\n", "failures =\n"])
def test_missing_or_garbled_failures_line_fails(text):
    with pytest.raises(rotator.RotatorError):
        rotator.failures_in(text, "log")


def test_command_without_its_run_folder_prints_no_figure():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "measure" / "rotator.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "SIGNOFF_DIR" in result.stderr


def test_missing_rtl_fails(tmp_path):
    result = command(tmp_path / "run", tmp_path / "absent.sv")
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_rtl_that_does_not_compile_fails(tmp_path):
    copy = edited_rtl(tmp_path / "rtl", "endmodule", "endmodul")
    result = command(tmp_path / "run", copy)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_unfinished_run_fails(tmp_path):
    with pytest.raises(rotator.RotatorError, match="status"):
        rotator.simulate("rtl", [RTL], tmp_path, parameters={"CLOCK_LIMIT": 10})


def test_real_rtl_passes(tmp_path):
    result = command(tmp_path / "run", RTL)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"failures": 0, "rtl_failures": 0, "netlist_failures": 0}


@pytest.mark.parametrize("replacement", ["always_ff @(posedge CLK)\n\\1\\2",
                                         "always_ff @(posedge CLK)\n\\1if (!run)\n\\1    ring <= 8'b0000_0001;\n"
                                         "\\1else\n\\1    \\2"],
                         ids=["ring_reset_removed", "ring_reset_synchronous"])
def test_reset_test_catches_a_missing_asynchronous_reset(tmp_path, replacement):
    copy = edited_rtl(tmp_path / "rtl", RING_RESET, replacement)
    result = command(tmp_path / "run", copy)
    assert result.returncode == 0, result.stderr
    counts = figures(result.stdout)
    assert counts["rtl_failures"] > 0 and counts["netlist_failures"] > 0
    for log in ["rtl.log", "netlist.log"]:
        assert re.search(r"^FAIL at [\d.]+ ns, reset: S4\.\.S1 xxxx", (tmp_path / "run" / log).read_text(), re.M)


@pytest.mark.parametrize("fault", FAULTS)
def test_planted_fault_fails(tmp_path, fault):
    assert shutil.which("patch"), "patch is not on PATH"
    (tmp_path / "copy" / "rtl").mkdir(parents=True)
    shutil.copy(RTL, tmp_path / "copy" / "rtl")
    with open(ROOT / "tests" / "faults" / fault) as patch:
        subprocess.run(["patch", "-p1"], cwd=tmp_path / "copy", stdin=patch, check=True, capture_output=True)
    result = command(tmp_path / "run", tmp_path / "copy" / "rtl" / "rotator.sv")
    assert result.returncode == 0, result.stderr
    counts = figures(result.stdout)
    assert counts["rtl_failures"] > 0 and counts["netlist_failures"] > 0


@pytest.mark.parametrize("edit", [
    ("input  logic MODE,", "input  logic [1:0] MODE,"),
    ("input  logic MODE,", "inout  logic MODE,"),
    ("module rotator (", "module rotator ;("),
])
def test_garbled_rtl_header_fails(tmp_path, edit):
    copy = edited_rtl(tmp_path, *edit)
    with pytest.raises(SystemExit):
        rotator_spice.declared_ports(copy, "rotator")


def test_subckt_takes_the_declared_port_order(tmp_path):
    assert rotator_spice.declared_ports(RTL, "rotator") == PORTS
    build = tmp_path / "build"
    result = subprocess.run(["make", "-f", str(ROOT / "synth" / "rotator.mk"), f"BUILD={build}", f"{build}/rotator.spice"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    subckt = [line.split() for line in (build / "rotator.spice").read_text().splitlines()
              if line.lower().startswith(".subckt")]
    assert subckt == [[".subckt", "rotator", *PORTS, "VDD", "VSS"]]


def test_subckt_with_ports_unlike_the_netlist_fails(tmp_path):
    build = tmp_path / "build"
    subprocess.run(["make", "-f", str(ROOT / "synth" / "rotator.mk"), f"BUILD={build}", f"{build}/rotator/rotator.json"],
                   cwd=ROOT, check=True, capture_output=True)
    copy = edited_rtl(tmp_path / "rtl", "output logic SAMPLE", "output logic SAMPLED")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    result = subprocess.run([sys.executable, str(ROOT / "synth" / "rotator_spice.py"), str(build / "rotator" / "rotator.json"),
                             str(copy), str(kit), str(tmp_path / "rotator.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "SAMPLED" in result.stderr
    assert not (tmp_path / "rotator.spice").exists()


def test_net_names_differ_in_more_than_case():
    module = {"ports": {"MODE": {"bits": [2]}, "SAMPLE": {"bits": [3]}},
              "netnames": {"MODE": {"bits": [2]}, "SAMPLE": {"bits": [3]}, "mode": {"bits": [4]},
                           "Sample": {"bits": [5]}, "vdd": {"bits": [6]}}}
    names, _ = rotator_spice.net_names(module)
    assert names[2] == "MODE" and names[3] == "SAMPLE"
    folded = [name.lower() for name in names.values()]
    assert len(folded) == len(set(folded)) == 5
    assert "vdd" not in folded


def test_ports_that_differ_only_in_case_fail():
    module = {"ports": {"MODE": {"bits": [2]}, "mode": {"bits": [3]}}, "netnames": {}}
    with pytest.raises(SystemExit):
        rotator_spice.net_names(module)
