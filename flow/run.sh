#!/usr/bin/env bash
# =============================================================================
# run.sh: stock OpenROAD flow of the sequencer, and its figures
# =============================================================================
#
# Usage: flow/run.sh    (from anywhere; works in build/flow/seq)
# Prints slack_slow_ns, slack_fast_ns, violations and area_um2. Exits non-zero
# when the flow fails or a report is missing or cannot be read.

set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow/seq
cores=2

fail() {
    echo "flow/run.sh: $*" >&2
    exit 1
}

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME holds no ORFS Makefile"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"

rm -rf "$work"
mkdir -p "$work"

# ---- per-corner slack hook ---------------------------------------------------
# The final report times both corners in one session but prints only the worst
# of the two, so this hook, run inside that step, adds each corner's own.
cat > "$work/corner_slack.tcl" <<'EOF'
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner {slow fast} {
    foreach {check delay} {setup max hold min} {
        set worst ""
        foreach path [find_timing_paths -corner $corner -path_delay $delay \
                          -group_path_count 1 -sort_by_slack] {
            set slack [get_property $path slack]
            if {$worst eq "" || $slack < $worst} {
                set worst $slack
            }
        }
        if {$worst eq ""} {
            error "no $check path at the $corner corner"
        }
        puts $report [format "%-5s %-5s %.4f" $corner $check $worst]
    }
}
close $report
EOF

# ---- flow --------------------------------------------------------------------
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" -C "$root" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES="$cores" \
        POST_FINAL_REPORT_TCL="$work/corner_slack.tcl" \
        finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the flow failed, see $work/flow.log"
fi
echo "flow wall time: $(( $(date +%s) - start )) s"

reports=$work/reports/sky130hd/seq/base
logs=$work/logs/sky130hd/seq/base

# ---- figures -----------------------------------------------------------------
python3 - "$reports" "$logs" <<'EOF' || fail "a report is missing or cannot be read"
import json
import pathlib
import re
import sys

reports, logs = (pathlib.Path(p) for p in sys.argv[1:3])
figures = {}

# Derated slack, each corner's worst of setup and hold
slack = {}
for line in (reports / "6_corner_slack.rpt").read_text().splitlines():
    corner, check, value = line.split()
    slack[corner, check] = float(value)
for corner in ("slow", "fast"):
    worst = min(slack[corner, "setup"], slack[corner, "hold"])
    figures[f"slack_{corner}_ns"] = f"{worst:.4f}"

# Routing violations: the router's count must agree with its report
route = json.loads((logs / "5_2_route.json").read_text())
count = int(route["detailedroute__route__drc_errors"])
listed = len(re.findall(r"violation type:", (reports / "5_route_drc.rpt").read_text()))
if count != listed:
    sys.exit(f"router counts {count} violations, its report lists {listed}")
figures["violations"] = str(count)

# Area
final = json.loads((logs / "6_report.json").read_text())
figures["area_um2"] = f"{float(final['finish__design__core__area']):.1f}"
figures["cell_area_um2"] = f"{float(final['finish__design__instance__area__stdcell']):.1f}"
figures["die_area_um2"] = f"{float(final['finish__design__die__area']):.1f}"

# Printed only once every report has been read
for name, value in figures.items():
    print(f"{name} = {value}")
EOF
