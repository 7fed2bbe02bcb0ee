"""In-band 1 dB compression and IIP3 of the filter on the model, with the Gm cells' transfer curve from transistors.

Usage: python3 records/linearity.py [--runs FOLDER] [--out FOLDER]
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "records"), str(ROOT / "model"), str(ROOT / "measure")]

import model  # noqa: E402
from runs import (  # noqa: E402
    CORNERS, Failures, RunError, checked, figures, number, parser, point_folder, relative, require,
    trim_point, write_csv)
from waveform import WaveformError, read_table  # noqa: E402

DECK = ROOT / "benches" / "gm_transfer.sp"
TABLE_STEP = 1e-3
NEAR_ZERO = 4e-3
RECORD_STEP = 5e-3
CENTRE = 3e6
LOW, HIGH = 2.75e6, 3.25e6
PRODUCTS = (2 * LOW - HIGH, 2 * HIGH - LOW)
WINDOW = 256
SETTLE = 128
ONE_TONE = np.logspace(0, math.log10(400), 53) * 1e-3
TWO_TONE = np.logspace(0, math.log10(200), 47) * 1e-3
# the small-signal region for the third-order fit: the fundamental within 0.1 dB of its small-signal gain,
# from 5 mV up, since below it the products are so small that the table's own ripple shows
SMALL_SIGNAL_DB = 0.1
FIT_FROM = 5e-3

SUMMARY = ["corner", "gm_ac_us", "gm_table_us", "trim_gm1_us", "small_signal_gain_db", "sweep_end_mv", "gain_change_db_at_end",
           "p1db_mv", "p1db_dbv", "p1db_direction", "iip3_mv", "iip3_dbv", "iip3_low_mv", "iip3_high_mv",
           "im3_slope", "fit_from_mv", "fit_to_mv", "table_limit_mv", "trim_code", "gm_run", "trim_run"]
SWEEP = ["corner", "test", "amplitude_mv", "amplitude_dbv", "gain_db", "fundamental_dbv", "im3_low_dbv", "im3_high_dbv"]
TRANSFER = ["corner", "vin_mv", "iout_ua", "gm_large_signal_us"]


def deck_parameter(name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", DECK.read_text(), re.M)
    if not match:
        raise RunError(f"{relative(DECK)}: no .param {name}")
    value = match.group(1)
    scale = {"n": 1e-9, "u": 1e-6, "m": 1e-3}.get(value[-1], 1.0)
    return float(value[:-1] if scale != 1.0 else value) * scale


def ramp(path, sign, start):
    """Current into the output against the input on one ramp, both taken positive, and the ramp rate."""
    table = read_table(path, ["vin", "iout"])
    # the first 50 ps after the ramp starts hold the step of the displacement current
    chosen = table["time"] >= start + 50e-12
    time, voltage = table["time"][chosen], sign * table["vin"][chosen]
    # into the output node, so that the slope is positive
    current = -sign * table["iout"][chosen]
    if len(voltage) < 100 or np.any(np.diff(voltage) <= 0):
        raise RunError(f"{relative(path)}: the input does not rise along the ramp")
    rate = (voltage[-1] - voltage[0]) / (time[-1] - time[0])
    return voltage, current, rate


def transfer_curve(folder):
    """Differential output current on a 1 mV grid, from the ramps of the deck.

    Each end is ramped at two rates from the operating point. The current is the transfer plus a
    displacement current in proportion to the rate, so the two are extrapolated to a rate of zero.
    The first few mV of each ramp still carry the ramp's start, so the curve there is a cubic fitted
    from 4 to 40 mV.
    """
    start, vmax = deck_parameter("tstart"), deck_parameter("vmax")
    limit = math.floor(vmax * 0.98 / TABLE_STEP) * TABLE_STEP
    magnitudes = np.round(np.arange(TABLE_STEP, limit + TABLE_STEP / 2, TABLE_STEP), 6)
    ends = []
    for name, sign in (("positive", 1), ("negative", -1)):
        fast_v, fast_i, fast_rate = ramp(folder / f"gm_transfer_{name}_fast.dat", sign, start)
        slow_v, slow_i, slow_rate = ramp(folder / f"gm_transfer_{name}_slow.dat", sign, start)
        if fast_v[-1] < limit or slow_v[-1] < limit or fast_rate < 1.5 * slow_rate:
            raise RunError(f"{relative(folder)}: the {name} ramps do not reach {limit * 1e3:.0f} mV at two rates")
        fast = np.interp(magnitudes, fast_v, fast_i)
        slow = np.interp(magnitudes, slow_v, slow_i)
        ends.append((fast_rate * slow - slow_rate * fast) / (fast_rate - slow_rate))
    # the cell is symmetric, so the two ends agree and their mean is the odd curve
    half = (ends[0] + ends[1]) / 2
    gap = float(np.max(np.abs(ends[0] - ends[1])))
    near = magnitudes <= NEAR_ZERO
    fitted = (magnitudes > NEAR_ZERO) & (magnitudes <= 10 * NEAR_ZERO)
    design = np.column_stack([magnitudes[fitted], magnitudes[fitted] ** 3])
    (slope, cubic), *_ = np.linalg.lstsq(design, half[fitted], rcond=None)
    half[near] = slope * magnitudes[near] + cubic * magnitudes[near] ** 3
    if slope <= 0:
        raise RunError(f"{relative(folder)}: the transfer has no positive slope at zero ({slope:.3g} S)")
    grid = np.concatenate([-magnitudes[::-1], [0.0], magnitudes])
    current = np.concatenate([-half[::-1], [0.0], half])
    return grid, current, float(slope), gap


def write_model_table(path, grid, current, run):
    path.write_text(f"# Gm transfer from {relative(run)}, generated by records/linearity.py\n"
                    + "".join(f"{v:.6f} {i:.9e}\n" for v, i in zip(grid, current)))


def dbv(volts):
    return 20 * math.log10(volts)


def one_tone(params, work, code, table):
    """Gain at +3 MHz against amplitude, up to the table's end; an input outside it ends the sweep."""
    points = []
    for amplitude in ONE_TONE:
        try:
            run = model.run_model(params, work, code=code, tones=[CENTRE], settle=SETTLE, amplitude=amplitude,
                                  gm_table=table)
        except model.ModelError as error:
            if "outside the transfer table" in str(error):
                return points, amplitude
            raise
        points.append((amplitude, 20 * math.log10(abs(model.tone_gains(run)[CENTRE]))))
    return points, None


