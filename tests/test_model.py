# =============================================================================
# test_model.py: column model and the fits of its gain bench
# =============================================================================
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import column, gain  # noqa: E402
from model.column import ModelError  # noqa: E402

K = 1.380649e-23


def simple_params(**changes):
    """A column with round numbers: linear buffers, a linear follower, one leakage term."""
    params = {
        "vdd": 1.8, "temp_c": 27.0, "vref_cds": 0.45, "vref_dif": 0.8,
        "col_reset": 0.8, "fd_reset": 1.825, "sh_col_ref": 0.7,
        "sh1_offset": 1.2, "sh1_gain": 0.98, "sh1_curvature": 0.0,
        "sh2_offset": 1.2, "sh2_gain": 0.98, "sh2_curvature": 0.0,
        "diff_gain_cds": 2.0, "diff_offset_cds": 0.0, "diff_gain_dif": 2.0, "diff_offset_dif": 0.0,
        "diff_read_offset": 0.0,
        "sf_c0": 0.8, "sf_c1": 0.8, "sf_c2": 0.0, "sf_c3": 0.0, "sf_c4": 0.0, "sf_c5": 0.0,
        "sf_fd_low": 1.2, "sf_fd_high": 1.83,
        "c_fd": 20e-15, "c_fd_slope": 0.0, "c_fd_selected": 20e-15,
        "leak_n_amps": 10e-15, "leak_n_ev": 0.0, "leak_n_xti": 0.0,
        "leak_p_amps": 0.0, "leak_p_ev": 0.0, "leak_p_xti": 0.0, "leak_p_ideality": 1.0,
        "pd_dark_amps": 0.0, "pd_dark_ev": 0.0, "pd_dark_xti": 0.0, "c_pd": 30e-15, "c_pd_fd": 0.2e-15,
        "pd_start": 1.1,
        "c_hold1": 1e-12, "c_hold2": 1e-12, "c_s": 0.4e-12, "c_f": 0.2e-12, "noise_other_v": 0.0,
        "cmp_mean_hi_v": 0.0, "cmp_sigma_hi_v": 3e-3, "cmp_mean_lo_v": 0.0, "cmp_sigma_lo_v": 2e-3,
        "sh_pair_sigma_v": 2e-3, "g_chain_design": 1.967, "window_col": 0.035,
    }
    params.update(changes)
    return params


# ---- parameter files --------------------------------------------------------------

def test_parameters_round_trip(tmp_path):
    path = tmp_path / "tt.json"
    path.write_text(json.dumps({**simple_params(), "generator": "test"}))
    assert column.load_params(path)["sh1_gain"] == 0.98


def test_missing_file_fails(tmp_path):
    with pytest.raises(ModelError, match="no such parameter file"):
        column.load_params(tmp_path / "absent.json")


def test_bad_json_fails(tmp_path):
    path = tmp_path / "bad.json"
    path.write_text('{"vdd": 1.8, ')
    with pytest.raises(ModelError, match="not JSON"):
        column.load_params(path)


def test_missing_key_fails(tmp_path):
    params = simple_params()
    del params["leak_n_ev"]
    path = tmp_path / "short.json"
    path.write_text(json.dumps(params))
    with pytest.raises(ModelError, match="leak_n_ev"):
        column.load_params(path)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "0.98", True, None])
def test_non_finite_or_non_number_key_fails(tmp_path, value):
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(simple_params(sh2_gain=value)))
    with pytest.raises(ModelError, match="sh2_gain"):
        column.load_params(path)


def test_a_list_is_not_a_parameter_file(tmp_path):
    path = tmp_path / "list.json"
    path.write_text("[1, 2]")
    with pytest.raises(ModelError, match="not a JSON object"):
        column.load_params(path)


# ---- signal chain -------------------------------------------------------------------

