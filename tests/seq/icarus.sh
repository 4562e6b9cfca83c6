#!/usr/bin/env bash
# =============================================================================
# icarus.sh: build and run one sequencer testbench
# =============================================================================
#
# Usage: tests/seq/icarus.sh BENCH FIGURE [SEQ_SV]
#   tests/seq/icarus.sh seq_bench_tb failures
#   tests/seq/icarus.sh seq_reset_tb unknown_outputs
# Builds BENCH.sv with SEQ_SV (default rtl/seq.sv) and runs it in SIGNOFF_DIR,
# or in a temporary folder outside signoff. Exits non-zero when the build or
# the run fails or the last line printed is not `FIGURE = N`; the figure is
# the verdict.

set -uo pipefail

if [ $# -lt 2 ]; then
    echo "usage: $0 BENCH FIGURE [SEQ_SV]" >&2
    exit 2
fi

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
bench=$1
figure=$2
seq_sv=${3:-$root/rtl/seq.sv}

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null 2>&1 || { echo "icarus.sh: $tool is not installed" >&2; exit 2; }
done
[ -f "$here/$bench.sv" ] || { echo "icarus.sh: no testbench $here/$bench.sv" >&2; exit 2; }

if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR
    mkdir -p "$work" || exit 2
else
    work=$(mktemp -d "${TMPDIR:-/tmp}/$bench.XXXXXX") || exit 2
    trap 'rm -rf "$work"' EXIT
fi

# Build
if ! iverilog -g2012 -Wall -Wno-timescale -I "$here" -o "$work/$bench.vvp" "$here/$bench.sv" "$seq_sv"; then
    echo "icarus.sh: build of $bench failed" >&2
    exit 2
fi

# Run
if ! vvp -n "$work/$bench.vvp" | tee "$work/$bench.log"; then
    echo "icarus.sh: run of $bench failed" >&2
    exit 3
fi

# Verdict line
if ! tail -n 1 "$work/$bench.log" | grep -Eq "^$figure = [0-9]+$"; then
    echo "icarus.sh: $bench did not end with '$figure = N'" >&2
    exit 4
fi
exit 0