def two_tone(params, work, code, table):
    points = []
    for amplitude in TWO_TONE:
        try:
            run = model.run_model(params, work, code=code, tones=[LOW, HIGH], bins=list(PRODUCTS), window=WINDOW,
                                  settle=SETTLE, amplitude=amplitude, gm_table=table)
        except model.ModelError as error:
            if "outside the transfer table" in str(error):
                break
            raise
        gains, outputs = model.tone_gains(run), model.bin_outputs(run)
        points.append((amplitude, abs(gains[LOW]) * amplitude, abs(gains[HIGH]) * amplitude,
                       abs(outputs[PRODUCTS[0]]), abs(outputs[PRODUCTS[1]])))
    return points


def compression(points, small):
    """Input amplitude where the gain first moves 1 dB from its small-signal value, by log interpolation."""
    for (a0, g0), (a1, g1) in zip(points, points[1:]):
        d0, d1 = g0 - small, g1 - small
        if abs(d1) >= 1.0:
            target = math.copysign(1.0, d1)
            fraction = (target - d0) / (d1 - d0)
            return math.exp(math.log(a0) + fraction * (math.log(a1) - math.log(a0))), "compression" if d1 < 0 else "expansion"
    return None, ""


def intercept(points, small_low, small_high):
    """IIP3 from the small-signal region: third-order products fitted with slope 3, fundamentals with slope 1."""
    chosen = [p for p in points if p[0] >= FIT_FROM and abs(dbv(p[1] / p[0]) - small_low) < SMALL_SIGNAL_DB
              and abs(dbv(p[2] / p[0]) - small_high) < SMALL_SIGNAL_DB]
    if len(chosen) < 4:
        raise RunError(f"only {len(chosen)} two-tone points lie in the small-signal region")
    level = np.array([dbv(p[0]) for p in chosen])
    results = []
    for index, gain in ((3, small_low), (4, small_high)):
        product = np.array([dbv(p[index]) for p in chosen])
        offset = np.mean(product - 3 * level)
        # fundamental out = level + gain, product out = 3 level + offset; they meet at (gain - offset)/2
        results.append((gain - offset) / 2)
    slope = np.polyfit(level, np.array([dbv(p[3]) for p in chosen]), 1)[0]
    return results, slope, chosen[0][0], chosen[-1][0]


