# =============================================================================
# gain.py: model_gain bench, block fits against a short column read
# =============================================================================
"""Fits the column model at one corner and compares its CDS gain with the transistors'.

The only figure is err_pct = 100 |model CDS gain / transistor CDS gain - 1|;
everything else printed is a plain record.
"""

import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

try:
    from model import column
except ImportError:
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
    from model import column

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"

sys.path.insert(0, str(ROOT / "benches" / "post"))
from records import RecordError, read_records  # noqa: E402
STANDARD_CELLS = "sky130_fd_sc_hd.spice"
CELLS = ("pixel", "sh", "ota", "tgate", "col_bias", "bias_ref", "col_sink", "rows_load", "row_drv", "row_load", "strongarm")
GENERATOR = "python3 -m model.gain, the model_gain bench of signoff at this corner; make model-params copies it to model/params"

# ---- bench levels, as in benches/column_harness.spice ---------------------------
VREF_CDS = 0.45
VREF_DIF = 0.80
G_CHAIN_DESIGN = 1.967
WINDOW_COL = 35e-3
FD_KICK = 0.025
FD_HOLD_PD = 1.1

# ---- figures of other runs, by corner ---------------------------------------------
# cds_noise (extracted core): the total estimate in V rms, each sampled term
# counted once, the kT/C of C1, C2, Cs and Cf inside its .noise integrals. Comparator offsets at VOUT (strongarm_offset,
# 30 seeds, schematic) and the S/H pair offset at its outputs (sh_offset, 30
# seeds, extracted), as recorded in the design-review table, section 4.
RECORDED = {
    "tt":      {"cds_noise_v": 477.4e-6, "cmp_mean_hi_v": -0.40e-3, "cmp_sigma_hi_v": 3.15e-3,
                "cmp_mean_lo_v": -0.43e-3, "cmp_sigma_lo_v": 2.16e-3, "sh_pair_sigma_v": 2.13e-3},
    "ss_cold": {"cds_noise_v": 482.8e-6, "cmp_mean_hi_v": -0.51e-3, "cmp_sigma_hi_v": 3.19e-3,
                "cmp_mean_lo_v": -0.30e-3, "cmp_sigma_lo_v": 2.19e-3, "sh_pair_sigma_v": 2.15e-3},
    "ff_hot":  {"cds_noise_v": 523.2e-6, "cmp_mean_hi_v": -0.45e-3, "cmp_sigma_hi_v": 3.13e-3,
                "cmp_mean_lo_v": -0.39e-3, "cmp_sigma_lo_v": 2.16e-3, "sh_pair_sigma_v": 2.11e-3},
}

# ---- acceptance of the fits ---------------------------------------------------------
SH_RESIDUAL_MAX = 1e-3        # V, S/H fit
DIFF_RESIDUAL_MAX = 2e-3      # V, differencing-stage fit
SF_RESIDUAL_MAX = 1e-3        # V, follower fit
LEAK_RESIDUAL_MAX = 0.10      # relative, leakage fit
DARK_RESIDUAL_MAX = 0.10      # relative, photodiode dark-current fit
STATIC_HOLD_MAX = 25e-6       # s, hold of the short read's difference read, one 20 us frame
READ_SWING_MIN = 0.10         # V, span of the read's swings
READ_SWING_MAX = 0.35         # V, largest swing, inside the linear range at every corner (414 mV at ss_cold)


class BenchError(Exception):
    """A simulation failed, a measure found nothing or a fit did not converge."""


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def flatten(path, lines, seen=()):
    """Deck text with the project's includes inlined and $ROOT resolved."""
    path = Path(path)
    if path in seen:
        raise BenchError(f"{path}: includes itself")
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if not match:
            lines.append(line.replace("$ROOT", str(ROOT)))
            continue
        target = os.path.expandvars(match.group(1).replace("$ROOT", str(ROOT)))
        target = Path(target) if os.path.isabs(target) else path.parent / target
        if not target.is_file():
            raise BenchError(f"{path}: included file {target} is missing")
        if ROOT in target.resolve().parents:
            flatten(target.resolve(), lines, seen + (path,))
        else:
            lines.append(f".include {target}")


