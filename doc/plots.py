# =============================================================================
# plots.py: datasheet plots from run logs and model records
# =============================================================================
"""Writes the datasheet's PNG plots (generated files, committed with this script).

    python3 doc/plots.py --run build/signoff/column --records build/records --out doc

--run is the folder of a `signoff run signoff/column.toml` (its spec/ holds the
run logs and values.csv); --wake may name another folder for the wake logs.
"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "post"))
import inl  # noqa: E402
from records import RecordError, read_records  # noqa: E402

sys.path.insert(0, str(ROOT))
from model import column  # noqa: E402
from model import records as model_records  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
TEMP_STYLES = {0: ":", 27: "--", 70: "-"}
FIGSIZE = (9.0, 6.0)
DPI = 100
HOLD_LIMIT_MV = 20.0
SET_MV, CLEAR_MV = 60.0, 10.0
SETTLE_BAND_MV = 1.0

EXTRACTED = "extracted core (pixel and S/H extracted, capacitance only; other blocks schematic)"

# ---- captions -----------------------------------------------------------------
CAPTIONS = {
    "cds_transfer": "Transistors, " + EXTRACTED + ": cds_point records of cds_lin ({run}).",
    "hold_error": ("Model curves: hold record (python3 -m model.records hold, model/params/CORNER.json), {records}. "
                   "Points: transistors, " + EXTRACTED + ", diff_static and diff_long at 70 C ({run})."),
    "detection": ("Model: detection record (python3 -m model.records detection, model/params/CORNER.json, "
                  "recorded S/H and comparator mismatch), {records}."),
    "wake": "Transistors, " + EXTRACTED + ": wake_point records of wake ({run}).",
}


class PlotError(Exception):
    """A run folder, record or value that a plot needs is missing."""


# =============================================================================
# Inputs
# =============================================================================
def run_log(run, bench, corner):
    path = Path(run) / "spec" / bench / corner / "run.log"
    if not path.is_file():
        raise PlotError(f"{path}: no run log of {bench} at {corner}")
    return path


def run_value(run, row, where):
    """One figure of values.csv, by row name and where (e.g. 'tt temp=70')."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path}: no values of the run")
    with path.open(newline="") as handle:
        for entry in csv.DictReader(handle):
            if entry.get("row") == row and entry.get("where") == where:
                try:
                    return float(entry["value"])
                except (TypeError, ValueError):
                    raise PlotError(f"{path}: row {row} at '{where}' holds '{entry['value']}'") from None
    raise PlotError(f"{path}: no row {row} at '{where}'")


def record_table(records, name, corner):
    """A record's CSV as a dict of columns."""
    path = Path(records) / f"{name}_{corner}.csv"
    if not path.is_file():
        raise PlotError(f"{path}: no {name} record at {corner} (make records)")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 3:
        raise PlotError(f"{path}: {len(rows) - 1} rows")
    try:
        values = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError:
        raise PlotError(f"{path}: a value is not a number") from None
    return {key: values[:, index] for index, key in enumerate(rows[0])}


def log_value(path, name):
    """The last 'name = number' line of a run log."""
    value = None
    for line in Path(path).read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            try:
                value = float(words[2])
            except ValueError:
                raise PlotError(f"{path}: '{line.strip()}' is not a number") from None
    if value is None:
        raise PlotError(f"{path}: no {name}")
    return value


def records(path, tag, width):
    try:
        return read_records(path, tag, width)
    except RecordError as error:
        raise PlotError(str(error)) from None


def run_name(folder):
    """How a run folder was made: a whole signoff run leaves report.json, signoff sim does not."""
    command = "signoff run" if (Path(folder) / "report.json").is_file() else "signoff sim"
    return f"{command} signoff/column.toml, folder {folder}"


def caption(figure, name, **where):
    where = {key: run_name(value) if key == "run" else value for key, value in where.items()}
    text = CAPTIONS[name].format(**where)
    figure.text(0.01, 0.01, text, fontsize=7, wrap=True, va="bottom")
    return text