def test_sh_output_per_channel():
    params = simple_params(sh1_offset=1.2, sh1_gain=0.98, sh2_offset=1.1, sh2_gain=0.90, sh2_curvature=0.5)
    assert column.sh_output(0.8, params, 1) == pytest.approx(1.2 + 0.98 * 0.1)
    assert column.sh_output(0.8, params, 2) == pytest.approx(1.1 + 0.90 * 0.1 + 0.5 * 0.01)
    with pytest.raises(ModelError):
        column.sh_output(0.8, params, 3)


def test_cds_output_rises_with_light():
    params = simple_params()
    # VOUT = VREF_CDS + 2 x 0.98 x swing
    assert column.cds_output(0.8, 0.7, params) == pytest.approx(0.45 + 1.96 * 0.1)
    assert column.cds_output(0.7, 0.8, params) == pytest.approx(0.45 - 1.96 * 0.1)


def test_cds_gain_is_the_stage_gain_times_the_signal_buffer():
    assert column.cds_gain(simple_params()) == pytest.approx(1.96)
    # only channel 2 carries the signal at a fixed reset level
    assert column.cds_gain(simple_params(sh1_gain=0.5, sh2_gain=0.9)) == pytest.approx(1.8)


def test_cds_gain_with_curvature_is_the_best_fit_slope():
    # OUT2 = g x + c x^2 about sh_col_ref: the slope over the span is g + 2 c (mean x)
    params = simple_params(sh2_curvature=0.2, col_reset=0.8, sh_col_ref=0.7)
    mean_x = 0.8 - 0.125 - 0.7
    assert column.cds_gain(params) == pytest.approx(2.0 * (0.98 + 2 * 0.2 * mean_x), rel=1e-9)


def test_diff_output_without_leakage_is_the_difference():
    params = simple_params(leak_n_amps=0.0, diff_read_offset=1e-3)
    assert column.diff_output(0.7, 0.7, 1e-3, 70.0, params) == pytest.approx(0.801)
    assert column.diff_output(0.75, 0.7, 1e-3, 70.0, params) == pytest.approx(0.801 + 1.96 * 0.05)
    assert column.diff_output(0.7, 0.75, 1e-3, 70.0, params) == pytest.approx(0.801 - 1.96 * 0.05)


def test_diff_output_replaces_the_block_offsets_with_the_read_offset():
    # S/H offsets 10 mV apart, a stage offset and a curvature on channel 2: none of them shows at no change
    params = simple_params(leak_n_amps=0.0, sh1_offset=1.21, sh2_curvature=0.3, diff_offset_dif=2e-3,
                           diff_read_offset=-3e-3)
    for level in (0.4, 0.6, 0.75):
        assert column.diff_output(level, level, 0.0, 27.0, params) == pytest.approx(0.797, abs=1e-12)
    # the new signal goes through channel 2's own slope at the old level
    change = float(column.diff_output(0.6, 0.59, 0.0, 27.0, params) - 0.797)
    expected = 2.0 * (0.98 * 0.01 - 0.3 * ((0.59 - 0.7) ** 2 - (0.6 - 0.7) ** 2))
    assert change == pytest.approx(expected, rel=1e-9)


def test_diff_output_loses_the_droop_through_the_chain():
    # 10 fA on 20 fF for 1 ms: FD falls 0.5 mV, COL 0.8 x that, VOUT 1.96 x that
    params = simple_params()
    expected = 0.8 - 1.96 * 0.8 * 0.5e-3
    assert column.diff_output(0.7, 0.7, 1e-3, 27.0, params) == pytest.approx(expected, abs=1e-7)


def test_mode_must_be_known():
    with pytest.raises(ModelError):
        column.diff_stage(1.0, 1.0, simple_params(), "dif")
    with pytest.raises(ModelError):
        column.read_noise(simple_params(), "normal", 27.0)


# ---- follower -----------------------------------------------------------------------------

def test_follower_and_its_inverse():
    params = simple_params(sf_c2=-0.3)
    for fd in (1.25, 1.5, 1.8):
        assert column.fd_from_col(column.follower(fd, params), params) == pytest.approx(fd, abs=1e-9)
    assert column.follower_gain(1.8, params) == pytest.approx(0.8)
    assert column.follower_gain(1.5, params) == pytest.approx(0.8 + 2 * 0.3 * 0.3)


