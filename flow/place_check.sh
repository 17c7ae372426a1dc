#!/bin/sh
# Placement check of the stock flow
set -u
cd "$(dirname "$0")/.." || exit 1
root=$(pwd)

fail() {
    echo "place_check: $*"
    exit 1
}

# Check the tools
for tool in make yosys openroad; do
    command -v "$tool" >/dev/null 2>&1 || fail "$tool not found"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the flow's Makefile"

# Start from an empty work folder outside the sources
work=build/flow_place
rm -rf "$work"
mkdir -p "$work" || fail "cannot make $work"
work=$(cd "$work" && pwd)

# Run the flow to the end of placement
echo "place_check: running the stock flow to placement in $work (log flow.log)"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work/orfs" \
    NUM_CORES="${FLOW_CORES:-$(nproc)}" place >"$work/flow.log" 2>&1; then
    grep -h 'ERROR' "$work/flow.log" | head -n 3
    fail "the flow stopped before its placement was written"
fi
[ -s "$work/orfs/results/asap7/pll_ctrl/base/3_place.odb" ] || fail "the flow stopped before its placement was written"
echo "place_check: placement written"