def corner_record(corner, runs, out_rows, failures):
    gm_run, trim_run = runs / "gm_transfer", runs / f"trim_{corner}"
    folder = point_folder(gm_run, "gm_transfer", corner)
    gm_ac, _ = require(figures(folder / "run.log"), ["gm_ac", "vcm_history"], relative(folder / "run.log"))
    trim_folder, code = trim_point(trim_run, corner)
    params = trim_folder / "model.params"
    (gm1,) = require(figures(params), ["gm1"], relative(params))

    grid, current, slope, spread = transfer_curve(folder)
    table = runs / f"gm_table_{corner}.table"
    write_model_table(table, grid, current, gm_run)
    step = round(RECORD_STEP / TABLE_STEP)
    middle = len(grid) // 2
    for k in range(middle % step, len(grid), step):
        out_rows["transfer"].append({"corner": corner, "vin_mv": f"{grid[k] * 1e3:.0f}", "iout_ua": number(current[k] * 1e6),
                                     "gm_large_signal_us": "" if k == middle else number(current[k] / grid[k] * 1e6)})

    work = runs / "model"
    single, stopped = one_tone(params, work, code, table)
    if len(single) < 2:
        raise RunError(f"{corner}: the one-tone sweep ended at {single[-1][0] * 1e3 if single else 1:.1f} mV")
    small = single[0][1]
    p1db, direction = compression(single, small)
    for amplitude, gain in single:
        out_rows["sweep"].append({"corner": corner, "test": "one_tone", "amplitude_mv": number(amplitude * 1e3),
                                  "amplitude_dbv": number(dbv(amplitude)), "gain_db": number(gain)})

    pairs = two_tone(params, work, code, table)
    for amplitude, low, high, im_low, im_high in pairs:
        out_rows["sweep"].append({"corner": corner, "test": "two_tone", "amplitude_mv": number(amplitude * 1e3),
                                  "amplitude_dbv": number(dbv(amplitude)), "fundamental_dbv": number(dbv(min(low, high))),
                                  "im3_low_dbv": number(dbv(im_low)), "im3_high_dbv": number(dbv(im_high))})
    first = pairs[0]
    (iip3_low, iip3_high), im3_slope, fit_from, fit_to = intercept(pairs, dbv(first[1] / first[0]), dbv(first[2] / first[0]))
    iip3 = min(iip3_low, iip3_high)
    if abs(im3_slope - 3) > 0.1:
        failures.add(gm_run, f"{corner}: the third-order products rise {im3_slope:.2f} dB/dB where IIP3 is fitted")

    if p1db is None:
        failures.add(gm_run, f"{corner}: the gain moved less than 1 dB up to {single[-1][0] * 1e3:.0f} mV, "
                             f"where the sweep {'left the transfer table' if stopped else 'ended'}")
    out_rows["summary"].append({
        "corner": corner, "gm_ac_us": number(gm_ac * 1e6), "gm_table_us": number(slope * 1e6), "trim_gm1_us": number(gm1 * 1e6),
        "small_signal_gain_db": number(small), "sweep_end_mv": number(single[-1][0] * 1e3),
        "gain_change_db_at_end": number(single[-1][1] - small),
        "p1db_mv": number(p1db * 1e3 if p1db else None), "p1db_dbv": number(dbv(p1db) if p1db else None, 4),
        "p1db_direction": direction, "iip3_mv": number(10 ** (iip3 / 20) * 1e3), "iip3_dbv": number(iip3, 4),
        "iip3_low_mv": number(10 ** (iip3_low / 20) * 1e3), "iip3_high_mv": number(10 ** (iip3_high / 20) * 1e3),
        "im3_slope": number(im3_slope, 4), "fit_from_mv": number(fit_from * 1e3), "fit_to_mv": number(fit_to * 1e3),
        "table_limit_mv": number(grid[-1] * 1e3), "trim_code": code, "gm_run": relative(gm_run), "trim_run": relative(trim_run)})
    print(f"{corner}: gm {gm_ac * 1e6:.2f} uS ac, {slope * 1e6:.2f} uS table, {gm1 * 1e6:.2f} uS trim; ends differ by "
          f"{spread * 1e6:.4f} uA; 1 dB {direction} at {p1db * 1e3 if p1db else float('nan'):.1f} mV; IIP3 "
          f"{10 ** (iip3 / 20) * 1e3:.1f} mV, slope {im3_slope:.3f}")


def main(argv=None):
    options = parser("linearity").parse_args(argv)
    runs = Path(options.runs)
    failures = Failures("linearity")
    rows = {"summary": [], "sweep": [], "transfer": []}

    checked(runs / "gm_transfer", failures)
    for corner in CORNERS:
        try:
            corner_record(corner, runs, rows, failures)
        except (RunError, WaveformError, model.ModelError) as error:
            failures.add(runs / "gm_transfer", f"{corner}: {error}")

    out = Path(options.out)
    write_csv(out / "linearity.csv", SUMMARY, rows["summary"])
    write_csv(out / "linearity_sweep.csv", SWEEP, rows["sweep"])
    write_csv(out / "gm_transfer.csv", TRANSFER, rows["transfer"])
    failures.write(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
