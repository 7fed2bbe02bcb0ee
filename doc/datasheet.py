#!/usr/bin/env python3
"""Writes doc/datasheet.md and its plots from the sign-off figures and the long records.

Usage: python3 doc/datasheet.py [--records doc/records] [--out doc]

The sign-off figures are the copies of spec/values.csv in the records folder that `make record-values`
takes after a whole `signoff run`. Every input must be there and readable, or nothing is written.
"""

import argparse
import csv
import math
import statistics
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIMITS = "signoff/native_if_filter.limits.toml"
CONFIGS = {
    "native_if_filter": ["signoff/native_if_filter.toml"],
    "cs_stage": ["signoff/cs_stage.toml"],
}
# rows run outside CI by make records-NAME, whose figures are copied to values_NAME.csv
RECORDED = ["offset", "sar", "octal"]
CORNERS = ["tt", "ss_cold", "ff_hot"]
CORNER_NAMES = {"tt": "tt (1.20 V, 27 C)", "ss_cold": "ss_cold (1.08 V, -40 C)", "ff_hot": "ff_hot (1.32 V, 85 C)"}
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:purple", "ff_hot": "tab:red"}
HEADER = ["Parameter", "Condition", "Min", "Typ", "Max", "Unit", "Limit", "Source", "Run"]
PLOT_SIZE = (6.4, 3.6)

# benches whose decks hold the whole filter or a stage, so they simulate the drawn stage's extraction, and
# those of them that hold the octal stage as its schematic
EXTRACTED = {"tone", "trim", "octal_trim", "noise", "settle", "enable", "ramp", "offset", "sar", "pole", "cmfb",
             "headroom", "headroom_octal", "gap", "share"}
OCTAL = {"tone", "trim", "octal_trim", "settle", "offset", "sar", "headroom", "headroom_octal", "gap"}
SOURCES = {
    "model_agreement": "model against transistors, cs_stage extracted, cs_stage_octal schematic",
    "model_centre": "model against transistors, cs_stage extracted, cs_stage_octal schematic",
    "octal_model_agreement": "model against transistors, cs_stage extracted, cs_stage_octal schematic",
    "noise": "estimate from .noise and kT/C, cs_stage extracted",
    "stage_pole": "extracted cs_stage with its schematic Gm cells and bias",
    "rotator_bench": "RTL and synthesised netlist in Icarus",
    "rotator_setup_slack": "routed rotator, OpenSTA",
    "rotator_hold_slack": "routed rotator, OpenSTA",
    "rotator_route_violations": "routed rotator, OpenROAD",
}


# commands that no corner bears on, whose figures signoff files under tt
CONDITIONS = {
    "flow": "slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries, 64 MHz",
    "rotator": "logic simulation, 64 MHz",
}


# what a bench holds beyond its corners, named after them in the condition column
HELD = {
    "cmfb": "HALF low (full current)",
    "cmfb_octal": "HALF high (half current), 4/8 stage",
}


class DatasheetError(Exception):
    pass


# inputs

def read_csv(path, columns):
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(line for line in handle if not line.startswith("#"))
        missing = [name for name in columns if name not in (reader.fieldnames or [])]
        if missing:
            raise DatasheetError(f"{path}: no column {', '.join(missing)}")
        rows = list(reader)
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return rows


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text} is not finite")
    return value


def numbers(rows, column, path):
    return [number(row[column], f"{path}: {column}") for row in rows]


def load_rows(config):
    return rows_of(CONFIGS[config])


def rows_of(files):
    """Rows of configuration files and everything they include, keyed by name."""
    rows = {}
    names = list(files)
    while names:
        name = names.pop(0)
        with (ROOT / name).open("rb") as handle:
            table = tomllib.load(handle)
        included = table.get("include", [])
        names.extend([included] if isinstance(included, str) else included)
        for row in table.get("spec", []):
            rows[row["name"]] = dict(row, locked=name == LIMITS)
    return rows


