# =============================================================================
# test_crosstalk.py: held error and couplings of the tile's inner column
# =============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

import crosstalk
from records import RecordError

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "post" / "crosstalk.py"

NETLIST = """* tile, extracted by Magic
.subckt tile S1 S2 COL_6 COL_7 COL_8 OUT2_6
X0 xsh7_h1 VSS sky130_fd_pr__cap_mim_m3_1 l=13.42 w=9
C0 VSS xsh7_h1 5.1e-14
C1 xsh6_h2 xsh7_h1 3.76e-18
C2 OUT2_6 xsh7_h1 6.16e-18
C3 xsh7_h2 xsh8_h1 3.76e-18
C4 COL_7 xsh7_h2 6.6e-16
C5 xsh7_h1 xsh7_h2 3.6e-17
C6 xsh6_h2 xsh7_h1 1.0e-18
C7 S2 xsh7_h1 2.9e-17
.ends
"""


def write_run(folder, runs, netlist=NETLIST):
    lines = ["gmin = 1e-16"] + ["xt_run " + " ".join(f"{value:.7g}" for value in run) for run in runs]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    if netlist is not None:
        (folder / "cells.spice").write_text(netlist)


def run_script(folder):
    env = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)


def figures(stdout):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in stdout.splitlines() if " = " in line)}


RUNS = [(0.5, 0.5, 0.5, 0.799065, 0.380700, 0.247200), (0, 0, 0, 0.799065, 0.389500, 0.261300)]


# ---- known answers ------------------------------------------------------------------
def test_columns_of_tile_nets():
    assert crosstalk.column_of("xsh6_h2") == 6
    assert crosstalk.column_of("xpixel12_fd") == 12
    assert crosstalk.column_of("out2_6") == 6
    assert crosstalk.column_of("col_15") == 15
    assert crosstalk.column_of("vss") is None
    assert crosstalk.column_of("a_2983_32598#") is None


def test_held_errors_are_the_differences_of_the_runs():
    step, held_h1, held_h2 = crosstalk.held_errors(RUNS)
    assert step == 0.5
    assert held_h1 == pytest.approx(-0.0088)
    assert held_h2 == pytest.approx(-0.0141)


def test_a_short_neighbour_step_fails():
    runs = [(0.5, 0.41, 0.5, 0.8, 0.38, 0.25), RUNS[1]]
    with pytest.raises(RecordError, match="stepped"):
        crosstalk.held_errors(runs)


def test_one_run_alone_fails():
    with pytest.raises(RecordError):
        crosstalk.held_errors(RUNS[:1])


def test_couplings_sum_every_piece_to_other_columns(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    found = crosstalk.couplings(tmp_path / "cells.spice")
    assert found[("xsh7_h1", "xsh6_h2")] == pytest.approx(4.76e-18)
    assert found[("xsh7_h1", "out2_6")] == pytest.approx(6.16e-18)
    assert found[("xsh7_h2", "xsh8_h1")] == pytest.approx(3.76e-18)
    assert ("xsh7_h2", "col_7") not in found
    assert ("xsh7_h1", "s2") not in found


# ---- the script end to end ----------------------------------------------------------------
def test_script_prints_its_figures(tmp_path):
    write_run(tmp_path, RUNS)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["held_mv"] == pytest.approx(0.0141, abs=1e-5)
    assert printed["coupling_h1_h2left_ff"] == pytest.approx(0.00476, abs=1e-5)
    assert printed["coupling_other_columns_ff"] == pytest.approx(0.01468, abs=1e-5)


def test_broken_run_fails(tmp_path):
    write_run(tmp_path, RUNS)
    with open(tmp_path / "run.log", "a") as log:
        log.write("xt_run broken\n")
    assert run_script(tmp_path).returncode != 0


def test_missing_netlist_fails(tmp_path):
    write_run(tmp_path, RUNS, netlist=None)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "netlist" in result.stderr