def test_follower_inverse_refuses_a_level_outside_its_fit():
    with pytest.raises(ModelError, match="outside the follower fit"):
        column.fd_from_col(1.5, simple_params())


@pytest.mark.parametrize("curvature", [0.3, -0.3])
def test_worst_follower_gain_is_the_largest_in_either_order(curvature):
    # gain 0.8 - 2 c (VDD - FD): larger at the low end for c < 0, at the top for c > 0
    params = simple_params(sf_c2=curvature)
    low = float(column.follower_gain(params["sf_fd_low"], params))
    high = float(column.follower_gain(params["sf_fd_high"], params))
    assert low != pytest.approx(high)
    assert column.worst_follower_gain(params) == pytest.approx(max(low, high))


# ---- leakage and droop -----------------------------------------------------------------

def test_leakage_of_the_n_junction_discharges_fd():
    params = simple_params()
    assert column.fd_leak_current(1.5, 27.0, params) == pytest.approx(10e-15, rel=1e-9)


def test_leakage_of_the_p_junction_charges_fd():
    params = simple_params(leak_n_amps=0.0, leak_p_amps=5e-15)
    assert column.fd_leak_current(1.5, 27.0, params) == pytest.approx(-5e-15, rel=1e-9)
    # reverse bias 20 mV: 1 - exp(-0.02 / kT/q) of the full current
    thermal = column.BOLTZMANN_EV * (27.0 + column.KELVIN)
    assert column.fd_leak_current(1.78, 27.0, params) == pytest.approx(-5e-15 * (1 - math.exp(-0.02 / thermal)))
    # forward biased above VDD, the p+ junction pulls FD back down
    assert column.fd_leak_current(1.82, 27.0, params) > 0


def test_leakage_is_arrhenius():
    params = simple_params(leak_n_ev=1.0)
    ratio = column.fd_leak_current(1.5, 70.0, params) / column.fd_leak_current(1.5, 27.0, params)
    expected = math.exp(1.0 / column.BOLTZMANN_EV * (1 / 300.15 - 1 / 343.15))
    assert ratio == pytest.approx(expected, rel=1e-9)
    assert 100 < expected < 130


def test_leakage_xti_factor():
    params = simple_params(leak_n_xti=3.0)
    ratio = column.fd_leak_current(1.5, 70.0, params) / column.fd_leak_current(1.5, 27.0, params)
    assert ratio == pytest.approx((343.15 / 300.15) ** 3, rel=1e-9)


def test_droop_with_a_constant_current():
    # 10 fA on 20 fF for 1 ms: -0.5 mV
    assert column.fd_droop(1.5, 1e-3, 27.0, simple_params()) == pytest.approx(-0.5e-3, rel=1e-6)
    assert column.fd_droop(1.5, 0.0, 27.0, simple_params()) == 0.0


def test_droop_of_arrays_of_levels_holds_and_temperatures():
    params = simple_params(leak_n_ev=1.0)
    droop = column.fd_droop(np.array([1.5, 1.5, 1.4]), np.array([1e-3, 2e-3, 1e-3]), np.array([27.0, 27.0, 70.0]), params)
    assert droop.shape == (3,)
    assert droop[1] == pytest.approx(2 * droop[0], rel=1e-6)
    assert droop[2] == pytest.approx(droop[0] * column.fd_leak_current(1.4, 70.0, params) / 10e-15, rel=1e-6)


def test_droop_integrates_a_level_dependent_current():
    # p+ term alone near VDD: I = -Ip (1 - exp(-(VDD - V)/Vt)); FD rises towards VDD and slows
    params = simple_params(leak_n_amps=0.0, leak_p_amps=100e-15)
    thermal = column.BOLTZMANN_EV * 300.15
    start = 1.8 - 0.01
    constant_rate = 100e-15 * (1 - math.exp(-0.01 / thermal)) * 1e-3 / 20e-15
    droop = column.fd_droop(start, 1e-3, 27.0, params)
    assert 0 < droop < constant_rate
    assert start + droop < 1.8


