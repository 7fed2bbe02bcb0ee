"""Reading of the signoff run folders behind the long records."""

import argparse
import csv
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_cold", "ff_hot"]
FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.M)


class RunError(Exception):
    pass


def parser(name):
    """Command-line options of a record script: the run folders and the folder of the CSV files."""
    options = argparse.ArgumentParser(prog=f"{name}.py")
    options.add_argument("--runs", default=str(ROOT / "build" / "records"))
    options.add_argument("--out", default=str(ROOT / "doc" / "records"))
    return options


def relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def figures(log):
    """The last value printed under each name in a log; an unreadable value is an error."""
    log = Path(log)
    if not log.is_file():
        raise RunError(f"{relative(log)} is missing")
    values = {}
    for name, field in FIGURE.findall(log.read_text(errors="replace")):
        try:
            values[name] = float(field)
        except ValueError:
            raise RunError(f"{relative(log)}: {name} = {field!r} is not a number") from None
    return values


def require(values, names, where):
    missing = [name for name in names if name not in values]
    if missing:
        raise RunError(f"{where}: no figure {', '.join(missing)}")
    return [values[name] for name in names]


def status(run):
    """Exit status of a signoff sim run, which its make rule writes next to the run folder."""
    path = Path(f"{run}.status")
    if not path.is_file():
        raise RunError(f"{relative(run)} was never run ({relative(path)} is missing)")
    text = path.read_text().strip()
    if not text.isdigit():
        raise RunError(f"{relative(path)}: {text!r} is not an exit status")
    return int(text)


def checked(run, failures, what="figures"):
    """Whether a run was made; one that signoff ended with a failure is recorded and still read."""
    try:
        code = status(run)
    except RunError as error:
        failures.add(run, error)
        return False
    if code != 0:
        failures.add(run, f"signoff sim exited with status {code}; {what} are read where they exist")
    return True


def trim_point(run, corner):
    """The folder of a trim run at its corner, and the code that its search found."""
    folder = point_folder(run, "trim", corner)
    (code,) = require(figures(folder / "command.log"), ["trim_code"], relative(folder / "command.log"))
    return folder, int(code)


def point_folder(run, bench, point):
    """The folder of one point of a bench in a run, e.g. spec/trim/tt or spec/settle/ss_cold_temp=-40."""
    folder = Path(run) / "spec" / bench / point
    if folder.is_dir():
        return folder
    found = sorted((Path(run) / "spec" / bench).glob(f"{point}*")) if (Path(run) / "spec" / bench).is_dir() else []
    if len(found) == 1:
        return found[0]
    raise RunError(f"{relative(run)}: no single folder for {bench} at {point} "
                   f"({', '.join(path.name for path in found) or 'none'})")


def write_csv(path, columns, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        for row in rows:
            writer.writerow([row.get(column, "") for column in columns])


def number(value, digits=6):
    return "" if value is None else f"{value:.{digits}g}"


class Failures:
    """Failed or missing runs met by a record script, written to doc/records/failures_<record>.csv."""

    COLUMNS = ["record", "run", "what"]

    def __init__(self, record):
        self.record = record
        self.rows = []

    def add(self, run, what):
        what = str(what).replace(f"{ROOT}/", "")
        self.rows.append({"record": self.record, "run": relative(run), "what": what})
        print(f"{self.record}: {relative(run)}: {what}")

    def write(self, folder):
        write_csv(Path(folder) / f"failures_{self.record}.csv", self.COLUMNS, self.rows)
