"""The trim bench in mismatch samples at ss_cold: each sample's code, gain, image and rejection, and their spread.

Usage: python3 records/mismatch.py [--runs FOLDER] [--out FOLDER] [--samples N] [--bench NAME] [--irr-min DB]

The trim bench's record is mismatch.csv, and the octal_trim bench's (MODE high) octal_mismatch.csv.
"""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "records")]

from runs import Failures, RunError, checked, figures, number, parser, relative, require, write_csv  # noqa: E402

CORNER = "ss_cold"
STALL = re.compile(r"Timestep too small; time = (\S+), timestep = \S+: trouble with node \"(\S+)\"")
FIGURES = ["trim_code", "gain_db", "image_db", "irr_db", "model_gain_db", "model_error_db"]
SAMPLE_COLUMNS = ["sample", *FIGURES, "status", "run"]
SUMMARY_COLUMNS = ["statistic", "samples", "trim_code", "gain_db", "image_db", "irr_db", "run"]


def error_line(log):
    """The command's error, with the time of each stalled transient in the sample's logs.

    ngspice closes a stalled run with "incomplete or empty netlist", which the command reports,
    so the stall is looked up in the simulator logs of the sample.
    """
    text = log.read_text(errors="replace") if log.is_file() else ""
    found = re.findall(r"^\w+: error: (.*)$", text, re.M)
    what = found[-1] if found else "no figures"
    stalls = []
    for simulator_log in sorted(log.parent.rglob("*.log")):
        for moment, node in STALL.findall(simulator_log.read_text(errors="replace")):
            stalls.append(f"{relative(simulator_log)} stalled at {moment} s on {node}")
    return "; ".join([what] + stalls)


def main(argv=None):
    arguments = parser("mismatch")
    arguments.add_argument("--samples", type=int, default=30)
    arguments.add_argument("--bench", choices=["trim", "octal_trim"], default="trim")
    arguments.add_argument("--irr-min", type=float, help="row limit on irr_db, counted in the summary")
    options = arguments.parse_args(argv)
    name = "mismatch" if options.bench == "trim" else "octal_mismatch"
    run = Path(options.runs) / name
    failures = Failures(name)

    checked(run, failures, "samples")

    rows, measured = [], []
    for sample in range(1, options.samples + 1):
        folder = run / "spec" / options.bench / f"{CORNER}_sample_{sample}"
        log = folder / "command.log"
        row = {"sample": sample, "run": relative(folder)}
        try:
            values = dict(zip(FIGURES, require(figures(log), FIGURES, relative(log))))
        except RunError as error:
            what = (error_line(log) if log.is_file() else str(error)).replace(f"{ROOT}/", "")
            failures.add(folder, what)
            row["status"] = f"failed: {what}"
            rows.append(row)
            continue
        row.update({name: number(value) for name, value in values.items()})
        row["trim_code"] = int(values["trim_code"])
        row["status"] = "measured"
        rows.append(row)
        measured.append(values)

    summary = []
    if measured:
        table = {name: np.array([values[name] for values in measured]) for name in ("trim_code", "gain_db", "image_db", "irr_db")}
        statistics = {"min": np.min, "mean": np.mean, "max": np.max,
                      "sigma": lambda values: np.std(values, ddof=1) if len(values) > 1 else float("nan")}
        for statistic, function in statistics.items():
            summary.append({"statistic": statistic, "samples": len(measured), "run": relative(run),
                            **{column: number(float(function(values))) for column, values in table.items()}})
        if options.irr_min is not None:
            under = int(np.count_nonzero(table["irr_db"] < options.irr_min))
            summary.append({"statistic": f"under {options.irr_min:g} dB", "samples": len(measured),
                            "irr_db": under, "run": relative(run)})

    out = Path(options.out)
    write_csv(out / f"{name}.csv", SAMPLE_COLUMNS, rows)
    write_csv(out / f"{name}_summary.csv", SUMMARY_COLUMNS, summary)
    failures.write(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
