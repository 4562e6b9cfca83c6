#!/usr/bin/env bash
# =============================================================================
# crossings.sh: block benches and the row at the corner crossings
# =============================================================================
# Usage: benches/review/crossings.sh [BENCH ...]; logs in build/review/crossings.
set -u
cd "$(dirname "$0")/../.."

corners="ss_cold_hv ff_hot_lv ss_hot ff_cold ff_rc_high ss_rc_low"
benches=${*:-"front_bias chain_ota ota_loop logic_window strongarm_offset logic_seq chain_sh front_read row"}
out=build/review/crossings
mkdir -p "$out"

status=0
for bench in $benches; do
    # chain_sh and front_hold read device figures, so they run on the schematic
    case "$bench" in chain_sh|front_hold) flags="--schematic" ;; *) flags="" ;; esac
    for corner in $corners; do
        signoff sim signoff/dev_crossings.toml "$bench" --corner "$corner" --samples 0 $flags \
            --out "$out/$bench.$corner" > "$out/$bench.$corner.log" 2>&1 || status=1
        tail -n 3 "$out/$bench.$corner.log" | head -n 1
    done
done
exit $status