def write_deck(name, folder, header, netlist, params=None):
    """Run deck NAME.sp: title, corner header, cells, then the block deck."""
    source = DECKS / f"{name}.spice"
    text = source.read_text().splitlines()
    body = []
    for line in text[1:]:
        if params and line.startswith(".param"):
            for key, value in params.items():
                line = re.sub(rf"\b{key}=\S+", f"{key}={value:.6g}", line)
        body.append(line)
    staged = folder / f"{name}.body.spice"
    staged.write_text("\n".join(body) + "\n")
    lines = [text[0], f".include {header}", f".include {netlist}"]
    flatten(staged, lines)
    staged.unlink()
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run_deck(name, folder, header, netlist, params=None):
    """Runs one block deck; its log, or BenchError on any failure."""
    deck = write_deck(name, folder, header, netlist, params)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    lines = log.read_text(errors="replace").splitlines()
    if status != 0:
        raise BenchError(f"{name}: ngspice exited with {status}, see {log}")
    for line in lines:
        if re.match(r"\s*(Error|error)\b", line) or "simulation(s) aborted" in line or "Timestep too small" in line:
            raise BenchError(f"{name}: '{line.strip()}', see {log}")
    return log


def records(log, tag, width, name):
    """Every 'TAG v1 ... vN' record of a block deck's log as an array of rows."""
    try:
        return np.array(read_records(log, tag, width))
    except RecordError as error:
        raise BenchError(f"{name}: {error}") from None


# -----------------------------------------------------------------------------
# Fits
# -----------------------------------------------------------------------------

def fit_follower(sweep, vdd):
    fd, col = sweep[:, 0], sweep[:, 1]
    coefficients = np.polyfit(fd - vdd, col, column.SF_ORDER)
    residual = np.polyval(coefficients, fd - vdd) - col
    if np.max(np.abs(residual)) > SF_RESIDUAL_MAX:
        raise BenchError(f"follower fit: residual {1e3 * np.max(np.abs(residual)):.2f} mV")
    fit = {f"sf_c{k}": float(coefficients[column.SF_ORDER - k]) for k in range(column.SF_ORDER + 1)}
    fit.update(sf_fd_low=float(fd.min()), sf_fd_high=float(fd.max()))
    return fit, residual


def leak_terms(x, level, temp_c, vdd):
    params = {"vdd": vdd, "leak_n_amps": math.exp(x[0]) * 1e-15, "leak_n_ev": x[1], "leak_n_xti": x[2],
              "leak_p_amps": math.exp(x[3]) * 1e-15, "leak_p_ev": x[4], "leak_p_xti": x[5],
              "leak_p_ideality": x[6]}
    return params, column.fd_leak_current(level, temp_c, params)


def fit_leak(points, vdd):
    """Two junction-like terms against level and temperature, relative residuals.

    Both terms start from the junctions' usual 0.9 eV with xti = 3; the
    ideality and xti are then freed, in a second pass from the first one's
    result, since all seven together start badly from a guess.
    """
    temp_c, level, leak = points[:, 0], points[:, 1], -points[:, 2]
    if np.any(leak == 0):
        raise BenchError("leakage fit: a held level carries no current")

    def residual(x):
        return (leak_terms(x, level, temp_c, vdd)[1] - leak) / np.abs(leak)

    lower = [-20, 0.3, -10, -20, 0.3, -10, 0.8]
    upper = [5, 1.6, 12, 5, 1.6, 12, 4.0]
    first = least_squares(lambda x: residual([x[0], x[1], 3.0, x[2], x[3], 3.0, x[4]]),
                          [0.0, 0.9, 0.0, 0.9, 1.3], bounds=([-20, 0.3, -20, 0.3, 0.8], [5, 1.6, 5, 1.6, 4.0]),
                          x_scale=[1, 0.1, 1, 0.1, 0.1])
    if not first.success:
        raise BenchError(f"leakage fit: {first.message}")
    start = [first.x[0], first.x[1], 3.0, first.x[2], first.x[3], 3.0, first.x[4]]
    final = least_squares(residual, start, bounds=(lower, upper), x_scale=[1, 0.1, 1, 1, 0.1, 1, 0.1])
    if not final.success:
        raise BenchError(f"leakage fit: {final.message}")
    fit, model = leak_terms(final.x, level, temp_c, vdd)
    relative = (model - leak) / np.abs(leak)
    if np.max(np.abs(relative)) > LEAK_RESIDUAL_MAX:
        raise BenchError(f"leakage fit: residual {100 * np.max(np.abs(relative)):.1f} %")
    del fit["vdd"]
    return fit, model, relative


