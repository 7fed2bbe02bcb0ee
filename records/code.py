"""Centre frequency against trim code on the model, with transistor replays at the trim code and at codes 0 and 31.

Usage: python3 records/code.py [--runs FOLDER] [--out FOLDER]
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "records"), str(ROOT / "model"), str(ROOT / "measure")]

import model  # noqa: E402
from runs import (  # noqa: E402
    CORNERS, Failures, RunError, checked, figures, number, parser, point_folder, relative, require,
    trim_point, write_csv)

COLUMNS = ["corner", "code", "model_fc_mhz", "model_gain_db", "transistor_fc_mhz", "transistor_gain_db",
           "transistor_irr_db", "model_fc_error_pct", "trim_code", "transistor_bench", "run"]
TONE_FIGURES = ["fc_mhz", "gain_db", "irr_db"]


def transistor_point(run, bench, point, log, failures):
    """fc, gain and rejection of one transistor run, or None when it failed."""
    if not checked(run, failures):
        return None
    try:
        folder = point_folder(run, bench, point)
        return dict(zip(TONE_FIGURES, require(figures(folder / log), TONE_FIGURES, relative(folder / log))))
    except RunError as error:
        failures.add(run, error)
        return None


def main(argv=None):
    options = parser("code").parse_args(argv)
    runs = Path(options.runs)
    failures = Failures("code")
    rows = []

    for corner in CORNERS:
        trim_run = runs / f"trim_{corner}"
        try:
            folder, trim_code = trim_point(trim_run, corner)
        except RunError as error:
            failures.add(trim_run, error)
            continue

        # transistor runs: the trim replay, and the replay at the end codes
        measured = {trim_code: ("trim", trim_run, transistor_point(trim_run, "trim", corner, "command.log", failures))}
        for code in (0, 31):
            if code not in measured:
                replay = runs / f"replay_code{code}_{corner}"
                measured[code] = ("replay", replay,
                                  transistor_point(replay, "replay", f"{corner}_code", "command.log", failures))

        for code in range(32):
            try:
                run_figures = model.run_model(folder / "model.params", runs / "model", code=code)
                model_fc = model.fit_fc(run_figures)
            except model.ModelError as error:
                failures.add(trim_run, f"model at code {code}: {error}")
                continue
            row = {"corner": corner, "code": code, "model_fc_mhz": number(model_fc / 1e6),
                   "model_gain_db": number(run_figures["model_gain_db"]), "trim_code": int(code == trim_code)}
            bench, run, values = measured.get(code, (None, None, None))
            if run is not None:
                row["transistor_bench"] = bench
                row["run"] = relative(run)
            if values:
                row["transistor_fc_mhz"] = number(values["fc_mhz"])
                row["transistor_gain_db"] = number(values["gain_db"])
                row["transistor_irr_db"] = number(values["irr_db"])
                row["model_fc_error_pct"] = number(100 * (model_fc / 1e6 / values["fc_mhz"] - 1), 4)
            rows.append(row)

    write_csv(Path(options.out) / "code.csv", COLUMNS, rows)
    failures.write(options.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
