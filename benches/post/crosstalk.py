# =============================================================================
# crosstalk.py: neighbour step on column 7's held values, and its couplings
# =============================================================================
"""Post script of crosstalk.

Each 'xt_run STEP STEP6 STEP8 COL7 DH1 DH2' record is one run of the deck: the
step asked for, the steps taken by column lines 6 and 8 (V), column 7's own
line (V) and its two hold nodes against that line (mV), all read after S2.
The held error is the run with the step less the run without it. The
couplings are read from the extracted tile that the run simulated.
"""

import re
from collections import defaultdict
from pathlib import Path

try:
    from records import RecordError, main_guard, read_records, run_log
except ImportError:
    from .records import RecordError, main_guard, read_records, run_log

VICTIM = 7
HOLD_NODES = (f"xsh{VICTIM}_h1", f"xsh{VICTIM}_h2")
OWN_NODE = re.compile(r"^x(?:sh|pixel)(\d+)_|_(\d+)$")


def column_of(node):
    """Column index of a tile net, or None for a shared line."""
    match = OWN_NODE.search(node)
    if not match:
        return None
    return int(match.group(1) or match.group(2))


def couplings(netlist):
    """Capacitance (F) from each hold node of the victim to every net of another column."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise RecordError(f"{netlist}: no such netlist")
    found = defaultdict(float)
    for line in netlist.read_text(errors="replace").splitlines():
        words = line.lower().split()
        if len(words) < 4 or not words[0].startswith("c"):
            continue
        pair = words[1:3]
        for hold in HOLD_NODES:
            if hold not in pair:
                continue
            other = pair[1] if pair[0] == hold else pair[0]
            if column_of(other) not in (None, VICTIM):
                try:
                    found[(hold, other)] += float(words[3])
                except ValueError:
                    raise RecordError(f"{netlist}: '{line.strip()}' has no plain capacitance") from None
    return found


def held_errors(points):
    """Held error of H1 and H2 (mV): the run with the step less the run without."""
    stepped = [point for point in points if point[0] > 0]
    still = [point for point in points if point[0] == 0]
    if len(stepped) != 1 or len(still) != 1:
        raise RecordError(f"expected one run with the step and one without, not {len(points)} runs")
    step, plain = stepped[0], still[0]
    if abs(step[1] - step[0]) > 0.01 * step[0] or abs(step[2] - step[0]) > 0.01 * step[0]:
        raise RecordError(f"the neighbours stepped by {step[1]:.4f} and {step[2]:.4f} V, not {step[0]:g} V")
    return step[0], step[4] - plain[4], step[5] - plain[5]


def main():
    points = read_records(run_log(), "xt_run", 6)
    step, held_h1, held_h2 = held_errors(points)
    print(f"step_v = {step:.4f}")
    print(f"held_h1_mv = {held_h1:.5f}")
    print(f"held_h2_mv = {held_h2:.5f}")
    print(f"held_mv = {max(abs(held_h1), abs(held_h2)):.5f}")

    found = couplings(run_log().parent / "cells.spice")
    left = found.get((HOLD_NODES[0], f"xsh{VICTIM - 1}_h2"), 0.0)
    right = found.get((HOLD_NODES[1], f"xsh{VICTIM + 1}_h1"), 0.0)
    print(f"coupling_h1_h2left_ff = {left * 1e15:.5f}")
    print(f"coupling_h2_h1right_ff = {right * 1e15:.5f}")
    print(f"coupling_other_columns_ff = {sum(found.values()) * 1e15:.5f}")
    for (hold, other), value in sorted(found.items(), key=lambda item: -item[1])[:6]:
        print(f"  {hold} - {other}: {value * 1e15:.5f} fF")


if __name__ == "__main__":
    main_guard(main)
