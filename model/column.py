# =============================================================================
# column.py: behavioural model of the column, column-referred
# =============================================================================
"""Equations of one column read, with parameters fitted from block runs.

Every level is referred to the column line (COL) unless it is a VOUT level.
Parameters come from one JSON file per corner, written by model/gain.py from
its block runs at that corner; load_params() reads and checks it. Its keys:

| key                                | unit   | meaning                                                        |
|------------------------------------|--------|----------------------------------------------------------------|
| vdd, temp_c                        | V, C   | supply and temperature of the corner                           |
| vref_cds, vref_dif                 | V      | references of the two modes, at VOUT                           |
| col_reset                          | V      | COL with FD at its reset level (VDD + 25 mV)                   |
| sh_col_ref                         | V      | COL level about which the S/H fits are expanded                |
| sh1_offset, sh1_gain, sh1_curvature| V, -, 1/V | held output of channel 1 (S1, C1, OUT1)                     |
| sh2_offset, sh2_gain, sh2_curvature| V, -, 1/V | held output of channel 2 (S2, C2, OUT2)                     |
| diff_gain_cds, diff_offset_cds     | -, V   | differencing stage in normal mode: VOUT - VREF_CDS against OUT1 - OUT2 |
| diff_gain_dif, diff_offset_dif     | -, V   | the same in difference mode, against VREF_DIF                  |
| diff_read_offset                   | V      | VOUT - VREF_DIF of a static difference read at no hold (short read) |
| sf_c0 ... sf_c5                    | V/V^k  | pixel follower: COL = sum of sf_ck (FD - VDD)^k                |
| sf_fd_low, sf_fd_high              | V      | FD span of the follower fit                                    |
| fd_reset                           | V      | FD reset level used by the model (VDD + 25 mV)                 |
| c_fd, c_fd_slope                   | F, F/V | FD capacitance of an idle row at VDD - 0.3 V, and its slope    |
| c_fd_selected                      | F      | FD capacitance of the selected row (follower gate bootstrapped)|
| leak_n_amps, leak_n_ev, leak_n_xti | A, eV, -| n+ junction term of the FD leakage at 27 C                     |
| leak_p_amps, leak_p_ev, leak_p_xti, leak_p_ideality | A, eV, -, - | p+ (reset PMOS) term, pulling FD up         |
| pd_dark_amps, pd_dark_ev, pd_dark_xti | A, eV, - | photodiode dark current at 27 C, idle row                   |
| c_pd, c_pd_fd                      | F      | photodiode capacitance, and its part that couples into FD      |
| pd_start                           | V      | photodiode level after a transfer, where its hold starts       |
| c_hold1, c_hold2                   | F      | whole capacitance of each hold node                            |
| c_s, c_f                           | F      | sampling and feedback capacitance of the differencing stage    |
| noise_other_v                      | V rms  | non-kT/C part of the normal-read noise at temp_c, column-referred |
| cmp_mean_hi_v, cmp_sigma_hi_v      | V      | comparator offset at VTH_HI, mean and sigma over seeds, at VOUT |
| cmp_mean_lo_v, cmp_sigma_lo_v      | V      | the same at VTH_LO                                             |
| sh_pair_sigma_v                    | V      | S/H pair offset (OUT1 - OUT2) sigma over seeds                 |
| g_chain_design, window_col         | -, V   | design chain gain and window half-width that set the thresholds|

The FD leakage is positive when it discharges FD. Each term of it is a
junction-like diode current, Arrhenius in temperature with a T^xti factor:
the n+ junction of the transfer gate's drain against the substrate, reverse
biased by V_FD, and the reset PMOS's p+ drain and channel against its n-well
at VDD, reverse biased by VDD - V_FD, which pull FD up.

The photodiode's dark current discharges it during the hold, and c_pd_fd
carries its fall into the held FD. The light's share of that fall, at the
short read's own level, and every asymmetry between a normal read's signal
sample and the next difference read's old sample are in diff_read_offset,
which replaces the blocks' offsets in a difference read.
"""

import json
import math
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23          # J/K
BOLTZMANN_EV = 8.617333262e-5     # eV/K
KELVIN = 273.15
LEAK_REFERENCE_C = 27.0
SF_ORDER = 5