# =============================================================================
# Plots
# =============================================================================
def plot_cds_transfer(run):
    figure, (transfer, error) = plt.subplots(1, 2, figsize=FIGSIZE, dpi=DPI)
    for corner in CORNERS:
        points = records(run_log(run, "cds_lin", corner), "cds_point", 2)
        try:
            swing, vout = inl.sorted_points(points)
            inl_pct = inl.span_inl_pct(points)
        except RecordError as error_text:
            raise PlotError(f"cds_lin at {corner}: {error_text}") from None

        # residual of the same fit that inl_pct takes, to the first point at or past the span
        end = int(np.nonzero(swing >= inl.SPAN_MV)[0][0])
        slope, offset = np.polyfit(swing[:end + 1], vout[:end + 1], 1)
        residual_pct = 100.0 * (vout[:end + 1] - (offset + slope * swing[:end + 1])) / slope / inl.SPAN_MV
        if not np.isclose(np.max(np.abs(residual_pct)), inl_pct, rtol=1e-6):
            raise PlotError(f"cds_lin at {corner}: the residuals do not give the INL of inl.py")

        transfer.plot(swing, vout, "o-", color=COLORS[corner], markersize=3, label=f"{corner} ({slope:.3f} V/V)")
        error.plot(swing[:end + 1], residual_pct, "o-", color=COLORS[corner], markersize=3,
                   label=f"{corner}, INL {inl_pct:.3f} %")
    transfer.set_xlabel("swing on COL from dark (mV)")
    transfer.set_ylabel("VOUT (mV)")
    transfer.set_title("CDS transfer")
    transfer.grid(alpha=0.3)
    transfer.legend(fontsize=8)
    error.axhline(0, color="black", linewidth=0.5)
    error.set_xlabel("swing on COL from dark (mV)")
    error.set_ylabel("deviation from best-fit line (% of 250 mV)")
    error.set_title(f"INL over {inl.SPAN_MV:g} mV from dark")
    error.grid(alpha=0.3)
    error.legend(fontsize=8)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    return figure, caption(figure, "cds_transfer", run=run)


def signed_hold_error(run, bench, row, corner):
    """Signed error of a hold bench at 70 C, checked against the run's table."""
    value = log_value(run_log(run, bench, f"{corner}_temp_70"), "signed_err_mv")
    listed = run_value(run, row, f"{corner} temp=70")
    if not np.isclose(abs(value), listed, rtol=1e-4):
        raise PlotError(f"{bench} at {corner}: the log's {value} mV is not the table's {listed} mV")
    return value


def plot_hold_error(run, records_folder):
    figure, axes = plt.subplots(1, 3, figsize=FIGSIZE, dpi=DPI, sharey=True)
    for axis, corner in zip(axes, CORNERS):
        table = record_table(records_folder, "hold", corner)
        hold_ms = table["hold_ms"]
        for key, values in table.items():
            if not key.startswith("err_mv_"):
                continue
            temp_c = int(round(float(key.removeprefix("err_mv_").removesuffix("c"))))
            axis.plot(hold_ms, values, TEMP_STYLES.get(temp_c, "-."), color=COLORS[corner],
                      label=f"model, {temp_c} C")
        points = [signed_hold_error(run, "diff_static", "diff_static", corner),
                  signed_hold_error(run, "diff_long", "diff_static_10ms", corner)]
        axis.plot([1.0, 10.0], points, "ks", markersize=6, label="transistors, 70 C")
        for limit in (-HOLD_LIMIT_MV, HOLD_LIMIT_MV):
            axis.axhline(limit, color="gray", linewidth=1)
        axis.set_xscale("log")
        axis.set_yscale("symlog", linthresh=1.0)
        axis.set_title(corner)
        axis.set_xlabel("hold time (ms)")
        axis.grid(alpha=0.3, which="both")
        axis.legend(fontsize=7, loc="lower left")
    axes[0].set_ylabel("static difference error, worst over levels (mV at COL)")
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    return figure, caption(figure, "hold_error", run=run, records=records_folder)


def hold_levels(run, bench, corner):
    """(swing_mv, err_mv) of each light level of a hold bench at 70 C."""
    path = run_log(run, bench, f"{corner}_temp_70")
    levels = []
    for line in path.read_text().splitlines():
        words = line.replace(":", " ").split()
        if len(words) == 11 and words[0] == "level" and words[2] == "swing_mv" and words[8] == "err_mv":
            try:
                levels.append((float(words[4]), float(words[10])))
            except ValueError:
                raise PlotError(f"{path}: '{line.strip()}' is not a level record") from None
    if len(levels) != 3:
        raise PlotError(f"{path}: {len(levels)} level records, not 3")
    return levels


def compare_hold(run, params_folder):
    """The model's static error at each hold bench's own COL levels, beside the bench's."""
    lines = ["hold benches at 70 C against the model at their COL levels (mV at COL; "
             "a level below the follower's fitted span has no model value)"]
    for corner in CORNERS:
        try:
            params = column.load_params(Path(params_folder) / f"{corner}.json")
        except column.ModelError as error:
            raise PlotError(str(error)) from None
        lowest = float(column.follower(params["sf_fd_low"], params))
        for bench, t_hold in (("diff_static", 1e-3), ("diff_long", 1e-2)):
            cells = []
            for swing_mv, err_mv in hold_levels(run, bench, corner):
                level = params["col_reset"] - 1e-3 * swing_mv
                model_mv = "outside"
                if level >= lowest:
                    model_mv = f"{1e3 * float(model_records.static_error(column, params, level, t_hold, 70.0)):+.2f}"
                cells.append(f"swing {swing_mv:6.1f}: model {model_mv:>7} bench {err_mv:+.2f}")
            lines.append(f"  {corner:8s} {bench:12s} " + " | ".join(cells))
    return lines