def fit_pd_dark(points):
    """One junction term against level and temperature, relative residuals.

    The photodiode's dark current hardly moves with its reverse bias, so the
    level only enters through the junction's own 1 - exp(-V/Vt).
    """
    temp_c, level, dark = points[:, 0], points[:, 1], -points[:, 2]
    if np.any(dark <= 0):
        raise BenchError("photodiode dark-current fit: a held level does not discharge the photodiode")

    def terms(x):
        return {"pd_dark_amps": math.exp(x[0]) * 1e-15, "pd_dark_ev": x[1], "pd_dark_xti": x[2],
                "pd_start": 1.0, "c_pd": 1.0}

    def residual(x):
        return (column.pd_dark_current(level, temp_c, terms(x)) - dark) / dark

    result = least_squares(residual, [0.0, 1.1, 3.0], bounds=([-20, 0.3, -10], [10, 1.6, 12]), x_scale=[1, 0.1, 1])
    if not result.success:
        raise BenchError(f"photodiode dark-current fit: {result.message}")
    relative = residual(result.x)
    if np.max(np.abs(relative)) > DARK_RESIDUAL_MAX:
        raise BenchError(f"photodiode dark-current fit: residual {100 * np.max(np.abs(relative)):.1f} %")
    fit = terms(result.x)
    del fit["pd_start"], fit["c_pd"]
    return fit, relative


def fit_read_offset(static, temp_c, params):
    """diff_read_offset from the short read's static difference read.

    The model reads the same static scene, R2's signal sample on both sides,
    over the same hold with no read offset; what is left of the transistor
    column's output is the offset.
    """
    t_hold, v_signal, vout = static[0], static[1], static[5]
    if not 0 < t_hold <= STATIC_HOLD_MAX:
        raise BenchError(f"cds_read: static hold {1e6 * t_hold:.2f} us is not one short frame")
    model = column.diff_output(v_signal, v_signal, t_hold, temp_c, {**params, "diff_read_offset": 0.0})
    return float(vout - model), float(model - params["vref_dif"])


def fit_sh(points):
    """Offset, gain and curvature of each S/H channel about the middle COL level."""
    col1, col2, out1, out2 = points[:, 1], points[:, 2], points[:, 3], points[:, 4]
    reference = float(np.round(0.5 * (max(col1.max(), col2.max()) + min(col1.min(), col2.min())), 3))
    fit, residuals = {"sh_col_ref": reference}, {}
    for channel, col, out in ((1, col1, out1), (2, col2, out2)):
        curvature, gain, offset = np.polyfit(col - reference, out, 2)
        fit.update({f"sh{channel}_offset": float(offset), f"sh{channel}_gain": float(gain),
                    f"sh{channel}_curvature": float(curvature)})
        residuals[channel] = np.polyval([curvature, gain, offset], col - reference) - out
        if np.max(np.abs(residuals[channel])) > SH_RESIDUAL_MAX:
            raise BenchError(f"S/H fit, channel {channel}: residual {1e3 * np.max(np.abs(residuals[channel])):.2f} mV")
    return fit, residuals


