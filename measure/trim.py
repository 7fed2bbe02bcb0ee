"""Production trim of one corner or mismatch sample: block runs, the model's code search, the replay.

Usage: python3 measure/trim.py [low|high] [--code N] [--rotator transistor|logic|both]

Run by signoff as the command of the trim bench (MODE low, the default) and of the octal_trim bench (MODE
high), with $SIGNOFF_DIR, $SIGNOFF_HEADER and $SIGNOFF_NETLIST set. With --code the block runs and the
search are left out and the filter is read alone at that code with the in-phase drive, as the tone bench
does. The replays run the rotator's logic view (benches/rotator_logic.inc) unless --rotator says otherwise;
with both, the figures are the transistor view's and the logic view's differences from them are printed.
"""

import argparse
import cmath
import fcntl
import hashlib
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "measure"), str(ROOT / "model")]

import model  # noqa: E402
import tone  # noqa: E402
from waveform import WaveformError, read_table  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
KIT_CELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
BANK = [f"cr_code{code}" for code in range(32)]
OCTAL_BANK = [f"cr2_code{code}" for code in range(32)]
BLOCK_FIGURES = ["gm1", "gm_half", "g_in2", "c_in2", "ch_stage", "c_load2", *BANK, "rout", "c_out", "rout_half"]
OCTAL_FIGURES = ["ch_x2", "ch_y2", "ch_merged2", *OCTAL_BANK]
MODES = ("low", "high")
VIEWS = ("transistor", "logic", "both")
ROTATOR_VIEW = ROOT / "benches" / "rotator_logic.inc"
ROTATOR_SOURCES = [ROOT / "benches" / "rotator_logic.sv", ROOT / "rtl" / "rotator.sv"]
DEFAULT_TRTOL = 7
CENTRE_CODE = 16
GAP_FIGURES = ["gap_min_ns", "gap_max_ns", "edge_ns"]
FS = 64e6
SAMPLE_LEAD = 0.1e-9
AMPLITUDE = 2e-3


class TrimError(Exception):
    pass


def nominal_header(text):
    """The sample's header with the kit's nominal sections in place of the mismatch ones."""
    return re.sub(r"^(\.lib\s+\S+\s+\w+?)_mismatch\s*$", r"\1", text, flags=re.M)


def kit_cells(names, netlist_text):
    """Subcircuits of kit cells that a deck uses and the netlist does not define."""
    defined = set(re.findall(r"^\.subckt\s+(\S+)", netlist_text, re.M | re.I))
    wanted = sorted(set(names) - defined)
    if not wanted:
        return ""
    text = KIT_CELLS.read_text()
    blocks = []
    for name in wanted:
        match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends.*?$", text, re.M | re.S | re.I)
        if not match:
            raise TrimError(f"kit cell {name} is not in {KIT_CELLS}")
        blocks.append(match.group(0))
    return "\n".join(blocks) + "\n"


def compose(deck, header, netlist, params=None):
    """A deck made whole: its title, the corner's header, the cells, missing kit cells, then its body."""
    lines = (ROOT / deck).read_text().splitlines()
    body = "\n".join(lines[1:])
    included = ""
    pending = re.findall(r"^\.include\s+(\S+)", body, re.M)
    while pending:
        text = (ROOT / pending.pop()).read_text()
        included += text
        pending += re.findall(r"^\.include\s+(\S+)", text, re.M)
    for name, value in (params or {}).items():
        body, count = re.subn(rf"(^\.param\b.*\b{name}\s*=\s*)\S+", rf"\g<1>{value}", body, flags=re.M)
        if count != 1:
            raise TrimError(f"{deck}: no single .param {name} to set")
    netlist_text = Path(netlist).read_text()
    header_text = Path(header).read_text()
    cells = kit_cells(re.findall(r"\b(sg13g2_\w+)\s*$", body + "\n" + included, re.M), netlist_text)
    if "d_cosim" in netlist_text:
        # ngspice cuts the truncation tolerance to 1 wherever XSPICE devices are present; the header's own
        # holds instead, so that both rotator views step alike
        found = re.findall(r"^\.options?\b.*\btrtol\s*=\s*(\S+)", header_text, re.M | re.I)
        trtol = found[-1] if found else DEFAULT_TRTOL
        body, count = re.subn(r"^\.control$", f".control\nset xtrtol={trtol}", body, count=1, flags=re.M)
        if count != 1:
            raise TrimError(f"{deck}: no .control block for the logic view's truncation tolerance")
    return f"{lines[0]}\n{header_text}\n.include {netlist}\n{cells}\n{body}\n"