def load_values(path):
    values = {}
    for line in read_csv(path, ["row", "where", "value", "unit"]):
        where = f"{path}: {line['row']} at {line['where']}"
        values.setdefault(line["row"], []).append((line["where"], number(line["value"], where)))
    return values


# characteristics table

def condition(entries):
    wheres = [where for where, _ in entries]
    samples = [where for where in wheres if " sample " in where]
    if samples:
        return f"{samples[0].split()[0]}, {len(samples)} mismatch samples"
    return ", ".join(dict.fromkeys(wheres))


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = ", ".join(parts)
    return f"{text} (stretch)" if row.get("stretch") else text


def source(row):
    if row["name"] in SOURCES:
        return SOURCES[row["name"]]
    bench = row["figure"].split(".")[0]
    if bench not in EXTRACTED:
        return "transistors, schematic"
    return "transistors, cs_stage extracted" + (", cs_stage_octal schematic" if bench in OCTAL else "")


def figure_format(value):
    magnitude = abs(value)
    if magnitude == 0:
        return "0"
    if magnitude >= 100:
        return f"{value:.1f}"
    if magnitude >= 10:
        return f"{value:.2f}"
    return f"{value:.3g}"


def characteristics(config, values_path, run):
    rows = load_rows(config)
    values = load_values(values_path)
    unknown = sorted(set(values) - set(rows))
    if unknown:
        raise DatasheetError(f"{values_path}: rows {', '.join(unknown)} are in no configuration")
    missing = sorted(name for name in rows if name not in values)
    if missing:
        raise DatasheetError(f"{values_path}: no figure for {', '.join(missing)}")
    table = {"specification": [], "own": []}
    for name, row in rows.items():
        entries = values[name]
        figures = [value for _, value in entries]
        bench = row["figure"].split(".")[0]
        typical = [value for where, value in entries if where == "tt" and bench not in CONDITIONS]
        samples = [value for where, value in entries if " sample " in where]
        if typical:
            typical_text = figure_format(typical[0])
        elif samples:
            typical_text = f"{figure_format(statistics.mean(samples))} (mean)"
        else:
            typical_text = ""
        where = CONDITIONS.get(bench, condition(entries)) + (f", {HELD[bench]}" if bench in HELD else "")
        line = [row["about"], where, figure_format(min(figures)), typical_text,
                figure_format(max(figures)), row.get("unit", ""), limit_text(row), source(row), f"{bench} bench, {run}"]
        table["specification" if row["locked"] else "own"].append(line)
    return table


def recorded(records):
    """Rows of the records configuration from the copies that make records-NAME leaves."""
    rows = rows_of(["records/records.toml"])
    lines = []
    for record in RECORDED:
        path = records / f"values_{record}.csv"
        values = load_values(path)
        unknown = sorted(set(values) - set(rows))
        if unknown:
            raise DatasheetError(f"{path}: rows {', '.join(unknown)} are in no configuration")
        for name, entries in values.items():
            row = rows[name]
            figures = [value for _, value in entries]
            bench = row["figure"].split(".")[0]
            typical = [value for where, value in entries if where == "tt"]
            samples = [value for where, value in entries if " sample " in where]
            typical_text = (figure_format(typical[0]) if typical else
                            f"{figure_format(statistics.mean(samples))} (mean)" if samples else "")
            lines.append([row["about"], condition(entries), figure_format(min(figures)), typical_text,
                          figure_format(max(figures)), row.get("unit", ""), limit_text(row), source(row),
                          f"{bench} bench, make records-{record}"])
    return lines


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


# records

def by_corner(rows, path):
    grouped = {}
    for row in rows:
        if row["corner"] not in CORNERS:
            raise DatasheetError(f"{path}: unknown corner {row['corner']!r}")
        grouped.setdefault(row["corner"], []).append(row)
    missing = [corner for corner in CORNERS if corner not in grouped]
    if missing:
        raise DatasheetError(f"{path}: no rows at {', '.join(missing)}")
    return grouped