NUMBER_KEYS = (
    "vdd", "temp_c", "vref_cds", "vref_dif", "col_reset", "sh_col_ref",
    "sh1_offset", "sh1_gain", "sh1_curvature", "sh2_offset", "sh2_gain", "sh2_curvature",
    "diff_gain_cds", "diff_offset_cds", "diff_gain_dif", "diff_offset_dif", "diff_read_offset",
    *(f"sf_c{k}" for k in range(SF_ORDER + 1)), "sf_fd_low", "sf_fd_high", "fd_reset",
    "c_fd", "c_fd_slope", "c_fd_selected",
    "leak_n_amps", "leak_n_ev", "leak_n_xti",
    "leak_p_amps", "leak_p_ev", "leak_p_xti", "leak_p_ideality",
    "pd_dark_amps", "pd_dark_ev", "pd_dark_xti", "c_pd", "c_pd_fd", "pd_start",
    "c_hold1", "c_hold2", "c_s", "c_f", "noise_other_v",
    "cmp_mean_hi_v", "cmp_sigma_hi_v", "cmp_mean_lo_v", "cmp_sigma_lo_v",
    "sh_pair_sigma_v", "g_chain_design", "window_col",
)

# Slope of cds_gain: the specification's linear range from the reset level
CDS_SPAN = 0.25
CDS_POINTS = 11


class ModelError(Exception):
    """A parameter file is missing, garbled or incomplete, or an input is out of range."""


# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------

