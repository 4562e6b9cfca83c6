# =============================================================================
# test_records.py: long records on a stand-in model
# =============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import records  # noqa: E402
from model.records import Mismatch, RecordError  # noqa: E402

QUIET = Mismatch(0.0, 0.0, 0.0)


class Line:
    """A linear column with a window of +-35 mV on COL, drooping only where leaked.

    The follower has unit gain, the buffers 0.9 and the differencing stage 2,
    so the chain gain is 1.8 and a pair offset reaches COL as 2/1.8 of itself.
    """

    ModelError = RuntimeError

    def __init__(self, noise=0.0, leak=None, window=0.035):
        self.noise, self.leak, self.window = noise, leak or {}, window
        self.gain = BUFFER * PARAMS["diff_gain_dif"]

    def follower(self, v_fd, params):
        return np.asarray(v_fd, float) - 1.0

    def col_droop(self, v_col0, t_hold, temp_c, params):
        return -self.leak.get(round(float(v_col0), 6), 0.0) * np.asarray(t_hold, float)

    def cds_gain(self, params):
        return self.gain

    def cds_output(self, v_reset, v_signal, params):
        return params["vref_cds"] + self.gain * (np.asarray(v_reset) - np.asarray(v_signal))

    def diff_output(self, v_old, v_new, t_hold, temp_c, params):
        v_old = np.asarray(v_old, float)
        droop = np.vectorize(lambda level: self.col_droop(level, t_hold, temp_c, params))(v_old) \
            if v_old.ndim else self.col_droop(float(v_old), t_hold, temp_c, params)
        return params["vref_dif"] + self.gain * (v_old + droop - np.asarray(v_new, float))

    def read_noise(self, params, mode, temp_c):
        assert mode == "diff"
        return self.noise

    def thresholds(self, params):
        return params["vref_dif"] - self.gain * self.window, params["vref_dif"] + self.gain * self.window

    def flag(self, vout, params, offset_hi=0.0, offset_lo=0.0):
        vth_lo, vth_hi = self.thresholds(params)
        return (np.asarray(vout) > vth_hi + offset_hi) | (np.asarray(vout) < vth_lo + offset_lo)


BUFFER = 0.9
PARAMS = {"vdd": 1.8, "temp_c": 27.0, "col_reset": 0.825, "vref_cds": 0.45, "vref_dif": 0.8,
          "diff_gain_cds": 2.0, "diff_gain_dif": 2.0, "sf_fd_low": 1.1, "sf_fd_high": 1.83}
HIGH, MID, LOW = 0.78, 0.5, 0.2            # COL levels of the fitted FD levels through the unit follower
LEVEL = MID


def detect(model, mismatch=QUIET, columns=2000, reads=2, changes=None):
    changes = records.change_grid() if changes is None else np.asarray(changes)
    counts, total = records.detection(model, PARAMS, mismatch, np.random.default_rng(3), 70.0, LEVEL, changes,
                                      columns=columns, reads=reads)
    return changes, counts / total


# ---- detection --------------------------------------------------------------------
def test_quiet_column_steps_at_each_threshold():
    changes, probability = detect(Line())
    assert set(np.unique(probability)) == {0.0, 1.0}
    for level in (records.CROSS_LOW, records.CROSS_HIGH):
        low, high = records.crossings(changes, probability, level)
        assert -0.036 <= low <= -0.034
        assert 0.034 <= high <= 0.036


def test_droop_moves_both_steps_towards_a_brighter_frame():
    # the held value has lost 10 mV, so a static scene reads -10 mV and the
    # window sits 10 mV further up in true change
    changes, probability = detect(Line(leak={MID: 10.0}))
    for level in (records.CROSS_LOW, records.CROSS_HIGH):
        low, high = records.crossings(changes, probability, level)
        assert -0.026 <= low <= -0.024
        assert 0.044 <= high <= 0.046


