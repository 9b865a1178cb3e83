#!/bin/bash
# ==============================================================================
#  run.sh               the logic through the kit's OpenROAD flow
# ==============================================================================
# Usage: flow/run.sh [WORK]   (default build/flow, emptied first)
set -u -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")

fail() {
    echo "flow: ERROR $*" >&2
    exit 1
}

# Tools
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the OpenROAD flow"
for tool in openroad yosys make; do
    command -v $tool > /dev/null || fail "$tool not found"
done

# abc hangs where TERM is unset and TMPDIR is long.
export TMPDIR=/tmp
export TERM=${TERM:-xterm}

# Four threads route to the same layout as two in about half the wall time.
export NUM_CORES=${NUM_CORES:-4}

# Flow up to the final report
# The merged GDS is left out, because nothing here reads it.
rm -rf "$work"
mkdir -p "$work" || fail "cannot make $work"
make --no-print-directory -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_HOME="$FLOW_HOME" \
    "$work/logs/ihp-sg13g2/synth_logic/base/6_report.log" > "$work/flow.log" 2>&1 \
    || fail "flow stopped, see $work/flow.log"