def logic_netlist(netlist, folder):
    """A copy of the netlist with the rotator's logic view in place of its transistors, and the view's RTL
    compiled beside it."""
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / "rotator_logic.vvp"
    command = ["iverilog", "-g2012", "-o", str(vvp), "-s", "rotator_logic", *map(str, ROTATOR_SOURCES)]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise TrimError("iverilog is not on the path; the rotator's logic view needs it") from None
    if result.returncode != 0 or not vvp.is_file():
        raise TrimError(f"iverilog failed on the rotator's logic view: {result.stderr.strip() or result.returncode}")
    view = ROTATOR_VIEW.read_text().replace('"rotator_logic.vvp"', f'"{vvp}"')
    text, count = re.subn(r"^\.subckt\s+rotator\s.*?^\.ends\b[^\n]*\n", lambda _: view, Path(netlist).read_text(),
                          flags=re.M | re.S | re.I)
    if count != 1:
        raise TrimError(f"{netlist}: no single rotator subcircuit to replace with its logic view")
    path = folder / "cells_logic.spice"
    path.write_text(text)
    return path


def spiceinit(folder):
    osdi = "".join(f"osdi {KIT / 'libs.tech' / 'ngspice' / 'osdi' / name}\n" for name in OSDI)
    # relative includes of the decks resolve from the project's root
    (folder / ".spiceinit").write_text(
        f"set num_threads=1\nset ng_nomodcheck\n{osdi}setcs sourcepath = ( $sourcepath '{ROOT}' )\n")


def failure(text, status):
    """What voided an ngspice run, or None."""
    # the rotator's logic view cannot step back when ngspice rejects a step that it has already run; the
    # shim's error can sit at the end of a progress line, so it is looked for anywhere
    reversal = re.search(r"time reversal \((\S+)->(\S+)\) in Icarus", text)
    if reversal:
        return (f"the rotator's logic view ran ahead of a rejected step ({reversal.group(1)} s back to "
                f"{reversal.group(2)} s)")
    errors = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.I)]
    if status == 0 and not errors:
        return None

    # a stalled transient ends with a netlist error that hides the stall, so the stall is named first
    stall = re.search(r"Timestep too small; time = (\S+),.*?node \"(\S+)\"", text)
    if stall:
        return f"time step too small at {stall.group(1)} s on {stall.group(2)}"
    return errors[0].strip() if errors else f"exit {status}"


def simulate(deck_text, folder):
    """One ngspice run in its own folder; any error voids it."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / "deck.sp").write_text(deck_text)
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text(errors="replace")
    cause = failure(text, status)
    if cause:
        raise TrimError(f"{folder}/run.log: ngspice failed ({cause})")
    return text


def figures_in(text, names, where):
    """The last value printed under each name; a missing or unreadable one is an error."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
        if not found:
            raise TrimError(f"{where}: no figure {name}")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise TrimError(f"{where}: figure {name} is not a number ({found[-1]!r})") from None
    return values