def finish(figure, axes, xlabel, ylabel, path, where="best"):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc=where)
    save(figure, path)


def limit(row_name, bound):
    return load_rows("native_if_filter")[row_name][bound]


def response_plot(records, out):
    path = records / "response.csv"
    grouped = by_corner(read_csv(path, ["corner", "trim_code", "source", "frequency_mhz", "gain_db"]), path)
    figure, axes = plt.subplots(figsize=PLOT_SIZE)
    summary = []
    for corner in CORNERS:
        rows = grouped[corner]
        model = [row for row in rows if row["source"] == "model"]
        points = [row for row in rows if row["source"] == "transistors"]
        if not model or not points:
            raise DatasheetError(f"{path}: {corner} lacks the model sweep or the transistor points")
        code = rows[0]["trim_code"]
        axes.plot(numbers(model, "frequency_mhz", path), numbers(model, "gain_db", path), color=COLOURS[corner],
                  label=f"{CORNER_NAMES[corner]}, code {code}, model")
        axes.plot(numbers(points, "frequency_mhz", path), numbers(points, "gain_db", path), "o",
                  color=COLOURS[corner], markerfacecolor="none")
        gains = {number(row["frequency_mhz"], path): number(row["gain_db"], path) for row in model}
        measured = {number(row["frequency_mhz"], path): number(row["gain_db"], path) for row in points}
        if not {3.0, -3.0} <= gains.keys() & measured.keys():
            raise DatasheetError(f"{path}: {corner} lacks +3 or -3 MHz")
        peak = max(gains, key=gains.get)
        summary.append([corner, code, f"{gains[peak]:.2f} dB at {peak:+.2f} MHz",
                        f"{gains[3.0]:.2f} / {measured[3.0]:.2f}", f"{gains[-3.0]:.2f} / {measured[-3.0]:.2f}",
                        f"{gains[3.0] - gains[-3.0]:.2f} / {measured[3.0] - measured[-3.0]:.2f}",
                        f"{min(gains.values()):.2f}"])
    axes.plot([], [], "o", color="grey", markerfacecolor="none", label="transistors (trim bench replay)")
    axes.set_xlim(-16, 16)
    finish(figure, axes, "input frequency (MHz)", "gain (dB)", out / "datasheet_response.png")
    return summary


def code_plot(records, out):
    path = records / "code.csv"
    grouped = by_corner(read_csv(path, ["corner", "code", "model_fc_mhz", "transistor_fc_mhz", "trim_code"]), path)
    figure, axes = plt.subplots(figsize=PLOT_SIZE)
    summary = []
    for corner in CORNERS:
        rows = grouped[corner]
        if len(rows) != 32:
            raise DatasheetError(f"{path}: {corner} does not hold the 32 codes")
        codes = numbers(rows, "code", path)
        model = numbers(rows, "model_fc_mhz", path)
        axes.plot(codes, model, color=COLOURS[corner], label=f"{CORNER_NAMES[corner]}, model")
        measured = [row for row in rows if row["transistor_fc_mhz"]]
        axes.plot(numbers(measured, "code", path), numbers(measured, "transistor_fc_mhz", path), "o",
                  color=COLOURS[corner], markerfacecolor="none")
        steps = [100 * (high / low - 1) for low, high in zip(model, model[1:])]
        trimmed = [row["code"] for row in rows if row["trim_code"] == "1"]
        if len(trimmed) != 1:
            raise DatasheetError(f"{path}: {corner} marks {len(trimmed)} codes as the trim code")
        summary.append([corner, f"{model[0]:.3f}", f"{model[-1]:.3f}", f"{min(steps):.2f} to {max(steps):.2f}",
                        trimmed[0],
                        ", ".join(f"{row['code']}: {number(row['transistor_fc_mhz'], path):.3f}" for row in measured)])
    low, high = limit("fc_error", "min"), limit("fc_error", "max")
    axes.axhline(3.0, color="grey", linewidth=0.8)
    axes.axhspan(3.0 * (1 + low / 100), 3.0 * (1 + high / 100), color="grey", alpha=0.12,
                 label=f"3 MHz {low:+g}% to {high:+g}%")
    axes.plot([], [], "o", color="grey", markerfacecolor="none", label="transistors (tone replays)")
    finish(figure, axes, "trim code", "centre frequency (MHz)", out / "datasheet_fc_code.png")
    return summary


