# =============================================================================
# test_sh_lin.py: gain and linear range of the dual S/H
# =============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

import inl
import sh_lin
from records import RecordError

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "post" / "sh_lin.py"
SWINGS_MV = [0, 20, 40, 60, 80, 100, 130, 160, 190, 220, 250, 280, 310, 340, 370]


def line(gain=0.98, offset=0.0005, swings_mv=SWINGS_MV):
    return [(s / 1e3, offset + gain * s / 1e3) for s in swings_mv]


def write_log(folder, points, extra=()):
    lines = ["gmin = 1e-16"] + [f"sh_point {s:.7g} {d:.7g}" for s, d in points] + list(extra)
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def run_script(folder):
    env = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)


# ---- known answers ------------------------------------------------------------------
def test_gain_of_a_straight_line():
    assert sh_lin.gain(line(gain=0.98)) == pytest.approx(0.98, rel=1e-6)
    assert sh_lin.gain(line(gain=1.96)) == pytest.approx(1.96, rel=1e-6)


def test_range_of_a_straight_line_is_the_whole_sweep():
    assert inl.linear_range_mv(line()) == pytest.approx(370)


def test_swapped_holds_fail():
    with pytest.raises(RecordError, match="swapped"):
        sh_lin.gain(line(gain=-0.98))


def test_compression_ends_the_range():
    # OUT1 - OUT2 stops following past 250 mV, as when the load leaves saturation
    points = [(s / 1e3, 0.98 * min(s, 250) / 1e3) for s in SWINGS_MV]
    assert 250 <= inl.linear_range_mv(points) < 310


# ---- worst point in either order --------------------------------------------------------
def bumped(first_mv, second_mv):
    bumps = {100: first_mv, 310: second_mv}
    return [(s, d + bumps.get(round(s * 1e3), 0) / 1e3) for s, d in line()]


def test_worst_bump_sets_the_range_in_either_order():
    # the larger of two bumps ends the range just before it, whichever comes first
    early = bumped(6.0, 0.5)
    late = bumped(0.5, 6.0)
    assert inl.linear_range_mv(early) == pytest.approx(80)
    assert inl.linear_range_mv(late) == pytest.approx(280)
    assert inl.linear_range_mv(list(reversed(early))) == pytest.approx(80)
    assert inl.linear_range_mv(list(reversed(late))) == pytest.approx(280)
    assert sh_lin.gain(list(reversed(late))) == pytest.approx(sh_lin.gain(late))


# ---- the script end to end ----------------------------------------------------------------
def test_script_prints_its_figures(tmp_path):
    write_log(tmp_path, line(gain=0.98))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["gain"]) == pytest.approx(0.98, rel=1e-4)
    assert float(figures["range_mv"]) == pytest.approx(370, abs=0.01)
    assert float(figures["inl_pct"]) == pytest.approx(0, abs=1e-3)


def test_missing_records_fail(tmp_path):
    (tmp_path / "run.log").write_text("gmin = 1e-16\n")
    assert run_script(tmp_path).returncode != 0


def test_missing_log_fails(tmp_path):
    assert run_script(tmp_path).returncode != 0


def test_garbled_record_fails(tmp_path):
    write_log(tmp_path, line(), extra=["sh_point broken"])
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr or "values" in result.stderr


def test_too_few_points_fail():
    with pytest.raises(RecordError):
        sh_lin.gain(line(swings_mv=[0, 20]))