def shared_run(deck_text, folder, netlist, cache):
    """simulate(), once for each distinct deck among the runs that share the cache folder.

    The block decks of a corner and of its mismatch samples are the same nominal decks, so the first run
    made is read by the others, which wait for it; the deck is keyed by its text with the netlist's path
    put as its content's hash.
    """
    netlist_hash = hashlib.sha256(Path(netlist).read_bytes()).hexdigest()
    key = hashlib.sha256(deck_text.replace(str(netlist), netlist_hash).encode()).hexdigest()[:20]
    cache.mkdir(parents=True, exist_ok=True)
    with open(cache / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        done = cache / f"{key}.log"
        if done.is_file():
            folder.mkdir(parents=True, exist_ok=True)
            text = done.read_text(errors="replace")
            (folder / "run.log").write_text(text)
            (folder / "shared_from").write_text(f"{done}\n")
            return text
        text = simulate(deck_text, folder)
        done.write_text(text)
        return text


def characterise(header, netlist, folder, mode, cache=None):
    """Model parameters of the mode from the block decks, run one after another.

    cache is a folder shared with the corner's other runs (see shared_run); without it every deck is run.
    """
    def run(deck, name):
        text = compose(deck, header, netlist)
        if cache is None:
            return simulate(text, folder / name)
        return shared_run(text, folder / name, netlist, cache)

    blocks = figures_in(run("benches/trim_blocks.sp", "blocks"), BLOCK_FIGURES, "trim_blocks")
    octal = figures_in(run("benches/octal_blocks.sp", "octal_blocks"), OCTAL_FIGURES, "octal_blocks")
    gap = figures_in(run("benches/gap.sp", "gap"), GAP_FIGURES, "gap")
    # the switches change state between their thresholds, about one edge beyond the VDD/4 points
    gap_s = 1e-9 * (0.5 * (gap["gap_min_ns"] + gap["gap_max_ns"]) + gap["edge_ns"])
    return {
        "fs": FS,
        "gap": gap_s,
        "sample_lead": SAMPLE_LEAD,
        "gm1": blocks["gm1"],
        "gm2": blocks["gm1"] if mode == "low" else blocks["gm_half"],
        "rout1": blocks["rout"],
        "rout2": blocks["rout"] if mode == "low" else blocks["rout_half"],
        "g_in2": blocks["g_in2"],
        "c_in2": blocks["c_in2"],
        "c_out": blocks["c_out"],
        "ch_stage": blocks["ch_stage"],
        "c_load2": blocks["c_load2"],
        **{name: blocks[name] for name in BANK},
        **octal,
        "c_sar": blocks["c_load2"],
        "amplitude": AMPLITUDE,
    }


def stage_centres(params, code=CENTRE_CODE):
    """Lossless centre of each stage alone at a code (Hz), from its own capacitances.

    Stage 2 is read both ways: merged into a 4/4 stage (MODE low) and as the 4/8 stage, whose centre is
    the angle of its dominant pole a + (1 - a) exp(j pi/4), with X and Y taken at their mean.
    """
    scale = params["fs"] / (2 * math.pi)
    ch1 = params["ch_stage"] + params["c_out"] + params["c_in2"]
    merged = params["ch_merged2"] + params["c_out"] + params["c_load2"]
    node = 0.5 * (params["ch_x2"] + params["c_out"] + params["ch_y2"] + params["c_load2"])
    cr1, cr2 = params[f"cr_code{code}"], params[f"cr2_code{code}"]
    a = node / (node + cr2)
    return {
        "stage1_fc_mhz": scale * math.atan(cr1 / ch1) / 1e6,
        "stage2_fc_low_mhz": scale * math.atan(cr2 / merged) / 1e6,
        "stage2_fc_high_mhz": scale * cmath.phase(a + (1 - a) * cmath.exp(0.25j * math.pi)) / 1e6,
    }


def write_params(params, path):
    path.write_text("".join(f"{name} = {value:.9g}\n" for name, value in params.items()))


def node_voltages(text):
    """Node voltages from ngspice's 'print all' after an operating point, branch currents left out."""
    return {name: float(value) for name, value in
            re.findall(r"^([a-z_][\w.]*) = ([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", text, re.M | re.I)}


def operating_point(deck_text, folder, seed=None):
    """The deck's DC operating point, which must be found by Newton's method in the end.

    Where ngspice falls back to a transient search, its result only seeds a second DC search, which
    must then converge without the fallback. seed holds node voltages to start the first search from.
    """
    control = ".control\nset num_threads=1\nop\nprint all\n.endc"
    text, count = re.subn(r"^\.control$.*?^\.endc$", control, deck_text, flags=re.M | re.S)
    if count != 1:
        raise TrimError("the deck has no single .control block")
    voltages = dict(seed or {})
    for attempt in ("first", "seeded"):
        log = simulate(with_nodesets(text, voltages), folder / attempt)
        voltages = node_voltages(log)
        if not voltages:
            raise TrimError(f"{folder / attempt}/run.log: no node voltage printed")
        if "Transient op started" not in log:
            return voltages
    raise TrimError(f"{folder / attempt}/run.log: the operating point fell back to a transient")


def with_nodesets(deck_text, voltages):
    lines = "".join(f".nodeset v({name})={value:.9g}\n" for name, value in voltages.items())
    return deck_text.replace("\n.control\n", f"\n{lines}.control\n", 1)


def retimed(deck_text, stop):
    """The deck with its transient ending at stop, which the mode's windows set."""
    text, count = re.subn(r"^(tran\s+\S+\s+)\S+(\s+0\s+\S+\s*)$", rf"\g<1>{stop:.6g}\g<2>", deck_text, flags=re.M)
    if count != 1:
        raise TrimError("the deck has no single transient with a largest step")
    return text


def free_step(deck_text):
    """The deck with its transient's largest step left to ngspice."""
    text, count = re.subn(r"^(tran\s+\S+\s+\S+)\s+0\s+\S+\s*$", r"\1", deck_text, flags=re.M)
    if count != 1:
        raise TrimError("the deck has no single transient with a largest step")
    return text


def default_truncation(deck_text):
    """The deck with ngspice's default truncation tolerance in place of the project's looser one."""
    text = re.sub(r"^set xtrtol=\S+$", f"set xtrtol={DEFAULT_TRTOL}", deck_text, flags=re.M)
    return text.replace("\n.control\n", f"\n.option trtol={DEFAULT_TRTOL}\n.control\n", 1)


def fixed_history_start(deck_text, voltages):
    """The deck with its own operating point for the history nodes' start replaced by the one found here.

    A deck of the running start finds VCM with an operating point, sets history_start to it and resets
    before its transient; a logic view cannot run again once an analysis has run it, so the value comes
    from the operating point found here, which is the same one, and no analysis precedes the transient.
    """
    if "alterparam history_start" not in deck_text:
        return deck_text
    if "xdut.vcm" not in voltages:
        raise TrimError("the operating point printed no xdut.vcm for the history nodes' start")
    fixed = f"alterparam history_start = {voltages['xdut.vcm']:.9g}\nreset\n"
    text, count = re.subn(r"^op\nlet reference = v\(xdut\.vcm\)\nalterparam history_start = \$&reference\nreset\n",
                          lambda _: fixed, deck_text, flags=re.M)
    if count != 1:
        raise TrimError("the deck's running start is not the operating point, alterparam and reset expected")
    return text


def code_params(code):
    return {f"code{bit}": (code >> bit) & 1 for bit in range(5)}


def run_from_operating_point(text, folder, fallback=None, free_first=True):
    """The deck's transient from its Newton operating point, with the retries where it stalls.

    fallback is a (deck, folder) whose operating point seeds the deck's own search where that fails.
    free_first tries the run without the deck's largest step first, and the capped run second.
    """
    # the transient starts from the DC operating point, because its own search for one fails in some
    # samples; the rotator's latches are left out, because a DC solution can hold one near mid-rail and
    # the transient then stalls at the first clock edge
    try:
        voltages = operating_point(text, folder / "op")
    except TrimError:
        if fallback is None:
            raise

        # some samples fail even the transient search from the deck's nodesets, so the same deck is
        # solved on the nominal sections first and its node voltages start the sample's search
        (folder / "op").rename(folder / "op_failed")
        seed = operating_point(*fallback)
        voltages = operating_point(text, folder / "op", seed)
    analog = {name: value for name, value in voltages.items() if not name.startswith("xdut.xrotator.")}
    text = with_nodesets(fixed_history_start(text, voltages), analog)

    # ngspice stops now and then with a time step too small on IREF, at points that move with any change
    # of step control, so such a run is made again without the deck's largest step, and then once more
    # with ngspice's own truncation tolerance as well; so is a run whose logic view of the rotator ran
    # ahead of a step that ngspice then rejected
    attempts = [(lambda: text, "stalled.log"), (lambda: free_step(text), "stalled_free_step.log"),
                (lambda: default_truncation(free_step(text)), None)]
    if free_first:
        attempts[:2] = [(attempts[1][0], "stalled_free_step.log"), (attempts[0][0], "stalled.log")]
    for deck, stalled in attempts:
        try:
            simulate(deck(), folder)
            return
        except TrimError:
            log = (folder / "run.log").read_text(errors="replace")
            if stalled is None or not ("Timestep too small" in log or "time reversal" in log):
                raise
            (folder / "run.log").rename(folder / stalled)


def replay(code, header, netlist, folder, inphase, nominal=None, mode="low", view="logic", sample=False):
    """The filter at the code and mode on transistors, with the rotator in the given view.

    inphase drives I and Q in phase for one window (+3 and -3 MHz at once), as the mismatch samples and the
    tone bench are read; otherwise the wanted tones and the image have a window each. Where a mismatch
    sample's own operating point search fails, the search starts again from its corner's operating point,
    found on nominal, the header without mismatch.
    """
    deck = "benches/tone_inphase.sp" if inphase else "benches/tone.sp"
    plan = tone.plan_for(mode)
    settings = {**code_params(code), "mode": int(mode == "high")}
    if not inphase:
        settings["tswitch"] = f"{plan.switch_time:.6g}"
    if view == "logic":
        netlist = logic_netlist(netlist, folder / "logic")
    elif view != "transistor":
        raise TrimError(f"rotator view {view!r} is neither transistor nor logic")
    text = retimed(compose(deck, header, netlist, settings), plan.shared_stop if inphase else plan.stop)

    seed = None
    if sample:
        seed = (compose(deck, nominal, netlist, settings), folder / "op_nominal")

    # the replays stopped at clock edges under the 2 ns step cap in both modes and ran on without it
    run_from_operating_point(text, folder, seed)
    tone.check_operating_point(folder / "run.log")
    table = read_table(folder / "tone.dat", tone.columns(plan))
    log = (folder / "run.log").read_text(errors="replace")
    if inphase:
        figures = tone.measure_shared_window(table, plan)
    else:
        result = tone.measure(table, plan)
        figures = {"gain_db": result.gain_db, "image_db": result.image_db, "irr_db": result.irr_db,
                   "fc_mhz": result.fc_mhz, "fc_error_pct": result.fc_error_pct, "pole_mag": result.pole_mag}
    figures.update(figures_in(log, ["idd_ma"], "tone"))
    figures["clocks"] = tone.clocks(table, plan)
    figures["cpu_s_per_clock"] = tone.cpu_seconds_per_clock(folder / "run.log", table)
    return figures


def trim(folder, header_path, netlist_path, mode="low"):
    if mode not in MODES:
        raise TrimError(f"mode {mode!r} is neither low nor high")
    header = Path(header_path).read_text()
    sample = "_mismatch" in header
    nominal = folder / "nominal.spice"
    nominal.write_text(nominal_header(header))

    # a corner and its samples are characterised on the same nominal decks, run once in the folder beside
    # theirs
    params = characterise(nominal, netlist_path, folder, mode, folder.parent / "shared_blocks")
    params_path = folder / "model.params"
    write_params(params, params_path)

    search = model.run_model(params_path, folder / "model", **model_options(mode))
    code = search["trim_code"]
    lines = {"trim_code": code, **stage_centres(params), "model_gain_db": search["model_gain_db"],
             "model_fc_mhz": model.fit_fc(search, mode=mode) / 1e6}
    measured = replay(code, header_path, netlist_path, folder / "replay", sample, nominal, mode, "logic", sample)
    lines.update(measured)
    lines["model_error_db"] = lines["model_gain_db"] - lines["gain_db"]
    if "fc_mhz" in lines:
        lines["model_fc_error_pct"] = 100 * (lines["model_fc_mhz"] / lines["fc_mhz"] - 1)
    return lines


def model_options(mode):
    """The model's mode and output rate, as the SAR converts in that mode."""
    return {"mode": mode, "rate": tone.plan_for(mode).rate}


def tone_at(folder, header_path, netlist_path, mode, code, view="both"):
    """The filter alone at a code, read with the in-phase drive, with the replay's operating point and
    retries.

    With both views the transistor view's figures are printed, and the logic view's differences from them
    as view_gain_db and view_irr_db.
    """
    if not 0 <= code <= 31:
        raise TrimError(f"code {code} is not from 0 to 31")
    sample = "_mismatch" in Path(header_path).read_text()
    nominal = folder / "nominal.spice"
    nominal.write_text(nominal_header(Path(header_path).read_text()))
    views = ["transistor", "logic"] if view == "both" else [view]
    read = {name: replay(code, header_path, netlist_path, folder / f"replay_{name}", True, nominal, mode, name,
                         sample) for name in views}
    lines = {"code": code, **read[views[0]]}
    if view == "both":
        lines["view_gain_db"] = read["logic"]["gain_db"] - read["transistor"]["gain_db"]
        lines["view_irr_db"] = read["logic"]["irr_db"] - read["transistor"]["irr_db"]
        lines["clocks_transistor"] = read["transistor"]["clocks"]
        lines["clocks_logic"] = read["logic"]["clocks"]
        lines["cpu_s_per_clock_logic"] = read["logic"]["cpu_s_per_clock"]
        lines["clocks"] = lines["clocks_transistor"] + lines["clocks_logic"]
    return lines


def signoff_run(name):
    """The run folder, header and netlist that signoff gives a command bench, or None with the error
    printed under the command's name."""
    try:
        return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"{name}: error: {missing.args[0]} is not set", file=sys.stderr)
        return None


def main(argv):
    arguments = argparse.ArgumentParser(prog="trim.py")
    arguments.add_argument("mode", nargs="?", default="low", choices=MODES)
    arguments.add_argument("--code", type=int, help="read the filter alone at this code")
    arguments.add_argument("--rotator", choices=VIEWS, help="rotator view of the run (--code: both, else logic)")
    options = arguments.parse_args(argv[1:])
    mode = options.mode
    run = signoff_run("trim")
    if run is None:
        return 1
    folder, header, netlist = run
    try:
        if options.code is None:
            if options.rotator not in (None, "logic"):
                raise TrimError("the trim replays run the rotator's logic view")
            lines = trim(folder, header, netlist, mode)
        else:
            lines = tone_at(folder, header, netlist, mode, options.code, options.rotator or "both")
    except (TrimError, WaveformError, model.ModelError, OSError) as error:
        print(f"trim: error: {error}", file=sys.stderr)
        return 1
    for name, value in lines.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
