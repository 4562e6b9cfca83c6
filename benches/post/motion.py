# =============================================================================
# motion.py: judges motion flags against each read's true change
# =============================================================================
"""Post script of motion.

Each 'motion_read FRAME JUDGED FRESH HELD FLAG' record is one read of the
pixel: its frame number, 1 where the read is a difference read that counts
(mask lifted, after a full hold), the fresh signal on the column line at the
end of S2 and the held value sampled at the end of S1 (volts), and the motion
flag the sequencer gave (0 or 1).

The true change of a read is this frame's fresh signal minus the previous
frame's. The held value is not used: a held value that drifted is exactly the
error that a false flag must show, so the judgement never trusts it.

Each 'motion_margin FRAME ABOVE BELOW' record gives VOUT over VTH_HI and
VTH_LO over VOUT at the decision, in millivolts. A read that must flag has
the larger of the two as its margin, one that must stay clear the smaller
one negated, so a positive margin is always a correct decision with room.
"""

try:
    from records import RecordError, main_guard, read_records, run_log
except ImportError:
    from .records import RecordError, main_guard, read_records, run_log

SET_MV = 60.0            # a change this large or larger must raise the flag
CLEAR_MV = 10.0          # a change this small or smaller must leave it clear


def frames(records):
    by_frame = {}
    for frame, judged, fresh, held, flag in records:
        if frame != int(frame) or frame < 0:
            raise RecordError(f"frame number {frame} is not a whole number")
        if judged not in (0, 1) or flag not in (0, 1):
            raise RecordError(f"frame {int(frame)}: judged and flag must be 0 or 1, not {judged:g} and {flag:g}")
        if int(frame) in by_frame:
            raise RecordError(f"frame {int(frame)} is recorded twice")
        by_frame[int(frame)] = (bool(judged), fresh, held, bool(flag))
    return by_frame


def true_changes(records):
    """(frame, true change in mV, flag) of every judged read, in frame order."""
    by_frame = frames(records)
    changes = []
    for frame in sorted(by_frame):
        judged, fresh, _, flag = by_frame[frame]
        if not judged:
            continue
        if frame - 1 not in by_frame:
            raise RecordError(f"frame {frame} is judged but frame {frame - 1} was not recorded")
        changes.append((frame, 1e3 * (fresh - by_frame[frame - 1][1]), flag))
    if not changes:
        raise RecordError("no read is judged")
    return changes


def judge(records):
    """Counts of missed and false flags. A judged read between the two bounds voids the run."""
    missed = false_flags = 0
    for frame, change, flag in true_changes(records):
        if abs(change) >= SET_MV:
            missed += not flag
        elif abs(change) <= CLEAR_MV:
            false_flags += flag
        else:
            raise RecordError(f"frame {frame}: true change {change:.2f} mV lies between {CLEAR_MV:g} and {SET_MV:g} mV, so the read tests nothing")
    return missed, false_flags


def margins(records, margin_records):
    """Worst margin in mV (frame, margin) of the reads that must flag and of those that must stay clear."""
    by_frame = {}
    for frame, above, below in margin_records:
        if frame != int(frame) or int(frame) in by_frame:
            raise RecordError(f"margin of frame {frame:g} is not a whole frame number or is recorded twice")
        by_frame[int(frame)] = (above, below)
    worst_set = worst_clear = None
    for frame, change, _ in true_changes(records):
        if frame not in by_frame:
            raise RecordError(f"frame {frame} is judged but has no margin record")
        above, below = by_frame[frame]
        if abs(change) >= SET_MV:
            margin = max(above, below)
            if worst_set is None or margin < worst_set[1]:
                worst_set = (frame, margin)
        elif abs(change) <= CLEAR_MV:
            margin = -max(above, below)
            if worst_clear is None or margin < worst_clear[1]:
                worst_clear = (frame, margin)
    return worst_set, worst_clear


def main():
    log = run_log()
    records = read_records(log, "motion_read", 5)
    for frame, change, flag in true_changes(records):
        print(f"motion frame {frame}: true change {change:+.2f} mV, flag {int(flag)}")
    missed, false_flags = judge(records)
    worst_set, worst_clear = margins(records, read_records(log, "motion_margin", 3))
    print(f"missed = {missed}")
    print(f"false_flags = {false_flags}")
    for name, worst in (("set", worst_set), ("clear", worst_clear)):
        if worst is None:
            raise RecordError(f"no judged read must {'flag' if name == 'set' else 'stay clear'}")
        print(f"worst {name} margin: frame {worst[0]}")
        print(f"margin_{name}_mv = {worst[1]:.2f}")


if __name__ == "__main__":
    main_guard(main)