def fit_diff(points):
    """Gain and offset of the differencing stage in each mode."""
    fit, residuals = {}, {}
    for mode, key, vref in ((0, "cds", VREF_CDS), (1, "dif", VREF_DIF)):
        rows = points[points[:, 0] == mode]
        if len(rows) < 3:
            raise BenchError(f"differencing-stage fit, mode {key}: {len(rows)} rows")
        drop = rows[:, 1] - rows[:, 2]
        gain, offset = np.polyfit(drop, rows[:, 3] - vref, 1)
        fit.update({f"diff_gain_{key}": float(gain), f"diff_offset_{key}": float(offset)})
        residuals[key] = vref + offset + gain * drop - rows[:, 3]
        if np.max(np.abs(residuals[key])) > DIFF_RESIDUAL_MAX:
            raise BenchError(f"differencing-stage fit, mode {key}: residual {1e3 * np.max(np.abs(residuals[key])):.2f} mV")
    return fit, residuals


def fit_c_fd(points):
    slope, intercept = np.polyfit(points[:, 0], points[:, 1], 1)
    # points are (level below VDD, C); c_fd is taken at VDD - 0.3 V
    return {"c_fd": float(intercept + 0.3 * slope), "c_fd_slope": float(-slope)}


def read_gain(swing, vout):
    """Best-fit slope and offset of VOUT against the COL swing of the reads."""
    swing, vout = np.asarray(swing, float), np.asarray(vout, float)
    if len(swing) < 3 or len(swing) != len(vout):
        raise BenchError(f"read gain: {len(swing)} swings and {len(vout)} outputs; at least 3 pairs are needed")
    if swing.min() <= 0 or swing.max() > READ_SWING_MAX or swing.max() - swing.min() < READ_SWING_MIN:
        raise BenchError(f"read gain: swings {np.round(1e3 * swing, 1)} mV are not a spread inside the linear range")
    slope, offset = np.polyfit(swing, vout, 1)
    return float(slope), float(offset)


def error_pct(model_gain, transistor_gain):
    return 100.0 * abs(model_gain / transistor_gain - 1.0)


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: run this as signoff's command bench")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path}: missing")
    return folder, header, netlist, os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), \
        float(os.environ["SIGNOFF_TEMP"])


def listed_cells(netlist):
    found = re.findall(r"^\.subckt\s+(\S+)", netlist.read_text(), re.IGNORECASE | re.MULTILINE)
    missing = [cell for cell in CELLS if cell not in found]
    if missing:
        raise BenchError(f"{netlist}: no netlist for {', '.join(missing)}")
    return found