def test_col_droop_goes_through_the_follower():
    params = simple_params()
    assert column.col_droop(0.7, 1e-3, 27.0, params) == pytest.approx(-0.8 * 0.5e-3, rel=1e-5)


# ---- photodiode dark signal ---------------------------------------------------------------

def test_pd_dark_current_is_a_junction_term():
    params = simple_params(pd_dark_amps=5e-15, pd_dark_ev=1.2)
    assert column.pd_dark_current(1.1, 27.0, params) == pytest.approx(5e-15, rel=1e-9)
    ratio = column.pd_dark_current(1.1, 70.0, params) / column.pd_dark_current(1.1, 27.0, params)
    assert ratio == pytest.approx(math.exp(1.2 / column.BOLTZMANN_EV * (1 / 300.15 - 1 / 343.15)), rel=1e-9)
    thermal = column.BOLTZMANN_EV * 300.15
    assert column.pd_dark_current(0.02, 27.0, params) == pytest.approx(5e-15 * (1 - math.exp(-0.02 / thermal)))


def test_pd_fall_with_a_constant_current():
    # 1.5 pA on 30 fF for 1 ms: -50 mV
    params = simple_params(pd_dark_amps=1.5e-12)
    assert column.pd_fall(1e-3, 27.0, params) == pytest.approx(-0.05, rel=1e-6)
    assert column.pd_fall(0.0, 27.0, params) == 0.0
    falls = column.pd_fall(np.array([1e-3, 2e-3]), 27.0, params)
    assert falls == pytest.approx([-0.05, -0.10], rel=1e-6)


def test_pd_fall_slows_and_stops_at_zero():
    # the constant current would take 1.1 V in 22 ms; near 0 V the junction's current dies away
    params = simple_params(pd_dark_amps=1.5e-12)
    assert -1.0 < column.pd_fall(20e-3, 27.0, params) < -0.99
    assert column.pd_fall(0.1, 27.0, params) == pytest.approx(-1.1, abs=1e-9)
    assert column.pd_fall(1.0, 27.0, params) >= -1.1


def test_dark_fall_couples_into_fd_and_col():
    # 50 mV of photodiode fall through 0.2 of 20 fF: FD -0.5 mV, COL 0.8 x that
    params = simple_params(leak_n_amps=0.0, pd_dark_amps=1.5e-12)
    assert column.fd_coupled(1.5, 1e-3, 27.0, params) == pytest.approx(-0.5e-3, rel=1e-6)
    assert column.col_droop(0.7, 1e-3, 27.0, params) == pytest.approx(-0.4e-3, rel=1e-5)
    # with the leakage as well, the two add
    both = simple_params(pd_dark_amps=1.5e-12)
    assert column.col_droop(0.7, 1e-3, 27.0, both) == pytest.approx(-0.8e-3, rel=1e-5)


def test_negative_hold_fails():
    with pytest.raises(ModelError):
        column.fd_droop(1.5, -1e-3, 27.0, simple_params())


# ---- noise ---------------------------------------------------------------------------------------

def test_ktc_of_one_picofarad():
    assert column.ktc_noise(1e-12, 27.0) == pytest.approx(64.37e-6, rel=1e-3)
    assert column.ktc_noise(4e-12, 27.0) == pytest.approx(64.37e-6 / 2, rel=1e-3)
    with pytest.raises(ModelError):
        column.ktc_noise(0.0, 27.0)


def test_read_noise_of_a_normal_read():
    params = simple_params(sh1_gain=1.0, sh2_gain=1.0)
    kt = K * 300.15
    expected = math.sqrt(2 * kt / 1e-12 + kt * 0.6e-12 / 0.4e-12 ** 2)
    assert column.read_noise(params, "cds", 27.0) == pytest.approx(expected, rel=1e-9)


