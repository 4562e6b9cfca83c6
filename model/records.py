# =============================================================================
# records.py: long records on the column model
# =============================================================================
"""Fixed-pattern noise, detection probability and hold error of the column.

    python3 -m model.records fpn|detection|hold --params model/params/tt.json --out DIR --seed N

Every record is a count of draws or of grid points, and every level is
referred to the column line unless it is named at VOUT.
"""

import argparse
import csv
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq


class RecordError(Exception):
    """A record's input is missing, garbled or out of range."""


# =============================================================================
# Recorded mismatch
# =============================================================================
# Sigmas of fixed-seed mismatch runs, in volts, as model/gain.py writes them into
# each corner's parameters (its table of recorded figures). They are figures of
# runs, not fitted parameters. The runs' means lie within their standard error
# of zero and are left out.

@dataclass(frozen=True)
class Mismatch:
    sh_pair: float
    cmp_hi: float
    cmp_lo: float


MISMATCH_KEYS = {"sh_pair": "sh_pair_sigma_v", "cmp_hi": "cmp_sigma_hi_v", "cmp_lo": "cmp_sigma_lo_v"}
MISMATCH_SOURCE = ("S/H pair: sh_offset over 30 seeds, extracted S/H; "
                   "comparators: strongarm_offset over 30 seeds (make mismatch), schematic")

# =============================================================================
# Record settings
# =============================================================================
FULL_SCALE = 0.250            # CDS range of the specification, V
CDS_SWING = 0.125             # swing of the FPN read, mid range
GAIN_SPAN = 0.100             # change either side of zero for the difference-mode slope
FPN_COLUMNS = 100_000

DETECT_COLUMNS = 10_000
DETECT_READS = 2              # reads per column at each change
DETECT_STEP = 1e-3
DETECT_SPAN = 0.200
DETECT_HOLD = 1e-3
DETECT_HOT_C = 70.0
DETECT_REPORT = (0.0, 0.010, -0.010, 0.060, -0.060)
SET_CHANGE = 0.060            # flag must be set at or beyond
CLEAR_CHANGE = 0.010          # flag must be clear at or within
CROSS_LOW = 0.001
CROSS_HIGH = 0.999

# FD levels of the leakage fit, below VDD (fd_leak deck of the model bench)
FIT_DEPTHS = (0.02, 0.30, 0.60)

HOLD_TIMES = np.logspace(-4, -1, 31)
HOLD_TEMPS = (0.0, 27.0, 70.0)
HOLD_LIMIT = 0.020
HOLD_HOT_C = 70.0
HOLD_LEVEL_TIMES = (1e-3, 1e-2)


# =============================================================================
# Shared helpers
# =============================================================================
def corner_of(params_path):
    """The corner a parameter file belongs to, from its name (tt.json is tt)."""
    return Path(params_path).stem


def mismatch_of(params):
    """The recorded mismatch sigmas that a parameter file carries."""
    values = {}
    for field, key in MISMATCH_KEYS.items():
        value = params.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value) or value < 0:
            raise RecordError(f"{key} = {value!r}: the parameters carry no recorded mismatch sigma")
        values[field] = float(value)
    return Mismatch(**values)


def worst(values, axis=-1):
    """The entry of largest magnitude along an axis, with its sign."""
    values = np.asarray(values, float)
    if values.size == 0:
        raise RecordError("no values to take the worst of")
    index = np.expand_dims(np.argmax(np.abs(values), axis=axis), axis)
    return np.take_along_axis(values, index, axis=axis).squeeze(axis)


def flags(model, vout, params, offset_hi, offset_lo):
    """The model's window decision over arrays of reads."""
    vout = np.asarray(vout, float)
    result = np.asarray(model.flag(vout, params, offset_hi=offset_hi, offset_lo=offset_lo))
    if result.shape != vout.shape:
        raise RecordError(f"the model's flag gave shape {result.shape} for {vout.shape} reads")
    return result.astype(bool)