def linearity_table(records):
    path = records / "linearity.csv"
    rows = read_csv(path, ["corner", "small_signal_gain_db", "p1db_mv", "p1db_dbv", "p1db_direction", "iip3_mv",
                           "iip3_dbv"])
    return [[row["corner"], f"{number(row['small_signal_gain_db'], path):.2f}",
             f"{number(row['p1db_mv'], path):.1f} mV ({number(row['p1db_dbv'], path):.1f} dBV)",
             row["p1db_direction"],
             f"{number(row['iip3_mv'], path):.0f} mV ({number(row['iip3_dbv'], path):.1f} dBV)"] for row in rows]


def mismatch_plot(records, values, out):
    path = records / "mismatch.csv"
    rows = read_csv(path, ["sample", "irr_db", "status"])
    measured = [row for row in rows if row["status"] == "measured"]
    failed = [row["sample"] for row in rows if row["status"] != "measured"]
    long_run = numbers(measured, "irr_db", path)
    short_run = [value for where, value in values.get("irr_mismatch", []) if " sample " in where]
    if not short_run:
        raise DatasheetError("the sign-off figures hold no irr_mismatch sample")
    figure, axes = plt.subplots(figsize=PLOT_SIZE)
    samples = [int(number(row["sample"], path)) for row in measured]
    axes.plot(samples, long_run, "o", color="tab:purple", label=f"long record, {len(long_run)} samples")
    axes.plot(range(1, len(short_run) + 1), short_run, "x", color="black", label="sign-off run")
    for sample in failed:
        axes.axvline(int(sample), color="grey", linewidth=0.8, linestyle=":")
    if failed:
        axes.plot([], [], ":", color="grey", label="failed to simulate")
    floor = limit("irr_mismatch", "min")
    axes.axhline(floor, color="tab:red", linewidth=1, label=f"limit {floor:g} dB")
    axes.set_ylim(floor - 2, floor + 10)
    finish(figure, axes, "mismatch sample at ss_cold", "image rejection (dB)", out / "datasheet_mismatch.png",
           "lower right")
    label = f"{len(long_run)} of {len(rows)} (long record)"
    if failed:
        label += f", samples {', '.join(failed)} failed to simulate"
    return [[label, f"{min(long_run):.2f}", f"{statistics.mean(long_run):.2f}",
             f"{statistics.stdev(long_run):.2f}", f"{max(long_run):.2f}"],
            [f"{len(short_run)} (sign-off run)", f"{min(short_run):.2f}", f"{statistics.mean(short_run):.2f}",
             f"{statistics.stdev(short_run):.2f}", f"{max(short_run):.2f}"]]