def test_read_noise_refers_cs_back_through_the_buffer():
    kt = K * 300.15
    params = simple_params(sh1_gain=0.5, sh2_gain=0.5, c_hold1=1.0, c_hold2=1.0)
    expected = math.sqrt(2 * kt / 1.0 + kt * 0.6e-12 / 0.4e-12 ** 2 / 0.25)
    assert column.read_noise(params, "cds", 27.0) == pytest.approx(expected, rel=1e-9)


def test_read_noise_of_a_difference_read_adds_both_fd_resets():
    params = simple_params(sh1_gain=1.0, sh2_gain=1.0)
    kt = K * 300.15
    cds = column.read_noise(params, "cds", 27.0)
    diff = column.read_noise(params, "diff", 27.0)
    assert diff ** 2 - cds ** 2 == pytest.approx(2 * kt / 20e-15 * 0.8 ** 2, rel=1e-9)
    at_level = column.read_noise(params, "diff", 27.0, v_fd=1.5)
    assert at_level == pytest.approx(diff, rel=1e-9)


def test_read_noise_other_part_scales_as_thermal_noise():
    params = simple_params(noise_other_v=500e-6, c_hold1=1.0, c_hold2=1.0, c_s=1.0, c_f=1e-30)
    assert column.read_noise(params, "cds", 27.0) == pytest.approx(500e-6, rel=1e-6)
    assert column.read_noise(params, "cds", 70.0) == pytest.approx(500e-6 * math.sqrt(343.15 / 300.15), rel=1e-6)


# ---- window comparator ----------------------------------------------------------------------------

def test_thresholds_are_the_window_times_the_design_gain():
    vth_lo, vth_hi = column.thresholds(simple_params())
    assert vth_lo == pytest.approx(0.8 - 0.035 * 1.967)
    assert vth_hi == pytest.approx(0.8 + 0.035 * 1.967)


def test_flag_each_side_and_inside():
    params = simple_params()
    vth_lo, vth_hi = column.thresholds(params)
    assert column.flag(vth_hi + 1e-3, params) is True
    assert column.flag(vth_lo - 1e-3, params) is True
    assert column.flag(0.8, params) is False
    assert column.flag(vth_hi - 1e-3, params) is False
    assert column.flag(vth_lo + 1e-3, params) is False


def test_flag_offsets_move_each_threshold_their_own_way():
    params = simple_params()
    vth_lo, vth_hi = column.thresholds(params)
    assert column.flag(vth_hi + 3e-3, params, offset_hi=5e-3) is False
    assert column.flag(vth_hi - 3e-3, params, offset_hi=-5e-3) is True
    assert column.flag(vth_lo - 3e-3, params, offset_lo=-5e-3) is False
    assert column.flag(vth_lo + 3e-3, params, offset_lo=5e-3) is True


def test_flag_of_arrays():
    params = simple_params()
    vth_lo, vth_hi = column.thresholds(params)
    flags = column.flag(np.array([vth_lo - 1e-3, 0.8, vth_hi + 1e-3]), params)
    assert list(flags) == [True, False, True]


# ---- fits of the gain bench -------------------------------------------------------------------------

def test_leak_fit_recovers_two_junction_terms():
    truth = {"leak_n_amps": 0.6e-15, "leak_n_ev": 0.88, "leak_n_xti": 3.1,
             "leak_p_amps": 0.53e-15, "leak_p_ev": 0.84, "leak_p_xti": 5.0, "leak_p_ideality": 1.5}
    params = simple_params(**truth)
    points = []
    for celsius in (0.0, 27.0, 70.0):
        for level in (1.78, 1.5, 1.2):
            points.append((celsius, level, -float(column.fd_leak_current(level, celsius, params))))
    fit, _, relative = gain.fit_leak(np.array(points), 1.8)
    assert np.max(np.abs(relative)) < 1e-3
    for level in (1.7, 1.4):
        assert column.fd_leak_current(level, 50.0, {**params, **fit}) == pytest.approx(
            column.fd_leak_current(level, 50.0, params), rel=1e-2)


def test_leak_fit_refuses_a_zero_current():
    points = np.array([[27.0, 1.5, 0.0]] * 9)
    with pytest.raises(gain.BenchError):
        gain.fit_leak(points, 1.8)