def diff_gain(model, params, level, temp_c):
    """Slope of the difference read against true change, no hold, at VOUT per COL volt."""
    change = np.linspace(-GAIN_SPAN, GAIN_SPAN, 21)
    vout = model.diff_output(np.full_like(change, level), level - change, 0.0, temp_c, params)
    return float(np.polyfit(change, np.asarray(vout, float), 1)[0])


def write_csv(path, header, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{value:.6g}" if isinstance(value, float) else value for value in row])


# =============================================================================
# Levels
# =============================================================================
def fd_levels(params):
    """FD levels of the leakage fit, each moved into the follower's fitted span.

    A level outside that span has no COL level in the model, so it is held at
    the span's edge, and the report says so.
    """
    fitted = [params["vdd"] - depth for depth in FIT_DEPTHS]
    return [(level, min(max(level, params["sf_fd_low"]), params["sf_fd_high"])) for level in fitted]


def fit_levels(model, params):
    """COL levels of the fitted FD levels, highest first."""
    return tuple(float(model.follower(used, params)) for _, used in fd_levels(params))


def level_note(params):
    moved = [f"FD {fitted:.3f} V held at {used:.3f} V, the edge of the follower fit"
             for fitted, used in fd_levels(params) if used != fitted]
    return f" ({'; '.join(moved)})" if moved else ""


def detection_level(model, params, t_hold, temp_c):
    """The fitted COL level whose droop over the hold is largest."""
    levels = fit_levels(model, params)
    droops = [model.col_droop(level, t_hold, temp_c, params) for level in levels]
    return levels[int(np.argmax(np.abs(droops)))]


# =============================================================================
# Fixed-pattern noise
# =============================================================================
def fpn(model, params, mismatch, rng, columns=FPN_COLUMNS):
    """Column FPN of the CDS output and the column spread of both thresholds.

    Each column draws its S/H pair and its two comparators once. The pair
    offset reaches VOUT through the differencing stage's own gain and is
    referred back to the column line by the chain's. A trip is the true
    change at which a difference read with no hold meets its threshold.
    """
    temp_c = params["temp_c"]
    v_reset = params["col_reset"]
    level = fit_levels(model, params)[1]
    gain = model.cds_gain(params)
    gain_dif = diff_gain(model, params, level, temp_c)
    vout_static = float(model.diff_output(level, level, 0.0, temp_c, params))
    vth_lo, vth_hi = model.thresholds(params)
    sh_pair = rng.normal(0.0, mismatch.sh_pair, columns)
    cmp_hi = rng.normal(0.0, mismatch.cmp_hi, columns)
    cmp_lo = rng.normal(0.0, mismatch.cmp_lo, columns)

    vout = model.cds_output(v_reset, v_reset - CDS_SWING, params) + params["diff_gain_cds"] * sh_pair
    cds_col = (vout - np.mean(vout)) / gain
    pair = params["diff_gain_dif"] * sh_pair / gain_dif
    trip_hi_cmp = (vth_hi + cmp_hi - vout_static) / gain_dif
    trip_lo_cmp = (vth_lo + cmp_lo - vout_static) / gain_dif
    trip_hi = trip_hi_cmp - pair
    trip_lo = trip_lo_cmp - pair
    outside = ((trip_hi <= CLEAR_CHANGE) | (trip_hi >= SET_CHANGE)
               | (trip_lo >= -CLEAR_CHANGE) | (trip_lo <= -SET_CHANGE))
    return {
        "columns": columns,
        "gain": gain,
        "gain_dif": gain_dif,
        "fpn_rms": float(np.std(cds_col)),
        "cds_col": cds_col,
        "trip_hi": trip_hi,
        "trip_lo": trip_lo,
        "trip_hi_cmp": trip_hi_cmp,
        "trip_lo_cmp": trip_lo_cmp,
        "outside": int(np.count_nonzero(outside)),
    }


def fpn_histogram(result, edges):
    """Column counts of the CDS offset and of both trips about their means."""
    rows = []
    counts = [np.histogram(result[key] - np.mean(result[key]), edges)[0]
              for key in ("cds_col", "trip_hi", "trip_lo")]
    for index in range(len(edges) - 1):
        center = 0.5 * (edges[index] + edges[index + 1])
        rows.append([1e3 * center] + [int(count[index]) for count in counts])
    return rows


def report_fpn(result, corner):
    lines = [f"fpn {corner}: {result['columns']} columns, chain gain {result['gain']:.4f} (cds) "
             f"{result['gain_dif']:.4f} (diff), mismatch of {MISMATCH_SOURCE}"]
    fpn_mv = 1e3 * result["fpn_rms"]
    lines.append(f"  cds fpn at the column line   {fpn_mv:8.3f} mV rms  {100 * result['fpn_rms'] / FULL_SCALE:6.3f} % of 250 mV")
    for name in ("hi", "lo"):
        trip, trip_cmp = result[f"trip_{name}"], result[f"trip_{name}_cmp"]
        lines.append(f"  threshold {name}, comparator only {1e3 * np.mean(trip_cmp):+8.2f} mV  sigma {1e3 * np.std(trip_cmp):6.3f} mV")
        lines.append(f"  threshold {name}, with S/H pair   {1e3 * np.mean(trip):+8.2f} mV  sigma {1e3 * np.std(trip):6.3f} mV"
                     f"  range {1e3 * trip.min():+7.2f} .. {1e3 * trip.max():+7.2f} mV")
    lines.append(f"  columns with a trip outside 10..60 mV  {result['outside']} of {result['columns']}")
    return lines


# =============================================================================
# Detection probability
# =============================================================================
def change_grid(span=DETECT_SPAN, step=DETECT_STEP):
    count = int(round(span / step))
    return step * np.arange(-count, count + 1)


def detection(model, params, mismatch, rng, temp_c, level, changes,
              columns=DETECT_COLUMNS, reads=DETECT_READS, t_hold=DETECT_HOLD):
    """Probability of a flag at each true change, over columns and reads.

    A positive change is a brighter frame: the new signal sits lower on the
    column line than the held one. Each column keeps its own S/H pair and
    comparator offsets for every read, and each read draws the model's
    difference-mode noise.
    """
    gain = diff_gain(model, params, level, temp_c)
    noise = float(model.read_noise(params, "diff", temp_c))
    if not np.isfinite(noise) or noise < 0:
        raise RecordError(f"read noise {noise} is not a noise")
    sh_pair = np.repeat(rng.normal(0.0, mismatch.sh_pair, columns), reads)
    cmp_hi = np.repeat(rng.normal(0.0, mismatch.cmp_hi, columns), reads)
    cmp_lo = np.repeat(rng.normal(0.0, mismatch.cmp_lo, columns), reads)
    pair = params["diff_gain_dif"] * sh_pair

    changes = np.asarray(changes, float)
    v_new = level - changes
    vout_clean = np.asarray(model.diff_output(np.full_like(v_new, level), v_new, t_hold, temp_c, params), float)
    if vout_clean.shape != changes.shape:
        raise RecordError("the model's difference output does not follow the changes")

    counts = np.empty(len(changes), dtype=np.int64)
    for index, vout0 in enumerate(vout_clean):
        vout = vout0 + pair + gain * noise * rng.standard_normal(columns * reads)
        counts[index] = np.count_nonzero(flags(model, vout, params, cmp_hi, cmp_lo))
    return counts, columns * reads


def crossings(changes, probability, level):
    """Changes on each side of zero where the probability first reaches level.

    Each side is walked outward from the change nearest zero, and the crossing
    is interpolated linearly between grid points; None where it never gets
    there, and 0 where it is there already.
    """
    changes = np.asarray(changes, float)
    probability = np.asarray(probability, float)
    order = np.argsort(changes)
    changes, probability = changes[order], probability[order]
    result = []
    for side in (-1, 1):
        mask = changes * side >= 0
        x, p = np.abs(changes[mask]), probability[mask]
        x, p = x[np.argsort(x)], p[np.argsort(x)]
        if len(x) == 0:
            raise RecordError("no change on one side of zero")
        if p[0] >= level:
            result.append(0.0)
            continue
        above = np.nonzero(p >= level)[0]
        if not len(above):
            result.append(None)
            continue
        k = above[0]
        x0, x1, p0, p1 = x[k - 1], x[k], p[k - 1], p[k]
        result.append(side * float(x0 + (level - p0) * (x1 - x0) / (p1 - p0)))
    return tuple(result)


def report_detection(curves, corner, total, level, note=""):
    points = len(next(iter(curves.values()))[0])
    lines = [f"detection {corner}: {total} reads a point ({DETECT_COLUMNS} columns x {DETECT_READS}), "
             f"{points} points from -200 to +200 mV, {points * total} reads a temperature, "
             f"{1e3 * DETECT_HOLD:g} ms hold, held level {level:.3f} V on COL, the fitted level "
             f"that droops most at {DETECT_HOT_C:g} C{note}"]
    for temp_c, (changes, counts, noise, droop) in curves.items():
        probability = counts / total
        lines.append(f"  {temp_c:.0f} C: read noise {1e3 * noise:.3f} mV rms, droop of the held level {1e3 * droop:+.3f} mV")
        for change in DETECT_REPORT:
            k = int(np.argmin(np.abs(changes - change)))
            need = "set" if abs(change) >= SET_CHANGE else "clear"
            lines.append(f"    P(flag) at {1e3 * change:+6.1f} mV   {probability[k]:.6f}  "
                         f"({counts[k]} of {total}, must be {need})")
        for cross in (CROSS_LOW, CROSS_HIGH):
            low, high = crossings(changes, probability, cross)
            text = ["none" if value is None else f"{1e3 * value:+7.2f} mV" for value in (low, high)]
            lines.append(f"    P(flag) = {cross:g} at      {text[0]}  and {text[1]}")
        misses = sum(int(total - counts[k]) for k in np.nonzero(np.abs(changes) >= SET_CHANGE - 1e-9)[0])
        false = sum(int(counts[k]) for k in np.nonzero(np.abs(changes) <= CLEAR_CHANGE + 1e-9)[0])
        lines.append(f"    missed at 60 mV or more {misses},  false at 10 mV or less {false}")
    return lines


# =============================================================================
# Static difference error against hold time
# =============================================================================
def static_error(model, params, level, t_hold, temp_c):
    """Difference-mode error of a static scene at the column line, offsets included."""
    vout = model.diff_output(level, level, t_hold, temp_c, params)
    return (np.asarray(vout, float) - params["vref_dif"]) / diff_gain(model, params, level, temp_c)


def hold(model, params, levels, times=HOLD_TIMES, temps=HOLD_TEMPS):
    """Error at every temperature, hold time and level: shape (temps, times, levels)."""
    if not len(levels):
        raise RecordError("no levels to hold")
    times = np.asarray(times, float)
    return np.array([[static_error(model, params, level, times, temp_c) for level in levels]
                     for temp_c in temps], float).transpose(0, 2, 1)


def longest_interval(model, params, levels, temp_c, limit=HOLD_LIMIT, times=HOLD_TIMES):
    """Longest hold whose worst error over levels stays within limit.

    Returns (time, state): state is 'found', 'beyond' (within the limit over
    the whole span) or 'under' (already past it at the shortest hold).
    """
    def excess(log_time):
        return abs(worst([static_error(model, params, level, 10 ** log_time, temp_c) for level in levels])) - limit

    log_times = np.log10(times)
    values = np.array([excess(value) for value in log_times])
    if values[0] > 0:
        return float(times[0]), "under"
    over = np.nonzero(values > 0)[0]
    if not len(over):
        return float(times[-1]), "beyond"
    k = over[0]
    return float(10 ** brentq(excess, log_times[k - 1], log_times[k], xtol=1e-6)), "found"


def report_hold(errors, levels, corner, interval, note="", temps=HOLD_TEMPS, times=HOLD_TIMES):
    lines = [f"hold {corner}: {len(times)} holds from {1e3 * times[0]:g} to {1e3 * times[-1]:g} ms, "
             f"COL levels {', '.join(f'{level:.3f}' for level in levels)} V{note}, worst over levels"]
    picks = [np.argmin(np.abs(times - value)) for value in (1e-4, 1e-3, 1e-2, 1e-1)]
    lines.append("  temp C  " + "".join(f"{1e3 * times[k]:>10g} ms" for k in picks))
    for index, temp_c in enumerate(temps):
        row = worst(errors[index], axis=-1)
        lines.append(f"  {temp_c:6.0f}  " + "".join(f"{1e3 * row[k]:+10.3f} mV" for k in picks))
    hot = list(temps).index(HOLD_HOT_C) if HOLD_HOT_C in temps else None
    if hot is not None:
        for level, column_errors in zip(levels, errors[hot].T):
            lines.append(f"  {HOLD_HOT_C:g} C at COL {level:.3f} V  " + "".join(
                f"{1e3 * np.interp(np.log10(t), np.log10(times), column_errors):+10.3f} mV ({1e3 * t:g} ms)"
                for t in HOLD_LEVEL_TIMES))
    value, state = interval
    if state == "found":
        text = f"{1e3 * value:.3f} ms"
    elif state == "beyond":
        text = f"beyond {1e3 * value:g} ms"
    else:
        text = f"under {1e3 * value:g} ms"
    lines.append(f"  longest frame interval at {HOLD_HOT_C:g} C within {1e3 * HOLD_LIMIT:g} mV   {text}")
    return lines


# =============================================================================
# Command line
# =============================================================================
def run_fpn(model, params, corner, out, seed):
    result = fpn(model, params, mismatch_of(params), np.random.default_rng(seed))
    edges = 1e-3 * np.arange(-12.0, 12.01, 0.5)
    write_csv(Path(out) / f"fpn_{corner}.csv", ["offset_mv", "cds_columns", "trip_hi_columns", "trip_lo_columns"],
              fpn_histogram(result, edges))
    return report_fpn(result, corner)


def run_detection(model, params, corner, out, seed):
    rng = np.random.default_rng(seed)
    changes = change_grid()
    temps = sorted({DETECT_HOT_C, float(params["temp_c"])}, reverse=True)
    level = detection_level(model, params, DETECT_HOLD, DETECT_HOT_C)
    curves = {}
    for temp_c in temps:
        counts, total = detection(model, params, mismatch_of(params), rng, temp_c, level, changes)
        noise = float(model.read_noise(params, "diff", temp_c))
        droop = float(model.col_droop(level, DETECT_HOLD, temp_c, params))
        curves[temp_c] = (changes, counts, noise, droop)
    header = ["change_mv"] + [f"p_flag_{temp_c:g}c" for temp_c in temps]
    rows = [[1e3 * change] + [float(curves[temp_c][1][k] / total) for temp_c in temps]
            for k, change in enumerate(changes)]
    write_csv(Path(out) / f"detection_{corner}.csv", header, rows)
    return report_detection(curves, corner, total, level, level_note(params))


def run_hold(model, params, corner, out, seed):
    levels = fit_levels(model, params)
    errors = hold(model, params, levels)
    interval = longest_interval(model, params, levels, HOLD_HOT_C)
    header = ["hold_ms"] + [f"err_mv_{temp_c:g}c" for temp_c in HOLD_TEMPS]
    rows = [[1e3 * t_hold] + [float(1e3 * worst(errors[i, k])) for i in range(len(HOLD_TEMPS))]
            for k, t_hold in enumerate(HOLD_TIMES)]
    write_csv(Path(out) / f"hold_{corner}.csv", header, rows)
    return report_hold(errors, levels, corner, interval, level_note(params))


RECORDS = {"fpn": run_fpn, "detection": run_detection, "hold": run_hold}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.records", description="long records on the column model")
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("--params", required=True, help="model/params/CORNER.json")
    parser.add_argument("--out", required=True, help="folder for the record's CSV")
    parser.add_argument("--seed", type=int, required=True)
    args = parser.parse_args(argv)

    from model import column
    try:
        params = column.load_params(args.params)
        corner = corner_of(args.params)
        lines = RECORDS[args.record](column, params, corner, args.out, args.seed)
    except (RecordError, column.ModelError) as error:
        print(f"error: {args.record}: {error}", file=sys.stderr)
        return 1
    print(f"# {args.record} on the model, {args.params}, seed {args.seed}")
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
