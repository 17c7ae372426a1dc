#!/bin/sh
# Stock flow of pll_ctrl
set -u
cd "$(dirname "$0")/.." || exit 1
root=$(pwd)

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Check the tools
for tool in make yosys openroad python3; do
    command -v "$tool" >/dev/null 2>&1 || fail "$tool not found"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the flow's Makefile"

# Start from an empty work folder outside the sources
work="${SIGNOFF_DIR:-build/flow}"
mkdir -p "$work" || fail "cannot make $work"
work=$(cd "$work" && pwd)
rm -rf "$work/orfs"
flow_make() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work/orfs" NUM_CORES="${FLOW_CORES:-$(nproc)}" "$@"
}
results="$work/orfs/results/asap7/pll_ctrl/base"
logs="$work/orfs/logs/asap7/pll_ctrl/base"

# Run the flow to the final database
echo "flow: running the stock flow in $work (log flow.log)" >&2
if ! flow_make finish >"$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log" >&2
    fail "the stock flow failed"
fi
for file in 6_final.odb 6_final.spef; do
    [ -s "$results/$file" ] || fail "the flow wrote no $file"
done

# Time the routed design at each corner alone
for corner in slow fast; do
    echo "flow: timing 6_final.odb at the $corner corner" >&2
    variable=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
    libraries=$(flow_make --no-print-directory "print-$variable" 2>/dev/null | sed -n "s/^$variable: //p")
    [ -n "$libraries" ] || fail "no Liberty files for the $corner corner"
    FLOW_TIMING_LIBS="$libraries" FLOW_TIMING_CORNER="$corner" FLOW_RESULTS="$results" FLOW_SDC="$root/flow/pll_ctrl.sdc" \
        openroad -exit -no_init -threads 1 "$root/flow/timing.tcl" >"$work/timing_$corner.log" 2>&1 ||
        fail "openroad failed timing the $corner corner (timing_$corner.log)"
done

# Print the figures
python3 flow/flow_figures.py --route-log "$logs/5_2_route.log" \
    --timing "slow=$work/timing_slow.log" --timing "fast=$work/timing_fast.log" || fail "figures missing"

# Add the CPU time of every step; times must run in this shell, not in a pipe
times >"$work/times.txt" || fail "cannot read the CPU time"
awk 'NR == 2 {
    for (i = 1; i <= 2; i++) {
        if (!match($i, /^[0-9]+m[0-9.]+s$/)) exit 1
        split($i, part, "m")
        total += part[1] * 60 + part[2]
    }
    read = 1
}
END {
    if (!read) exit 1
    printf "cpu_s = %.1f\n", total
}' "$work/times.txt" || fail "cannot read the CPU time"
