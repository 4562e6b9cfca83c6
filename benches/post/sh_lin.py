# =============================================================================
# sh_lin.py: linear range of the dual S/H against the COL swing
# =============================================================================
"""Post script of sh_lin.

Each 'sh_point SWING DIFF' record is one row: the swing on the column line
(reset level on S1 minus the level on S2) and OUT1 - OUT2 at the end of the
amplify phase, both in volts. Range and INL are those of inl.py, measured from
the zero-swing row. OUT1 - OUT2 must rise with the swing: a falling output
means the two holds are swapped.
"""

import numpy as np

try:
    import inl
    from records import RecordError, main_guard, read_records, run_log
except ImportError:
    from . import inl
    from .records import RecordError, main_guard, read_records, run_log


def gain(points):
    """Slope of OUT1 - OUT2 against the swing, over the span of inl.py."""
    swing, diff = inl.sorted_points(points)
    inside = swing <= inl.SPAN_MV + inl.SPAN_GAP_MV
    if np.count_nonzero(inside) < 3:
        raise RecordError("fewer than 3 points inside the span")
    slope = float(np.polyfit(swing[inside], diff[inside], 1)[0])
    if slope <= 0:
        raise RecordError(f"OUT1 - OUT2 falls with the swing (slope {slope:.4f}): the holds are swapped")
    return slope


def main():
    points = read_records(run_log(), "sh_point", 2)
    print(f"gain = {gain(points):.5f}")
    print(f"range_mv = {inl.linear_range_mv(points):.2f}")
    print(f"inl_pct = {inl.span_inl_pct(points):.4f}")


if __name__ == "__main__":
    main_guard(main)