def load_params(path):
    """Parameters of one corner from a JSON file written by model/gain.py."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file")
    try:
        params = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    if not isinstance(params, dict):
        raise ModelError(f"{path}: not a JSON object")
    check_params(params, str(path))
    return params


def check_params(params, where="parameters"):
    """Every number key present and finite."""
    missing = [key for key in NUMBER_KEYS if key not in params]
    if missing:
        raise ModelError(f"{where}: missing {', '.join(missing)}")
    for key in NUMBER_KEYS:
        value = params[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{where}: {key} = {value!r} is not a finite number")
    for key in ("c_fd", "c_fd_selected", "c_hold1", "c_hold2", "c_s", "c_f", "c_pd"):
        if params[key] <= 0:
            raise ModelError(f"{where}: {key} = {params[key]!r} must be positive")


def kelvin(temp_c):
    return np.asarray(temp_c, float) + KELVIN


# -----------------------------------------------------------------------------
# Signal chain
# -----------------------------------------------------------------------------

def sh_output(v_col, params, channel):
    """Held output of S/H channel 1 (S1, OUT1) or 2 (S2, OUT2) for a sampled COL level."""
    if channel not in (1, 2):
        raise ModelError(f"channel {channel!r}: the S/H has channels 1 and 2")
    x = np.asarray(v_col, float) - params["sh_col_ref"]
    prefix = f"sh{channel}_"
    return params[prefix + "offset"] + params[prefix + "gain"] * x + params[prefix + "curvature"] * x * x


def diff_stage(v_out1, v_out2, params, mode):
    """VOUT of the differencing stage from the two held outputs."""
    if mode == "cds":
        vref, gain, offset = params["vref_cds"], params["diff_gain_cds"], params["diff_offset_cds"]
    elif mode == "diff":
        vref, gain, offset = params["vref_dif"], params["diff_gain_dif"], params["diff_offset_dif"]
    else:
        raise ModelError(f"mode {mode!r}: the column reads 'cds' or 'diff'")
    return vref + gain * (np.asarray(v_out1, float) - np.asarray(v_out2, float)) + offset


def cds_output(v_reset, v_signal, params):
    """VOUT of a normal read: reset level on C1, signal level on C2."""
    return diff_stage(sh_output(v_reset, params, 1), sh_output(v_signal, params, 2), params, "cds")


def cds_gain(params):
    """dVOUT/d(swing on COL): best-fit slope over CDS_SPAN below the reset level."""
    swing = np.linspace(0.0, CDS_SPAN, CDS_POINTS)
    vout = cds_output(params["col_reset"], params["col_reset"] - swing, params)
    return float(np.polyfit(swing, vout, 1)[0])


def diff_output(v_old, v_new, t_hold, temp_c, params):
    """VOUT of a difference read.

    v_old is the COL level of the old FD value as it was transferred, and
    droops over t_hold at temp_c before S1 samples it; v_new is the fresh
    signal's COL level. Each S/H channel is expanded about v_old, so the
    blocks' offsets drop out and diff_read_offset, the short read's own
    static error, stands in for them.
    """
    v_old = np.asarray(v_old, float)
    held = v_old + col_droop(v_old, t_hold, temp_c, params)
    change_1 = sh_output(held, params, 1) - sh_output(v_old, params, 1)
    change_2 = sh_output(v_new, params, 2) - sh_output(v_old, params, 2)
    return params["vref_dif"] + params["diff_gain_dif"] * (change_1 - change_2) + params["diff_read_offset"]


# -----------------------------------------------------------------------------
# Pixel follower
# -----------------------------------------------------------------------------

def sf_coefficients(params):
    return [params[f"sf_c{k}"] for k in range(SF_ORDER, -1, -1)]


def follower(v_fd, params):
    """COL level of the selected row for an FD level."""
    return np.polyval(sf_coefficients(params), np.asarray(v_fd, float) - params["vdd"])


def follower_gain(v_fd, params):
    """dCOL/dFD of the selected row."""
    return np.polyval(np.polyder(sf_coefficients(params)), np.asarray(v_fd, float) - params["vdd"])


def fd_from_col(v_col, params):
    """FD level that puts COL at v_col (inverse of follower, inside its fitted span)."""
    low, high = params["sf_fd_low"], params["sf_fd_high"]
    col_low, col_high = float(follower(low, params)), float(follower(high, params))

    def one(level):
        if not col_low <= level <= col_high:
            raise ModelError(f"COL = {level:.4f} V lies outside the follower fit ({col_low:.4f} to {col_high:.4f} V)")
        return brentq(lambda fd: float(follower(fd, params)) - level, low, high, xtol=1e-12)

    v_col = np.asarray(v_col, float)
    return np.vectorize(one, otypes=[float])(v_col) if v_col.ndim else one(float(v_col))


def worst_follower_gain(params, points=61):
    """Largest follower gain over the fitted FD span."""
    levels = np.linspace(params["sf_fd_low"], params["sf_fd_high"], points)
    return float(np.max(follower_gain(levels, params)))


# -----------------------------------------------------------------------------
# FD leakage and droop
# -----------------------------------------------------------------------------

def arrhenius(amps, ev, xti, temp_c):
    t = kelvin(temp_c)
    t_ref = LEAK_REFERENCE_C + KELVIN
    return amps * (t / t_ref) ** xti * np.exp(-ev / BOLTZMANN_EV * (1.0 / t - 1.0 / t_ref))


def fd_leak_current(v_fd, temp_c, params):
    """Net FD leakage current in A, positive when it discharges FD."""
    v_fd = np.asarray(v_fd, float)
    thermal = BOLTZMANN_EV * kelvin(temp_c)
    pull_down = arrhenius(params["leak_n_amps"], params["leak_n_ev"], params["leak_n_xti"], temp_c)
    pull_up = arrhenius(params["leak_p_amps"], params["leak_p_ev"], params["leak_p_xti"], temp_c)
    down = pull_down * -np.expm1(-v_fd / thermal)
    up = pull_up * -np.expm1(-(params["vdd"] - v_fd) / (params["leak_p_ideality"] * thermal))
    return down - up


def c_fd(v_fd, params):
    """FD capacitance of an idle row."""
    return params["c_fd"] + params["c_fd_slope"] * (np.asarray(v_fd, float) - (params["vdd"] - 0.3))


def fd_droop(v_fd0, t_hold, temp_c, params):
    """FD change in V after t_hold seconds at temp_c, from v_fd0 (negative when FD falls).

    The leakage depends on the level, so dV/dt = -I(V, T)/C(V) is integrated.
    Time is normalised to each element's own t_hold, so arrays of levels,
    holds and temperatures go through one integration.
    """
    v_fd0, t_hold, temp_c = np.broadcast_arrays(
        np.asarray(v_fd0, float), np.asarray(t_hold, float), np.asarray(temp_c, float))
    if np.any(t_hold < 0):
        raise ModelError("a hold time is negative")
    shape = v_fd0.shape
    start, hold, celsius = v_fd0.ravel(), t_hold.ravel(), temp_c.ravel()

    def rate(_, level):
        return -hold * fd_leak_current(level, celsius, params) / c_fd(level, params)

    result = solve_ivp(rate, (0.0, 1.0), start, method="RK45", rtol=1e-9, atol=1e-10)
    if not result.success:
        raise ModelError(f"droop integration failed: {result.message}")
    change = result.y[:, -1] - start
    return change.reshape(shape) if shape else float(change[0])


# -----------------------------------------------------------------------------
# Photodiode dark signal and its coupling into FD
# -----------------------------------------------------------------------------

def pd_dark_current(v_pd, temp_c, params):
    """Dark current in A that discharges the photodiode at v_pd."""
    thermal = BOLTZMANN_EV * kelvin(temp_c)
    amps = arrhenius(params["pd_dark_amps"], params["pd_dark_ev"], params["pd_dark_xti"], temp_c)
    return amps * -np.expm1(-np.asarray(v_pd, float) / thermal)


def pd_fall(t_hold, temp_c, params):
    """Photodiode change in V over t_hold in the dark, from pd_start (negative as it falls).

    With u = V/Vt and a = I(T)/(C_PD Vt), du/dt = -a (1 - exp(-u)) makes
    exp(u) - 1 decay as exp(-a t), so the fall is solved in closed form and
    stops at 0 V, where the junction's current does.
    """
    t_hold = np.asarray(t_hold, float)
    if np.any(t_hold < 0):
        raise ModelError("a hold time is negative")
    thermal = BOLTZMANN_EV * kelvin(temp_c)
    rate = arrhenius(params["pd_dark_amps"], params["pd_dark_ev"], params["pd_dark_xti"], temp_c) \
        / (params["c_pd"] * thermal)
    start = params["pd_start"] / thermal
    change = thermal * (np.logaddexp(0.0, np.log(np.expm1(start)) - rate * t_hold) - start)
    return change if np.ndim(change) else float(change)


def fd_coupled(v_fd0, t_hold, temp_c, params):
    """FD change in V over t_hold from the photodiode's dark fall through c_pd_fd."""
    change = params["c_pd_fd"] / c_fd(v_fd0, params) * pd_fall(t_hold, temp_c, params)
    return change if np.ndim(change) else float(change)