def waveform_plot(records, out):
    enable_path, ramp_path, settle_path = (records / "startup_enable.csv", records / "startup_ramp.csv",
                                           records / "settle.csv")
    enable = by_corner(read_csv(enable_path, ["corner", "time_us", "imirror_ua"]), enable_path)
    ramp = by_corner(read_csv(ramp_path, ["corner", "time_us", "vdd_v", "imirror_ua"]), ramp_path)
    settle = read_csv(settle_path, ["corner", "temp_c", "time_us", "vcm_v", "cm_i1_v", "cm_q1_v", "cm_i2_v",
                                    "cm_q2_v"])
    figure, (left, middle, right) = plt.subplots(1, 3, figsize=(9.6, 3.2))
    for corner in CORNERS:
        for axes, grouped, path in ((left, enable, enable_path), (middle, ramp, ramp_path)):
            rows = grouped[corner]
            axes.plot(numbers(rows, "time_us", path), numbers(rows, "imirror_ua", path), color=COLOURS[corner],
                      label=corner)
    left.set_title("bias after EN rises", fontsize=9)
    middle.set_title("bias on a 10 us supply ramp", fontsize=9)
    for axes in (left, middle):
        axes.set_xlabel("time (us)")
        axes.set_ylabel("mirror current (uA)")
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7)
    temperatures = sorted({row["temp_c"] for row in settle}, key=float)
    for temperature, style in zip(temperatures, ("-", "--")):
        rows = [row for row in settle if row["temp_c"] == temperature]
        time = numbers(rows, "time_us", settle_path)
        for column, colour in (("cm_i1_v", "tab:blue"), ("cm_q1_v", "tab:cyan"), ("cm_i2_v", "tab:green"),
                               ("cm_q2_v", "tab:olive")):
            right.plot(time, numbers(rows, column, settle_path), style, color=colour, linewidth=0.9,
                       label=f"{column[3:5].upper()}, {temperature} C")
        right.plot(time, numbers(rows, "vcm_v", settle_path), style, color="black", linewidth=0.8,
                   label=f"VCM, {temperature} C")
    right.set_title(f"history common mode at {settle[0]['corner']}", fontsize=9)
    right.set_xlabel("time (us)")
    right.set_ylabel("V")
    right.grid(alpha=0.3)
    right.legend(fontsize=5, ncol=2)
    save(figure, out / "datasheet_startup.png")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def read_runs(records):
    path = records / "signoff_runs.csv"
    return {line["configuration"]: (line["label"], line["run"])
            for line in read_csv(path, ["configuration", "label", "run"])}


def read_flow(values):
    figures = {}
    for row, name in (("rotator_setup_slack", "setup"), ("rotator_hold_slack", "hold"),
                      ("rotator_route_violations", "violations"), ("rotator_bench", "failures")):
        entries = values.get(row)
        if not entries:
            raise DatasheetError(f"the sign-off figures hold no {row}")
        figures[name] = entries[0][1]
    return figures