def test_sh_fit_recovers_each_channel():
    col1 = np.array([0.80, 0.74, 0.67, 0.60, 0.56, 0.64])
    col2 = np.array([0.67, 0.80, 0.56, 0.74, 0.64, 0.60])
    out1 = 1.16 + 0.983 * (col1 - 0.68)
    out2 = 1.17 + 0.985 * (col2 - 0.68) + 0.01 * (col2 - 0.68) ** 2
    rows = np.column_stack([np.arange(1, 7), col1, col2, out1, out2, np.zeros(6)])
    fit, _ = gain.fit_sh(rows)
    assert fit["sh_col_ref"] == pytest.approx(0.68)
    assert fit["sh1_gain"] == pytest.approx(0.983) and fit["sh2_gain"] == pytest.approx(0.985)
    assert fit["sh2_curvature"] == pytest.approx(0.01, abs=1e-9)
    assert fit["sh2_offset"] == pytest.approx(1.17)


def test_diff_fit_per_mode():
    drop = np.array([0.0, 0.06, 0.12, 0.18, 0.24])
    cds = np.column_stack([np.zeros(5), 1.25 + 0 * drop, 1.25 - drop, 0.45 + 1.995 * drop + 2e-3])
    dif_drop = np.array([-0.12, 0.0, 0.12])
    dif = np.column_stack([np.ones(3), 1.1 + 0 * dif_drop, 1.1 - dif_drop, 0.8 + 1.99 * dif_drop + 1e-3])
    fit, _ = gain.fit_diff(np.vstack([cds, dif]))
    assert fit["diff_gain_cds"] == pytest.approx(1.995) and fit["diff_offset_cds"] == pytest.approx(2e-3)
    assert fit["diff_gain_dif"] == pytest.approx(1.99) and fit["diff_offset_dif"] == pytest.approx(1e-3)


def test_pd_dark_fit_recovers_its_junction_term():
    truth = simple_params(pd_dark_amps=4.9e-15, pd_dark_ev=1.15, pd_dark_xti=2.5)
    points = [(celsius, level, -float(column.pd_dark_current(level, celsius, truth)))
              for celsius in (0.0, 27.0, 70.0) for level in (1.1, 0.7, 0.3)]
    fit, relative = gain.fit_pd_dark(np.array(points))
    assert np.max(np.abs(relative)) < 1e-6
    assert fit["pd_dark_amps"] == pytest.approx(4.9e-15, rel=1e-4)
    assert fit["pd_dark_ev"] == pytest.approx(1.15, rel=1e-4)


def test_pd_dark_fit_refuses_a_charging_current():
    points = np.array([[27.0, 1.1, 1e-15]] * 9)
    with pytest.raises(gain.BenchError):
        gain.fit_pd_dark(points)


def test_read_offset_is_what_the_model_leaves_of_the_static_read():
    # no leakage, no dark current: the model's static read is VREF_DIF, so the offset is VOUT - VREF_DIF
    params = simple_params(leak_n_amps=0.0, sh1_offset=1.21, diff_offset_dif=2e-3)
    static = np.array([19.5e-6, 0.7, 0.699, 0.701, 0.6, 0.7965, 1.1])
    offset, hold = gain.fit_read_offset(static, 27.0, params)
    assert offset == pytest.approx(-3.5e-3) and hold == pytest.approx(0.0, abs=1e-15)
    fitted = simple_params(leak_n_amps=0.0, diff_read_offset=offset)
    assert column.diff_output(0.7, 0.7, 0.0, 27.0, fitted) == pytest.approx(0.7965)


def test_read_offset_leaves_out_the_model_hold():
    # 10 fA on 20 fF over 20 us: FD -10 uV, COL -8 uV, VOUT -15.68 uV, which the offset must not carry
    params = simple_params()
    static = np.array([20e-6, 0.7, 0.699, 0.701, 0.6, 0.8, 1.1])
    offset, hold = gain.fit_read_offset(static, 27.0, params)
    assert hold == pytest.approx(-1.96 * 0.8 * 10e-6, rel=1e-4)
    assert offset == pytest.approx(-hold, rel=1e-9)


