# =============================================================================
# test_motion.py: motion judgement against true change
# =============================================================================
import pytest

import motion
from records import RecordError

BASE = 0.50


def reads(changes_mv, flags, held_offsets_mv=None):
    """Frame 0 unjudged, then one judged read per change, fresh signals stepping by each change."""
    held_offsets_mv = held_offsets_mv or [0] * len(changes_mv)
    records, fresh = [(0, 0, BASE, BASE, 0)], BASE
    for frame, (change, flag, drift) in enumerate(zip(changes_mv, flags, held_offsets_mv), 1):
        held = fresh + drift / 1e3
        fresh += change / 1e3
        records.append((frame, 1, fresh, held, flag))
    return records


def test_static_scene_clear():
    assert motion.judge(reads([0, 0, 0], [0, 0, 0])) == (0, 0)


def test_drifting_static_pixel_is_a_false_flag():
    # the held value drifted 30 mV, the scene did not change: a set flag is false
    assert motion.judge(reads([0], [1], held_offsets_mv=[30])) == (0, 1)


def test_large_changes_of_both_signs_must_flag():
    assert motion.judge(reads([61, -61, 150, -150], [1, 1, 1, 1])) == (0, 0)
    assert motion.judge(reads([61, -61], [0, 1])) == (1, 0)
    assert motion.judge(reads([61, -61], [1, 0])) == (1, 0)


def test_small_changes_of_both_signs_must_not_flag():
    assert motion.judge(reads([9, -9], [1, 0])) == (0, 1)
    assert motion.judge(reads([9, -9], [0, 1])) == (0, 1)


def test_scale_is_millivolts():
    # 6 mV doubled would fall between the bounds; 100 mV halved too
    assert motion.judge(reads([6], [1])) == (0, 1)
    assert motion.judge(reads([100], [0])) == (1, 0)


def test_change_is_against_the_previous_frame_not_the_first():
    # +61 then 0: the second read is static
    assert motion.judge(reads([61, 0], [1, 0])) == (0, 0)
    assert motion.judge(reads([61, 0], [1, 1])) == (0, 1)


def test_record_order_does_not_matter():
    records = reads([61, -9, 0], [1, 0, 1])
    assert motion.judge(list(reversed(records))) == motion.judge(records) == (0, 1)


def test_unjudged_reads_do_not_count():
    records = reads([61], [0])
    records[1] = (1, 0, *records[1][2:])
    records.append((2, 1, records[1][2], records[1][2], 0))
    assert motion.judge(records) == (0, 0)


def test_change_between_bounds_voids_the_run():
    with pytest.raises(RecordError, match="between"):
        motion.judge(reads([30], [1]))


def test_missing_previous_frame_fails():
    records = reads([0, 0], [0, 0])
    del records[1]
    with pytest.raises(RecordError, match="was not recorded"):
        motion.judge(records)


def test_duplicate_frame_fails():
    records = reads([0], [0])
    records.append(records[-1])
    with pytest.raises(RecordError, match="twice"):
        motion.judge(records)


def test_flag_must_be_binary():
    records = reads([0], [0])
    records[1] = (*records[1][:4], 0.5)
    with pytest.raises(RecordError, match="0 or 1"):
        motion.judge(records)


def test_nothing_judged_fails():
    with pytest.raises(RecordError, match="no read is judged"):
        motion.judge([(0, 0, BASE, BASE, 0)])


def test_short_record_line_fails(tmp_path):
    from records import read_records
    log = tmp_path / "run.log"
    log.write_text("motion_read 1 1 0.5 0.5\n")
    with pytest.raises(RecordError, match="has 4 values"):
        read_records(log, "motion_read", 5)


# ---- margins at the decision ---------------------------------------------------------


def margin_records(pairs):
    """(above, below) in mV for frames 1, 2, ..."""
    return [(frame, above, below) for frame, (above, below) in enumerate(pairs, 1)]


def test_margins_known_answer():
    records = reads([61, 0, -61, 9], [1, 0, 1, 0])
    # +61: 40 mV over VTH_HI; 0: 50 and 60 mV inside; -61: 30 mV under VTH_LO; 9: 20 and 90 mV inside
    pairs = [(40, -180), (-50, -60), (-170, 30), (-20, -90)]
    assert motion.margins(records, margin_records(pairs)) == ((3, 30), (4, 20))


def test_margins_are_millivolts_and_signed():
    records = reads([61, 0], [0, 1])
    # a must-flag read inside the window and a clear read outside it give negative margins
    assert motion.margins(records, margin_records([(-10, -120), (5, -140)])) == ((1, -10), (2, -5))


def test_margin_picks_the_worst_in_either_order():
    records = reads([61, 61, 0, 0], [1, 1, 0, 0])
    pairs = [(40, -100), (25, -100), (-30, -40), (-50, -45)]
    assert motion.margins(records, margin_records(pairs)) == ((2, 25), (3, 30))
    swapped = [pairs[1], pairs[0], pairs[3], pairs[2]]
    assert motion.margins(records, margin_records(swapped)) == ((1, 25), (4, 30))


def test_margin_of_a_judged_read_missing_fails():
    records = reads([61, 0], [1, 0])
    with pytest.raises(RecordError, match="no margin record"):
        motion.margins(records, margin_records([(40, -100)]))


def test_margin_recorded_twice_fails():
    records = reads([61], [1])
    with pytest.raises(RecordError, match="twice"):
        motion.margins(records, [(1, 40, -100), (1, 41, -100)])


def test_main_prints_margins(tmp_path, monkeypatch, capsys):
    lines = [f"motion_read {' '.join(str(value) for value in record)}" for record in reads([61, 0], [1, 0])]
    lines += ["motion_margin 1 40 -180", "motion_margin 2 -50 -60"]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    motion.main()
    out = capsys.readouterr().out
    assert "margin_set_mv = 40.00" in out
    assert "margin_clear_mv = 50.00" in out


def test_main_without_margins_fails(tmp_path, monkeypatch):
    lines = [f"motion_read {' '.join(str(value) for value in record)}" for record in reads([61, 0], [1, 0])]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(RecordError, match="motion_margin"):
        motion.main()