def col_droop(v_col0, t_hold, temp_c, params):
    """COL change after t_hold, for a held FD that read v_col0 on COL when it was transferred.

    FD moves by its own leakage and by the photodiode's dark fall coupled
    into it.
    """
    v_fd0 = fd_from_col(v_col0, params)
    drooped = v_fd0 + fd_droop(v_fd0, t_hold, temp_c, params) + fd_coupled(v_fd0, t_hold, temp_c, params)
    change = follower(drooped, params) - np.asarray(v_col0, float)
    return change if np.ndim(change) else float(change)


# -----------------------------------------------------------------------------
# Noise
# -----------------------------------------------------------------------------

def ktc_noise(c_farad, temp_c):
    """rms kT/C noise in V of a capacitance sampled at temp_c."""
    c_farad = np.asarray(c_farad, float)
    if np.any(c_farad <= 0):
        raise ModelError("a capacitance must be positive")
    return np.sqrt(BOLTZMANN * kelvin(temp_c) / c_farad)


def buffer_gain(params):
    return 0.5 * (params["sh1_gain"] + params["sh2_gain"])


def ktc_terms(params, mode, temp_c, v_fd=None):
    """Column-referred kT/C variances in V^2 of a read, by capacitor."""
    t = kelvin(temp_c)
    a_buf = buffer_gain(params)
    terms = {
        "c_hold1": ktc_noise(params["c_hold1"], temp_c) ** 2,
        "c_hold2": ktc_noise(params["c_hold2"], temp_c) ** 2,
        "c_s_c_f": BOLTZMANN * t * (params["c_s"] + params["c_f"]) / params["c_s"] ** 2 / a_buf ** 2,
    }
    if mode == "diff":
        a_sf = worst_follower_gain(params) if v_fd is None else float(follower_gain(v_fd, params))
        terms["fd_resets"] = 2.0 * ktc_noise(params["c_fd_selected"], temp_c) ** 2 * a_sf ** 2
    elif mode != "cds":
        raise ModelError(f"mode {mode!r}: the column reads 'cds' or 'diff'")
    return terms


def read_noise(params, mode, temp_c, v_fd=None):
    """Column-referred rms noise of a normal ('cds') or difference ('diff') read.

    kT/C of C1, C2 and of Cs with Cf referred back through the buffer gain,
    and in difference mode the two hard resets of C_FD (the old value's and
    the new one's) through the follower, at its largest gain unless v_fd is
    given. noise_other_v is the rest of the transistor .noise estimate at the
    corner's temperature, scaled as thermal noise (variance in proportion to T).
    """
    variance = sum(ktc_terms(params, mode, temp_c, v_fd).values())
    variance = variance + params["noise_other_v"] ** 2 * kelvin(temp_c) / kelvin(params["temp_c"])
    return np.sqrt(variance)


def column_offset_sigma(params):
    """Column-referred sigma of the S/H pair offset over columns (fixed-pattern noise)."""
    return params["sh_pair_sigma_v"] / buffer_gain(params)


# -----------------------------------------------------------------------------
# Window comparator
# -----------------------------------------------------------------------------

def thresholds(params):
    """(VTH_LO, VTH_HI) at VOUT: VREF_DIF -+ the window times the design chain gain."""
    half = params["window_col"] * params["g_chain_design"]
    return params["vref_dif"] - half, params["vref_dif"] + half


def flag(vout, params, offset_hi=0.0, offset_lo=0.0):
    """Motion flag of a difference read.

    Each offset is the comparator's own at VOUT: the upper latch trips when
    VOUT passes VTH_HI + offset_hi, the lower when VOUT falls below
    VTH_LO + offset_lo.
    """
    vth_lo, vth_hi = thresholds(params)
    vout = np.asarray(vout, float)
    raised = (vout > vth_hi + np.asarray(offset_hi, float)) | (vout < vth_lo + np.asarray(offset_lo, float))
    return bool(raised) if raised.ndim == 0 else raised