def test_read_offset_refuses_a_long_hold():
    with pytest.raises(gain.BenchError, match="static hold"):
        gain.fit_read_offset(np.array([1e-3, 0.7, 0.7, 0.7, 0.6, 0.8, 1.1]), 27.0, simple_params())


def test_read_gain_of_a_known_line():
    swing = np.array([0.045, 0.09, 0.15, 0.23])
    slope, offset = gain.read_gain(swing, 0.453 + 1.9636 * swing)
    assert slope == pytest.approx(1.9636) and offset == pytest.approx(0.453)


def test_read_gain_keeps_a_falling_output():
    swing = np.array([0.045, 0.09, 0.15, 0.23])
    slope, _ = gain.read_gain(swing, 0.45 - 1.9 * swing)
    assert slope == pytest.approx(-1.9)
    assert gain.error_pct(1.96, slope) > 100


@pytest.mark.parametrize("swing", [
    [0.045, 0.05, 0.06, 0.07],     # no spread
    [0.045, 0.09, 0.15, 0.40],     # past the linear range
    [-0.01, 0.09, 0.15, 0.23],     # a read darker than its reset level
    [0.05, 0.15],                  # too few reads
])
def test_read_gain_refuses_bad_reads(swing):
    swing = np.array(swing)
    with pytest.raises(gain.BenchError):
        gain.read_gain(swing, 0.45 + 2 * swing)


def test_error_pct_both_ways():
    assert gain.error_pct(1.98, 2.0) == pytest.approx(1.0)
    assert gain.error_pct(2.02, 2.0) == pytest.approx(1.0)


def test_records_of_a_log(tmp_path):
    log = tmp_path / "cds_read.log"
    log.write_text("noise\nread_point 1 0.79 0.76 0.52\nread_point 2 0.79 0.72 0.60\n")
    assert gain.records(log, "read_point", 4, "cds_read").shape == (2, 4)


@pytest.mark.parametrize("lines", [
    [],
    ["read_point broken"],
    ["read_point 1 0.79 0.76"],
    ["read_point 1 0.79 0.76 nan"],
])
def test_records_refuse_missing_or_garbled_lines(tmp_path, lines):
    log = tmp_path / "cds_read.log"
    log.write_text("".join(line + "\n" for line in lines))
    with pytest.raises(gain.BenchError):
        gain.records(log, "read_point", 4, "cds_read")


def test_records_of_a_missing_log_fail(tmp_path):
    with pytest.raises(gain.BenchError):
        gain.records(tmp_path / "cds_read.log", "read_point", 4, "cds_read")


def test_bench_needs_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(gain.BenchError, match="SIGNOFF_DIR"):
        gain.environment()


def test_flatten_inlines_project_includes_only(tmp_path, monkeypatch):
    monkeypatch.setattr(gain, "ROOT", tmp_path)
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "inner.spice").write_text("r1 a 0 1k\n")
    (tmp_path / "outer.spice").write_text(".include sub/inner.spice\n.include /opt/elsewhere.spice\nv1 a 0 $ROOT\n")
    with pytest.raises(gain.BenchError, match="missing"):
        gain.flatten(tmp_path / "outer.spice", [])
    (tmp_path / "outer.spice").write_text(".include sub/inner.spice\nv1 a 0 $ROOT\n")
    lines = []
    gain.flatten(tmp_path / "outer.spice", lines)
    assert lines == ["r1 a 0 1k", f"v1 a 0 {tmp_path}"]


def test_committed_parameters_load():
    folder = Path(__file__).resolve().parent.parent / "model" / "params"
    for corner in ("tt", "ss_cold", "ff_hot"):
        params = column.load_params(folder / f"{corner}.json")
        assert params["corner"] == corner
        assert params["generator"].startswith("python3 -m model.gain")
        assert 1.9 < column.cds_gain(params) < 2.0