def document(tables, runs, response, code, linearity, mismatch, flow, outside):
    own = tables["native_if_filter"]["own"] + tables["cs_stage"]["own"]
    parts = [
        "<!-- generated by doc/datasheet.py from doc/records; edit the generator, not this file -->",
        "# native_if_filter datasheet",
        "native_if_filter is a two-stage complex charge-sharing band-pass filter for the I/Q outputs of a 2.4 GHz "
        "low-IF receiver on IHP SG13G2. It passes +3 MHz, rejects the image at -3 MHz, runs from a 64 MHz clock "
        "and has a 5-bit production trim of its centre frequency. Every figure below names its source and the "
        "run that made it. The MODE pin selects a 4/4 second stage (MODE low, one output sample a clock) or a 4/8 "
        "second stage read every fourth clock (MODE high). A whole-filter figure comes from ngspice with stage 1 "
        "as the drawn cs_stage's extraction, stage 2 as the cs_stage_octal schematic with estimated wire loads, "
        "every other block as its schematic, and the rotator as synthesised kit cells. The specification's rows "
        "are held in MODE low, and MODE high has rows of its own.",
        "## Operating conditions",
        markdown_table(["Parameter", "Min", "Typ", "Max", "Unit"], [
            ["Supply VDD", "1.08", "1.20", "1.32", "V"],
            ["Temperature", "-40", "27", "85", "C"],
            ["Clock CLK", "", "64", "", "MHz"],
            ["Reference current IREF, into the pin", "", "5", "", "uA"],
            ["Trim code TRIM4..TRIM0", "0", "16", "31", ""],
        ]),
        "The corners of every table are the following.",
        markdown_table(["Corner", "Process", "VDD", "Temperature", "rppd, MIM, HBT"], [
            ["tt", "typical", "1.20 V", "27 C", "typical"],
            ["ss_cold", "slow", "1.08 V", "-40 C", "worst case"],
            ["ff_hot", "fast", "1.32 V", "85 C", "best case"],
        ]),
        "## SAR interface",
        "Each output (OUTIP, OUTIN, OUTQP, OUTQN) is a history node of stage 2 and is read by a SAR whose sampling "
        "capacitor the rows sar_gain and sar_irr assume as follows. The timings are those printed by the sar bench (a kit "
        "NMOS track switch and reset switch per output, driven through kit cells from CLK) in the sign-off run "
        "named under Runs, over its three corners.",
        markdown_table(["Item", "Value"], [
            ["Sampling capacitor", "100 fF (cap_cmim) per output"],
            ["Track", "capacitor on the output while CLK is low (7.50 to 7.69 ns of each 15.625 ns clock)"],
            ["Sample", "track switch open at the CLK rising edge (-0.01 to +0.07 ns), before the ring's phases "
                       "move (0.36 ns at ff_hot to 0.84 ns at ss_cold after the edge)"],
            ["Reset", "capacitor reset to VCM while CLK is high, closed from 0.39 to 0.64 ns after the rising edge "
                      "to 0.07 to 0.17 ns after the falling edge"],
            ["Conversion rate", "one conversion every clock, 64 MS/s complex"],
            ["Cost against a capacitor held on the output", "about 1.4 dB of gain and 1.2 dB of image rejection"],
        ]),
        "## Electrical characteristics",
        "Min and max are taken over every corner, temperature and sample in the condition column. Typ is the "
        "figure at tt, or the mean where the row holds mismatch samples only. Trimmed rows are at the code that "
        "the model's search found at the corner in that mode.",
        markdown_table(HEADER, tables["native_if_filter"]["specification"]),
        "### Block figures",
        "These rows are the project's own. They hold the block budgets of the plan and the repairs of the design "
        "reviews.",
        markdown_table(HEADER, own),
        "### Rows run outside CI",
        "These rows of the project's own are run by make targets, since their runs would take CI past its time "
        "on the whole filter with the octal stage. Their last figures are copied in doc/records "
        "(values_offset.csv, values_sar.csv, values_octal.csv) with the runs' logs.",
        markdown_table(HEADER, outside),
        "## Response",
        "The response, centre, linearity, mismatch and start-up records below were made before the 4/8 mode, on "
        "the design with cs_stage as stage 2 and the four-flop rotator, and have not been made again on the octal "
        "stage (signoff/pending, long_records_octal).",
        "![response](datasheet_response.png)",
        "The model's gain of the cascade from -16 to +16 MHz at each corner's trim code, with the transistor "
        "points of the trim bench's replay at +2, +3, +4 and -3 MHz (circles). The model takes its parameters from "
        "the block runs of the same trim run (doc/records/response.csv).",
        markdown_table(["Corner", "Trim code", "Peak (model)", "+3 MHz, model / transistors (dB)",
                        "-3 MHz, model / transistors (dB)", "Image rejection, model / transistors (dB)",
                        "Lowest in -16 to +16 MHz, model (dB)"], response),
        "## Centre frequency against trim code",
        "![fc against code](datasheet_fc_code.png)",
        "The model's centre at every code, fitted as the tone bench fits the transistors, with the transistor "
        "replays at codes 0, 31 and the trimmed code (circles, doc/records/code.csv). A replay that failed has "
        "no circle and is listed in doc/records/failures_code.csv.",
        markdown_table(["Corner", "Code 0 (MHz)", "Code 31 (MHz)", "Step a code (%)", "Trim code",
                        "Transistors, code: MHz"], code),
        "## Linearity",
        "From the model with the Gm cell's transfer curve swept on transistors at each corner "
        "(doc/records/linearity.csv). The inverter Gm's transconductance rises with the input swing, so the 1 dB "
        "point is one of gain expansion, where the gain of a single +3 MHz tone has moved 1 dB from its value at "
        "1 mV. IIP3 takes two tones at +2.75 and +3.25 MHz and the products at +2.25 and +3.75 MHz, extrapolated "
        "from 5 mV, and the lower of the two intercepts is given. Amplitudes are differential peak values at each "
        "of the I and Q inputs, and dBV is of that peak. The model bounds no swing at the history nodes. At the 1 dB "
        "points of tt and ff_hot, stage 2 would swing 0.96 and 1.69 V differential peak about a common mode near "
        "0.3 V, beyond what its nodes can follow, so these figures describe the Gm cells alone and the cascade "
        "limits earlier on its output swing, which no record covers.",
        markdown_table(["Corner", "Small-signal gain (dB)", "1 dB gain change", "Direction", "IIP3"], linearity),
        "## Mismatch",
        "![mismatch](datasheet_mismatch.png)",
        "Image rejection at ss_cold in fixed-seed mismatch samples at the corner's trim code, replayed with I and "
        "Q driven in phase for one window and read with an offset and a linear drift fitted out "
        "(doc/records/mismatch.csv and the sign-off run, whose ten samples are the first ten of the record). The "
        f"specification's limit is {limit('irr_mismatch', 'min'):g} dB in every sample.",
        markdown_table(["Samples", "Min (dB)", "Mean (dB)", "Sigma (dB)", "Max (dB)"], mismatch),
        "## Start-up and common-mode settling",
        "![start-up](datasheet_startup.png)",
        "The bias mirror current after EN rises and on a 10 us supply ramp with EN high at each corner, and the "
        "history common mode of both stages after EN rises at ss_cold at both temperature ends "
        "(doc/records/startup_enable.csv, startup_ramp.csv and settle.csv).",
        "## Rotator",
        markdown_table(["Figure", "Value", "Limit", "Source"], [
            ["Failures of the Icarus testbench and reset test", f"{flow['failures']:g}", "at most 0",
             SOURCES["rotator_bench"]],
            ["Worst setup slack, slow and fast, 5% derate", f"{flow['setup']:.3f} ns", "at least 0",
             SOURCES["rotator_setup_slack"]],
            ["Worst hold slack, slow and fast, 5% derate", f"{flow['hold']:.3f} ns", "at least 0",
             SOURCES["rotator_hold_slack"]],
            ["Routing and DRC violations", f"{flow['violations']:g}", "at most 0",
             SOURCES["rotator_route_violations"]],
        ]),
        "## Layout",
        "![cs_stage](cs_stage_layout.png) ![rotator](rotator_layout.png)",
        "cs_stage (113.8 x 227.2 um, layout/cs_stage.tcl) and the routed rotator (95 x 95 um, flow/).",
        "## Runs",
        markdown_table(["Run", "Configuration", "Made by"], [[label, name, run] for name, (label, run) in runs.items()]),
        "The long records and the commands that made them are listed in doc/records/README.md.",
    ]
    return "\n\n".join(parts) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet.py")
    parser.add_argument("--records", default=str(ROOT / "doc" / "records"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    options = parser.parse_args(argv)
    records, out = Path(options.records), Path(options.out)
    try:
        runs = read_runs(records)
        values = load_values(records / "values_native_if_filter.csv")
        tables = {config: characteristics(config, records / f"values_{config}.csv", runs[config][0])
                  for config in CONFIGS}
        text = document(tables, runs, response_plot(records, out), code_plot(records, out), linearity_table(records),
                        mismatch_plot(records, values, out), read_flow(values), recorded(records))
        waveform_plot(records, out)
    except (DatasheetError, KeyError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet.py: error: {error}", file=sys.stderr)
        return 1
    (out / "datasheet.md").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