def plot_detection(records_folder):
    figure, axis = plt.subplots(figsize=FIGSIZE, dpi=DPI)
    for corner in CORNERS:
        table = record_table(records_folder, "detection", corner)
        change = table["change_mv"]
        for key, values in table.items():
            if not key.startswith("p_flag_"):
                continue
            temp_c = int(round(float(key.removeprefix("p_flag_").removesuffix("c"))))
            axis.plot(change, values, TEMP_STYLES.get(temp_c, "-."), color=COLORS[corner],
                      label=f"{corner}, {temp_c} C")
    for edge in (-SET_MV, SET_MV):
        axis.axvline(edge, color="black", linewidth=1)
    for edge in (-CLEAR_MV, CLEAR_MV):
        axis.axvline(edge, color="black", linewidth=1, linestyle="--")
    axis.axvspan(-CLEAR_MV, CLEAR_MV, color="gray", alpha=0.15, label="must be clear (10 mV or less)")
    axis.axvspan(-200, -SET_MV, color="orange", alpha=0.10, label="must be set (60 mV or more)")
    axis.axvspan(SET_MV, 200, color="orange", alpha=0.10)
    axis.set_xlim(-200, 200)
    axis.set_xlabel("true change on COL, this frame minus the last (mV)")
    axis.set_ylabel("probability of a flag")
    axis.set_title("Detection after a 1 ms hold")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="center right")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    return figure, caption(figure, "detection", records=records_folder)


def plot_wake(run):
    figure, (level, difference) = plt.subplots(2, 1, figsize=FIGSIZE, dpi=DPI, sharex=True,
                                               gridspec_kw={"height_ratios": [2, 1]})
    for corner in CORNERS:
        log = run_log(run, "wake", corner)
        time_us, vout_mv, awake_mv = np.array(records(log, "wake_point", 3)).T
        settle_us = log_value(log, "settle_us")
        level.plot(time_us, vout_mv, "-", color=COLORS[corner], label=f"{corner}, released from PD")
        level.plot(time_us, awake_mv, "o", color=COLORS[corner], markersize=3, fillstyle="none",
                   label=f"{corner}, awake twin")
        difference.plot(time_us, vout_mv - awake_mv, "o-", color=COLORS[corner], markersize=3,
                        label=f"{corner}, settled at {settle_us:.2f} us")
    for band in (-SETTLE_BAND_MV, SETTLE_BAND_MV):
        difference.axhline(band, color="gray", linewidth=1)
    level.set_ylabel("VOUT (mV)")
    level.set_title("Wake: a normal read from power-down release")
    level.grid(alpha=0.3)
    level.legend(fontsize=7, ncol=3)
    difference.set_xlabel("time from PD release (us)")
    difference.set_ylabel("released - awake (mV)")
    difference.grid(alpha=0.3)
    difference.legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    return figure, caption(figure, "wake", run=run)


# =============================================================================
# Command line
# =============================================================================
def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots")
    parser.add_argument("--run", required=True, help="folder of a signoff run of signoff/column.toml")
    parser.add_argument("--wake", help="folder whose spec/wake holds the wake logs (default: --run)")
    parser.add_argument("--records", default="build/records", help="folder of the model's records")
    parser.add_argument("--params", default="model/params", help="folder of the model's parameter files")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)

    run = Path(args.run)
    wake_run = Path(args.wake) if args.wake else run
    for folder in {run, wake_run, Path(args.records)}:
        if not folder.is_dir():
            print(f"error: {folder}: no such folder", file=sys.stderr)
            return 1
    plots = {
        "cds_transfer": lambda: plot_cds_transfer(run),
        "hold_error": lambda: plot_hold_error(run, args.records),
        "detection": lambda: plot_detection(args.records),
        "wake": lambda: plot_wake(wake_run),
    }
    # every figure is made before any is written, so a missing input leaves the old set whole
    made = {}
    for name, make in plots.items():
        try:
            made[name] = make()
        except PlotError as error:
            print(f"error: {name}: {error}", file=sys.stderr)
            return 1
    try:
        comparison = compare_hold(run, args.params)
    except PlotError as error:
        print(f"error: hold comparison: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, (figure, text) in made.items():
        path = out / f"{name}.png"
        figure.savefig(path, dpi=DPI, metadata={"Title": name, "Software": "doc/plots.py (generated, do not edit)",
                                                "Description": text})
        plt.close(figure)
        print(f"{path}: {text}")
    print("\n".join(comparison))
    return 0


if __name__ == "__main__":
    sys.exit(main())