def test_noise_sets_the_slope_at_the_threshold():
    # with 2 mV of noise, P is one half at the threshold and Phi(1) one sigma past it
    model = Line(noise=0.002)
    _, probability = detect(model, columns=20000, changes=[0.035, 0.037, -0.035, -0.037])
    assert probability == pytest.approx([0.5, 0.8413, 0.5, 0.8413], abs=0.015)


def test_pair_offset_reaches_the_column_through_the_stage_and_back_through_the_chain():
    # sigma 1.8 mV at OUT1 - OUT2 is 3.6 mV at VOUT, 2 mV at the column line
    _, probability = detect(Line(), Mismatch(0.0018, 0.0, 0.0), columns=20000, reads=1, changes=[0.037])
    assert probability[0] == pytest.approx(0.8413, abs=0.015)


def test_crossings_never_reached_and_already_there():
    changes = [-0.02, -0.01, 0.0, 0.01, 0.02]
    assert records.crossings(changes, [0, 0, 0, 0, 0], 0.5) == (None, None)
    assert records.crossings(changes, [1, 1, 1, 1, 1], 0.5) == (0.0, 0.0)
    assert records.crossings(changes, [1, 0, 0, 0.5, 1], 0.25) == pytest.approx((-0.0125, 0.005))


def test_flag_of_the_wrong_shape_fails():
    class Scalar(Line):
        def flag(self, vout, params, offset_hi=0, offset_lo=0):
            return True

    with pytest.raises(RecordError):
        detect(Scalar(), changes=[0.0])


# ---- fixed-pattern noise -------------------------------------------------------------
def test_fpn_refers_each_offset_to_the_column_line():
    result = records.fpn(Line(), PARAMS, Mismatch(0.0018, 0.0054, 0.0036), np.random.default_rng(5), columns=100000)
    assert result["gain"] == pytest.approx(1.8) and result["gain_dif"] == pytest.approx(1.8)
    assert result["fpn_rms"] == pytest.approx(0.002, rel=0.02)
    assert np.std(result["trip_hi_cmp"]) == pytest.approx(0.003, rel=0.02)
    assert np.std(result["trip_lo_cmp"]) == pytest.approx(0.002, rel=0.02)
    assert np.std(result["trip_hi"]) == pytest.approx(math.hypot(0.003, 0.002), rel=0.02)
    assert np.mean(result["trip_hi"]) == pytest.approx(0.035, abs=1e-4)
    assert np.mean(result["trip_lo"]) == pytest.approx(-0.035, abs=1e-4)


def test_fpn_of_quiet_columns_is_zero():
    result = records.fpn(Line(), PARAMS, QUIET, np.random.default_rng(5), columns=1000)
    assert result["fpn_rms"] == pytest.approx(0.0, abs=1e-12)
    assert result["outside"] == 0


# ---- hold error ------------------------------------------------------------------------
def test_constant_leakage_gives_an_error_linear_in_time():
    model = Line(leak={MID: 4.0})                       # 4 mV per ms on COL
    times = np.array([1e-4, 1e-3, 1e-2])
    errors = records.hold(model, PARAMS, [MID], times=times, temps=(70.0,))
    assert errors[0, :, 0] == pytest.approx(-4.0 * times)


def test_longest_interval_at_a_constant_leakage():
    model = Line(leak={MID: 4.0})
    value, state = records.longest_interval(model, PARAMS, [MID], 70.0)
    assert state == "found"
    assert value == pytest.approx(5e-3, rel=1e-4)


def test_longest_interval_beyond_and_under_the_span():
    assert records.longest_interval(Line(leak={MID: 0.1}), PARAMS, [MID], 70.0)[1] == "beyond"
    assert records.longest_interval(Line(leak={MID: 1000.0}), PARAMS, [MID], 70.0)[1] == "under"


