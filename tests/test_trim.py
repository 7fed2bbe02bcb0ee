import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "measure")]

import trim  # noqa: E402

SAMPLE_HEADER = """* ss_cold
.lib /kit/cornerMOSlv.lib mos_ss_mismatch
.lib /kit/cornerRES.lib res_wcs_mismatch
.lib /kit/cornerCAP.lib cap_wcs
.option seed=7 method=gear
.param vdd=1.08
"""


def test_nominal_header_drops_every_mismatch_section():
    nominal = trim.nominal_header(SAMPLE_HEADER)
    assert "_mismatch" not in nominal
    assert ".lib /kit/cornerMOSlv.lib mos_ss\n" in nominal
    assert ".lib /kit/cornerRES.lib res_wcs\n" in nominal
    assert ".option seed=7 method=gear" in nominal


def test_figures_take_the_last_value():
    values = trim.figures_in("gm1 = 1e-4\nrout = 3e5\ngm1 = 1.25e-4\n", ["gm1", "rout"], "log")
    assert values == {"gm1": 1.25e-4, "rout": 3e5}


@pytest.mark.parametrize("text", ["rout = 3e5\n", "gm1 = nan-ish\nrout = 3e5\n", "gm1 =\nrout = 3e5\n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(trim.TrimError):
        trim.figures_in(text, ["gm1", "rout"], "log")


def test_code_sets_every_trim_bit():
    assert trim.code_params(16) == {"code0": 0, "code1": 0, "code2": 0, "code3": 0, "code4": 1}
    assert trim.code_params(11) == {"code0": 1, "code1": 1, "code2": 0, "code3": 1, "code4": 0}


def composed(folder, deck, params, cells=""):
    header = folder / "header.spice"
    header.write_text(SAMPLE_HEADER)
    netlist = folder / "cells.spice"
    netlist.write_text(cells)
    return trim.compose(deck, header, netlist, params)


def test_replay_deck_carries_the_code(tmp_path):
    deck = composed(tmp_path, "benches/tone.sp", trim.code_params(11), ".subckt sg13g2_buf_1 X A VDD VSS\n.ends\n")
    assert ".param code0=1 code1=1 code2=0 code3=1 code4=0" in deck
    assert deck.splitlines()[0].startswith("* tone")


def test_unknown_deck_parameter_fails(tmp_path):
    with pytest.raises(trim.TrimError):
        composed(tmp_path, "benches/tone.sp", {"code7": 1})


def test_simulator_error_fails(tmp_path):
    with pytest.raises(trim.TrimError):
        trim.simulate("broken deck\nx1 a b nosuchcell\n.op\n.end\n", tmp_path / "run")


def test_command_without_its_run_folder_prints_no_figure():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "measure" / "trim.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "SIGNOFF_DIR" in result.stderr


def test_node_voltages_leave_out_branches_and_text():
    log = ("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
           "xdut.ip1 = 2.827296e-01\noutip = 0.283\nvdd#branch = -1.9e-04\niref = 4.8e-01\n")
    assert trim.node_voltages(log) == {"xdut.ip1": 0.2827296, "outip": 0.283, "iref": 0.48}


def test_nodesets_go_ahead_of_the_control_block():
    deck = "title\nr1 a 0 1k\n.control\ntran 1n 10n\n.endc\n.end\n"
    text = trim.with_nodesets(deck, {"a": 0.5, "xdut.b": 0.25})
    assert text.index(".nodeset v(a)=0.5") < text.index(".control")
    assert ".nodeset v(xdut.b)=0.25\n" in text


def test_operating_point_needs_a_control_block(tmp_path):
    with pytest.raises(trim.TrimError):
        trim.operating_point("title\nr1 a 0 1k\n.end\n", tmp_path / "op")


def test_free_step_drops_the_largest_step():
    deck = "title\n.control\ntran 0.5n 1.52u 0 2n\n.endc\n.end\n"
    assert "tran 0.5n 1.52u\n" in trim.free_step(deck)
    with pytest.raises(trim.TrimError):
        trim.free_step("title\n.control\ntran 0.5n 1.52u\n.endc\n.end\n")


def test_stalled_run_names_the_stall():
    text = (ROOT / "tests" / "cases" / "run_stalled.log").read_text()
    assert trim.failure(text, 1) == "time step too small at 7.98075e-10 s on iref"


def test_clean_run_has_no_failure():
    assert trim.failure("Circuit: * deck\nNo. of Data Rows : 1\n", 0) is None
    assert trim.failure("Error: unknown subckt: xdut\n", 1) == "Error: unknown subckt: xdut"


def test_default_truncation_goes_ahead_of_the_control_block():
    deck = "title\nx1 a b c\n.control\ntran 0.5n 1.52u\n.endc\n.end\n"
    assert trim.default_truncation(deck) == "title\nx1 a b c\n.option trtol=7\n.control\ntran 0.5n 1.52u\n.endc\n.end\n"


def test_mismatch_replay_drives_i_and_q_in_phase_from_a_zero_crossing(tmp_path):
    deck = composed(tmp_path, "benches/tone_inphase.sp", trim.code_params(16))
    drive = re.search(r"^bi si 0 v = (.*)$", deck, re.M).group(1)
    assert "sin(" in drive and "cos(" not in drive
    legs = {name: re.search(rf"^b{name} src{name} 0 v = (.*)$", deck, re.M).group(1) for name in ("ip", "qp")}
    assert legs["ip"] == legs["qp"]
    assert ".subckt sg13g2_buf_2" in deck


def test_seeded_operating_point_starts_from_the_seed(tmp_path):
    deck = "seeded\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\ntran 1n 10n\n.endc\n.end\n"
    voltages = trim.operating_point(deck, tmp_path / "op", {"b": 0.5})
    assert ".nodeset v(b)=0.5\n" in (tmp_path / "op" / "first" / "deck.sp").read_text()
    assert voltages["b"] == pytest.approx(0.5)


RUNNING = """* running
.param history_start=0.29
.control
set num_threads=1
op
let reference = v(xdut.vcm)
alterparam history_start = $&reference
reset
tran 0.5n 1.52u 0 2n
.endc
"""


def test_running_start_takes_vcm_from_the_operating_point():
    deck = trim.fixed_history_start(RUNNING, {"xdut.vcm": 0.2993608})
    assert "set num_threads=1\nalterparam history_start = 0.2993608\nreset\ntran 0.5n 1.52u 0 2n\n" in deck
    assert "\nop\n" not in deck


def test_running_start_without_vcm_fails():
    with pytest.raises(trim.TrimError, match="xdut.vcm"):
        trim.fixed_history_start(RUNNING, {"outip": 0.3})


def test_deck_without_running_start_is_left_alone():
    deck = "* settle\n.control\ntran 0.5n 5.7u 0 2n\n.endc\n"
    assert trim.fixed_history_start(deck, {}) == deck


def test_logic_view_replaces_the_rotator_and_compiles_its_rtl(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt gm_cell A B\n.ends\n.subckt rotator CLK EN MODE VDD VSS\nx1 a b c d sg13g2_inv_1\n"
                       ".ends\n.subckt rotator_spare A\n.ends\n")
    path = trim.logic_netlist(netlist, tmp_path / "logic")
    text = path.read_text()
    assert "sg13g2_inv_1" not in text and ".subckt rotator_spare A" in text and ".subckt gm_cell A B" in text
    assert f'sim_args=["{tmp_path / "logic" / "rotator_logic.vvp"}"]' in text
    assert (tmp_path / "logic" / "rotator_logic.vvp").is_file()


def test_logic_view_needs_one_rotator(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt gm_cell A B\n.ends\n")
    with pytest.raises(trim.TrimError, match="no single rotator"):
        trim.logic_netlist(netlist, tmp_path / "logic")


def test_logic_view_keeps_the_header_truncation_tolerance(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt rotator CLK\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text(".option seed=1 method=gear reltol=1e-3 trtol=20 rshunt=1e9\n")
    deck = trim.compose("benches/tone_inphase.sp", header, trim.logic_netlist(netlist, tmp_path / "logic"))
    assert "\n.control\nset xtrtol=20\nset num_threads=1\n" in deck
    retry = trim.default_truncation(deck)
    assert "set xtrtol=7\n" in retry and "\n.option trtol=7\n.control\n" in retry


def test_shared_run_simulates_a_deck_once(tmp_path):
    netlist = tmp_path / "a" / "cells.spice"
    netlist.parent.mkdir()
    netlist.write_text("* cells\n")
    deck = f"shared\n.include {netlist}\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"va = $&v(a)\"\n.endc\n.end\n"
    first = trim.shared_run(deck, tmp_path / "a" / "run", netlist, tmp_path / "cache")
    assert "va = 1" in first

    # the same cells under another path share the run; other cells do not
    other = tmp_path / "b" / "cells.spice"
    other.parent.mkdir()
    other.write_text("* cells\n")
    second = trim.shared_run(deck.replace(str(netlist), str(other)), tmp_path / "b" / "run", other, tmp_path / "cache")
    assert second == first
    assert (tmp_path / "b" / "run" / "shared_from").is_file()
    other.write_text("* other cells\n")
    trim.shared_run(deck.replace(str(netlist), str(other)), tmp_path / "c" / "run", other, tmp_path / "cache")
    assert not (tmp_path / "c" / "run" / "shared_from").exists()


def test_tone_with_both_views_prints_the_transistors_and_the_differences(monkeypatch, tmp_path):
    reads = {"transistor": {"gain_db": 21.2, "irr_db": 17.4, "idd_ma": 0.269, "clocks": 97, "cpu_s_per_clock": 5.8},
             "logic": {"gain_db": 21.25, "irr_db": 17.38, "idd_ma": 0.243, "clocks": 97, "cpu_s_per_clock": 2.4}}
    views = []

    def replay(code, header, netlist, folder, inphase, nominal, mode, view, sample):
        views.append((view, inphase, folder.name))
        return dict(reads[view])

    monkeypatch.setattr(trim, "replay", replay)
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_tt\n")
    lines = trim.tone_at(tmp_path, header, tmp_path / "cells.spice", "low", 16)
    assert views == [("transistor", True, "replay_transistor"), ("logic", True, "replay_logic")]
    assert lines["gain_db"] == 21.2 and lines["idd_ma"] == 0.269
    assert lines["view_gain_db"] == pytest.approx(0.05) and lines["view_irr_db"] == pytest.approx(-0.02)
    assert lines["clocks"] == 194 and lines["clocks_logic"] == 97


def test_code_outside_the_trim_range_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="not from 0 to 31"):
        trim.tone_at(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "low", 32)


def test_logic_view_behind_a_rejected_step_voids_the_run():
    log = " Reference value :  2.66025e-07Error: time reversal (2.66438e-07->2.664125869e-07) in Icarus Shim VPI!\n"
    assert "ran ahead of a rejected step (2.66438e-07 s back to 2.664125869e-07 s)" in trim.failure(log, 0)
