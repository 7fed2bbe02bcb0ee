"""The rotator through the kit's stock OpenROAD flow, timed at the slow and fast corners.

Run by signoff as the command of the flow bench, with $SIGNOFF_DIR as the run folder.
"""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_LIBERTY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
SUMMARY_FIGURES = ["setup_slack_ns", "hold_slack_ns", "electrical_violations", "unrouted_nets",
                   "cell_count", "cell_area_um2", "die_area_um2"]
FLOW_PART = Path("ihp-sg13g2") / "rotator" / "base"
CORES = "3"
# OpenSTA reports a slack with no path behind it as about 1e39 ns
NO_PATH = 1e6


class FlowError(Exception):
    pass


def read_report(path):
    try:
        return Path(path).read_text(errors="replace")
    except FileNotFoundError:
        raise FlowError(f"{path}: report missing") from None


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: {text!r} is not a finite number")
    return value


def read_summary(text, where):
    """Figures of one corner's timing summary, a name and a value a line."""
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0] not in SUMMARY_FIGURES:
            raise FlowError(f"{where}: unreadable line {line!r}")
        if fields[0] in values:
            raise FlowError(f"{where}: {fields[0]} given twice")
        values[fields[0]] = number(fields[1], f"{where}: {fields[0]}")
    missing = [name for name in SUMMARY_FIGURES if name not in values]
    if missing:
        raise FlowError(f"{where}: no {', '.join(missing)}")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if abs(values[name]) >= NO_PATH:
            raise FlowError(f"{where}: {name} is {values[name]:g}, so no path was timed")
    return values


def drc_count(text):
    """Entries of the detailed router's DRC report."""
    return len(re.findall(r"^violation type:", text, re.M))


def route_log(text, where):
    """The detailed router's last violation count and the last antenna check, from its log."""
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise FlowError(f"{where}: detailed routing did not complete")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", text, re.M)
    antennas = re.findall(r"\[INFO ANT-0002\] Found (\S+) net violations\.", text)
    if not counts:
        raise FlowError(f"{where}: no violation count of the detailed router")
    if not antennas:
        raise FlowError(f"{where}: no antenna check")
    return {
        "drc": int(number(counts[-1], f"{where}: violations")),
        "antenna": int(number(antennas[-1], f"{where}: antenna violations")),
    }


def collect(work, summaries):
    """The bench's figures from the flow's reports and each corner's timing summary."""
    reports = work / "reports" / FLOW_PART
    logs = work / "logs" / FLOW_PART
    route = route_log(read_report(logs / "5_2_route.log"), logs / "5_2_route.log")
    drc = drc_count(read_report(reports / "5_route_drc.rpt"))
    if drc != route["drc"]:
        raise FlowError(f"{reports}/5_route_drc.rpt holds {drc} violations, the router's log {route['drc']}")

    corners = {corner: read_summary(read_report(path), path) for corner, path in summaries.items()}
    if set(corners) != set(CORNERS):
        raise FlowError(f"timing summaries for {sorted(corners)}, not {sorted(CORNERS)}")
    first = corners["slow"]
    unrouted = int(first["unrouted_nets"])

    lines = {
        "setup_slack_ns": min(values["setup_slack_ns"] for values in corners.values()),
        "hold_slack_ns": min(values["hold_slack_ns"] for values in corners.values()),
        "violations": drc + route["antenna"] + unrouted,
    }
    for corner, values in corners.items():
        lines[f"setup_slack_{corner}_ns"] = values["setup_slack_ns"]
        lines[f"hold_slack_{corner}_ns"] = values["hold_slack_ns"]
    lines.update({
        "drc_violations": drc,
        "antenna_violations": route["antenna"],
        "unrouted_nets": unrouted,
        "electrical_violations": int(max(values["electrical_violations"] for values in corners.values())),
        "cell_count": int(first["cell_count"]),
        "cell_area_um2": first["cell_area_um2"],
        "die_area_um2": first["die_area_um2"],
    })
    return lines


def run(command, log_path, environment):
    with open(log_path, "w") as log:
        status = subprocess.run(command, cwd=ROOT, env=environment, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = log_path.read_text(errors="replace").strip().splitlines()[-1:] or ["no output"]
        raise FlowError(f"{log_path}: exit {status} ({tail[0].strip()})")


def flow(folder):
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    environment = dict(os.environ, NUM_CORES=CORES)
    started = time.monotonic()
    run([str(ROOT / "flow" / "run.sh"), str(work)], folder / "flow.log", environment)

    results = work / "results" / FLOW_PART
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"{results / name}: the flow left no such file")

    summaries = {}
    for corner, liberty in CORNERS.items():
        summaries[corner] = folder / f"timing_{corner}.txt"
        summaries[corner].unlink(missing_ok=True)
        environment = dict(os.environ, ROTATOR_RESULTS=str(results), ROTATOR_LIBERTY=str(KIT_LIBERTY / liberty),
                           ROTATOR_SDC=str(ROOT / "flow" / "rotator.sdc"), ROTATOR_SUMMARY=str(summaries[corner]))
        run(["openroad", "-exit", "-no_init", "-threads", "1", str(ROOT / "flow" / "timing.tcl")],
            folder / f"timing_{corner}.log", environment)

    lines = collect(work, summaries)
    lines["run_time_s"] = round(time.monotonic() - started)
    return lines


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError:
        print("flow: error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        folder.mkdir(parents=True, exist_ok=True)
        lines = flow(folder)
    except (FlowError, OSError) as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1
    for name, value in lines.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