def bench():
    folder, header, netlist, corner, vdd, temp_c = environment()
    if corner not in RECORDED:
        raise BenchError(f"corner {corner}: no recorded noise and mismatch figures for it")
    print(f"model_gain: corner {corner}, {vdd:g} V, {temp_c:g} C; cells {' '.join(listed_cells(netlist))}")

    def run(name, **params):
        return run_deck(name, folder, header, netlist, params)

    # ---- pixel follower and C_FD -------------------------------------------------
    log = run("pixel_sf")
    follower, sf_residual = fit_follower(records(log, "sf_point", 2, "pixel_sf"), vdd)
    c_fd_selected = float(records(log, "cfd_selected_point", 1, "pixel_sf")[0, 0])

    # ---- FD leakage against level and temperature --------------------------------
    log = run("fd_leak")
    leak_points = records(log, "leak_point", 3, "fd_leak")
    if len(leak_points) != 9:
        raise BenchError(f"fd_leak: {len(leak_points)} of 9 held points")
    leak, leak_model, leak_relative = fit_leak(leak_points, vdd)
    c_fd = fit_c_fd(records(log, "cfd_point", 2, "fd_leak"))

    # ---- photodiode dark current, C_PD and its coupling into FD ---------------------
    log = run("pd_dark")
    dark_points = records(log, "dark_point", 3, "pd_dark")
    if len(dark_points) != 9:
        raise BenchError(f"pd_dark: {len(dark_points)} of 9 held points")
    dark, dark_relative = fit_pd_dark(dark_points)
    c_pd, c_pd_fd = (float(value) for value in records(log, "cpd_point", 2, "pd_dark")[0])

    # ---- hold nodes and sampling capacitors ---------------------------------------
    caps = records(run("caps"), "cap_point", 4, "caps")[0]

    # ---- S/H and differencing stage ------------------------------------------------
    sh_points = records(run("sh_hold"), "sh_point", 6, "sh_hold")
    if len(sh_points) != 6:
        raise BenchError(f"sh_hold: {len(sh_points)} of 6 rows")
    sh, sh_residual = fit_sh(sh_points)
    col_reset = float(sh_points[0, 1])
    out_top = float(sh_points[0, 3])
    diff_points = records(run("diff_stage", out_top=out_top), "diff_point", 4, "diff_stage")
    if len(diff_points) != 8:
        raise BenchError(f"diff_stage: {len(diff_points)} of 8 rows")
    diff, diff_residual = fit_diff(diff_points)

    # ---- parameters ------------------------------------------------------------------
    recorded = RECORDED[corner]
    params = {
        "generator": GENERATOR, "corner": corner, "vdd": vdd, "temp_c": temp_c,
        "vref_cds": VREF_CDS, "vref_dif": VREF_DIF, "col_reset": col_reset, "fd_reset": vdd + FD_KICK,
        **sh, **diff, "diff_read_offset": 0.0, **follower, **c_fd, "c_fd_selected": c_fd_selected, **leak,
        **dark, "c_pd": c_pd, "c_pd_fd": c_pd_fd, "pd_start": 0.0,
        "c_hold1": float(caps[0]), "c_hold2": float(caps[1]), "c_s": float(caps[2]), "c_f": float(caps[3]),
        "noise_other_v": 0.0,
        **{key: value for key, value in recorded.items() if key != "cds_noise_v"},
        "g_chain_design": G_CHAIN_DESIGN, "window_col": WINDOW_COL,
        "noise_other_source": "cds_noise total at this corner (CI run, extracted core) less the model's kT/C of C1, C2, Cs and Cf",
    }
    ktc = sum(column.ktc_terms(params, "cds", temp_c).values())
    if ktc >= recorded["cds_noise_v"] ** 2:
        raise BenchError("the model's kT/C alone exceeds the recorded noise estimate")
    params["noise_other_v"] = math.sqrt(recorded["cds_noise_v"] ** 2 - ktc)

    # ---- transistor read ---------------------------------------------------------------
    log = run("cds_read")
    reads = records(log, "read_point", 4, "cds_read")
    if len(reads) != 4:
        raise BenchError(f"cds_read: {len(reads)} of 4 reads")
    static = records(log, "static_point", 7, "cds_read")
    if len(static) != 1:
        raise BenchError(f"cds_read: {len(static)} static difference reads, not 1")
    static = static[0]
    params["pd_start"] = float(static[6])
    params["diff_read_offset"], static_hold = fit_read_offset(static, temp_c, params)
    column.check_params(params)
    (folder / "params.json").write_text(json.dumps(params, indent=2) + "\n")
    v_reset, v_signal, vout = reads[:, 1], reads[:, 2], reads[:, 3]
    swing = v_reset - v_signal
    transistor_gain, transistor_offset = read_gain(swing, vout)
    model_gain = column.cds_gain(params)
    model_vout = column.cds_output(v_reset, v_signal, params)

    # ---- records -----------------------------------------------------------------------
    print("fit parameters (model, from the block runs above at this corner):")
    for key, value in params.items():
        if isinstance(value, float):
            print(f"  param {key} {value:.6g}")
    print("fit residuals, follower: largest %.1f uV over %d points" % (1e6 * np.max(np.abs(sf_residual)), len(sf_residual)))
    for channel in (1, 2):
        print(f"fit residuals, S/H channel {channel} (uV): " + " ".join(f"{1e6 * r:.0f}" for r in sh_residual[channel]))
    for key in ("cds", "dif"):
        print(f"fit residuals, differencing stage {key} (uV): " + " ".join(f"{1e6 * r:.0f}" for r in diff_residual[key]))
    print("leak_fit temp_c fd_v measured_fa fitted_fa residual_pct")
    for (celsius, level, _), measured, fitted, relative in zip(leak_points, -leak_points[:, 2], leak_model, leak_relative):
        print(f"leak_fit {celsius:g} {level:.3f} {1e15 * measured:.5g} {1e15 * fitted:.5g} {100 * relative:+.2f}")

    print("dark_fit temp_c pd_v measured_fa fitted_fa residual_pct")
    for (celsius, level, current), relative in zip(dark_points, dark_relative):
        print(f"dark_fit {celsius:g} {level:.3f} {-1e15 * current:.5g} {-1e15 * current * (1 + relative):.5g} "
              f"{100 * relative:+.2f}")
    t_hold, v_signal, v_old, v_new, vout_normal, vout_static, _ = static
    blocks = column.diff_stage(column.sh_output(v_signal, params, 1), column.sh_output(v_signal, params, 2),
                               params, "diff") - params["vref_dif"]
    print(f"static read (transistor column, cds_read R2 then R3): hold {1e6 * t_hold:.2f} us, "
          f"R2 signal {v_signal:.5f} V, R3 old sample {1e3 * (v_old - v_signal):+.3f} mV and new signal "
          f"{1e3 * (v_new - v_signal):+.3f} mV from it on COL, R2 VOUT {vout_normal:.5f} V")
    print(f"static read error {1e3 * (vout_static - params['vref_dif']):+.3f} mV at VOUT "
          f"({1e3 * (vout_static - params['vref_dif']) / G_CHAIN_DESIGN:+.3f} mV on COL); "
          f"model hold part {1e3 * static_hold:+.4f} mV, block offsets at that level {1e3 * blocks:+.3f} mV")

    # ---- droop against the transistor hold run, 1 ms at 70 C --------------------------------
    hold = records(run("fd_hold"), "hold_point", 4, "fd_hold")
    # The floating photodiode starts at the deck's 1.1 V, so its fall is the model's from there.
    print("hold_droop photodiode fd_v model_mv transistor_mv (1 ms, 70 C; model: fit above, transistor: fd_hold)")
    from_deck = {**params, "pd_start": FD_HOLD_PD}
    for pd_resistance, _, start, drift_mv in hold:
        predicted = column.fd_droop(start, 1e-3, 70.0, params)
        state = "held" if pd_resistance < 1e3 else "floating"
        if state == "floating":
            predicted += column.fd_coupled(start, 1e-3, 70.0, from_deck)
        print(f"hold_droop {state} {start:.3f} {1e3 * predicted:.4f} {drift_mv:.4f}")

    print("read swing_mv vout_v model_vout_v (transistor column, cds_read)")
    for s, v, m in zip(swing, vout, model_vout):
        print(f"read {1e3 * s:.2f} {v:.5f} {m:.5f}")
    print(f"gain transistor {transistor_gain:.5f} (best-fit slope of VOUT against the COL swing, offset {transistor_offset:.4f} V)")
    print(f"gain model {model_gain:.5f} (cds_gain of the fitted parameters)")
    simulator = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"model_gain: CPU {simulator.ru_utime + simulator.ru_stime:.1f} s in ngspice, "
          f"{own.ru_utime + own.ru_stime:.1f} s in the fits")
    print(f"err_pct = {error_pct(model_gain, transistor_gain):.3f}")


def main():
    try:
        bench()
    except (BenchError, column.ModelError) as error:
        print(f"model_gain: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