@pytest.mark.parametrize("levels", [(HIGH, MID), (MID, HIGH)])
def test_worst_level_sets_the_interval_in_either_order(levels):
    model = Line(leak={HIGH: 1.0, MID: 4.0})
    errors = records.hold(model, PARAMS, levels, times=np.array([1e-3]), temps=(70.0,))
    assert records.worst(errors[0, 0]) == pytest.approx(-4e-3)
    assert records.longest_interval(model, PARAMS, levels, 70.0)[0] == pytest.approx(5e-3, rel=1e-4)


def test_hold_report_gives_each_level_at_one_and_ten_milliseconds():
    model = Line(leak={HIGH: 1.0, MID: 4.0})
    levels = (HIGH, MID)
    errors = records.hold(model, PARAMS, levels)
    lines = records.report_hold(errors, levels, "tt", records.longest_interval(model, PARAMS, levels, 70.0))
    by_level = [line for line in lines if "at COL" in line]
    assert len(by_level) == 2
    assert "-1.000 mV (1 ms)" in by_level[0] and "-10.000 mV (10 ms)" in by_level[0]
    assert "-4.000 mV (1 ms)" in by_level[1] and "-40.000 mV (10 ms)" in by_level[1]


@pytest.mark.parametrize("values, expected", [([1, -3], -3), ([-3, 1], -3), ([3, -1], 3), ([-1, 3], 3)])
def test_worst_keeps_the_sign_of_the_largest(values, expected):
    assert records.worst(values) == expected


@pytest.mark.parametrize("leak", [{HIGH: 1.0, MID: -4.0, LOW: 2.0}, {HIGH: -4.0, MID: 1.0, LOW: 2.0},
                                  {HIGH: 1.0, MID: 2.0, LOW: 4.0}])
def test_detection_holds_the_level_that_droops_most(leak):
    model = Line(leak=leak)
    expected = max(leak, key=lambda level: abs(leak[level]))
    assert records.detection_level(model, PARAMS, 1e-3, 70.0) == pytest.approx(expected)


def test_fitted_levels_go_through_the_follower():
    assert records.fit_levels(Line(), PARAMS) == pytest.approx((HIGH, MID, LOW))
    assert records.level_note(PARAMS) == ""


def test_a_level_outside_the_follower_fit_is_held_at_its_edge():
    narrow = dict(PARAMS, sf_fd_low=1.25)
    assert records.fit_levels(Line(), narrow) == pytest.approx((HIGH, MID, 0.25))
    assert "1.200" in records.level_note(narrow) and "1.250" in records.level_note(narrow)


# ---- missing inputs --------------------------------------------------------------------
RECORDED_SIGMAS = dict(PARAMS, sh_pair_sigma_v=2.13e-3, cmp_sigma_hi_v=3.15e-3, cmp_sigma_lo_v=2.16e-3)


def test_mismatch_comes_from_the_parameters():
    taken = records.mismatch_of(RECORDED_SIGMAS)
    assert (taken.sh_pair, taken.cmp_hi, taken.cmp_lo) == (2.13e-3, 3.15e-3, 2.16e-3)


def test_parameters_without_a_mismatch_sigma_fail():
    with pytest.raises(RecordError):
        records.mismatch_of({key: value for key, value in RECORDED_SIGMAS.items() if key != "cmp_sigma_hi_v"})
    with pytest.raises(RecordError):
        records.mismatch_of(dict(RECORDED_SIGMAS, cmp_sigma_lo_v=float("nan")))


def test_worst_of_nothing_fails():
    with pytest.raises(RecordError):
        records.worst([])


def test_missing_and_garbled_parameters_fail(tmp_path, capsys):
    assert records.main(["hold", "--params", str(tmp_path / "tt.json"), "--out", str(tmp_path), "--seed", "1"]) != 0
    garbled = tmp_path / "tt.json"
    garbled.write_text("{ not json")
    assert records.main(["hold", "--params", str(garbled), "--out", str(tmp_path), "--seed", "1"]) != 0
    assert not list(tmp_path.glob("*.csv"))
    assert "error" in capsys.readouterr().err
