#!/bin/sh
# Logic bench and reset test
set -u
cd "$(dirname "$0")/.." || exit 1

work="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$work" || exit 1
status=0

# Check the tools
for tool in iverilog vvp python3; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "run_logic: $tool not found" >&2
        exit 1
    fi
done
if [ ! -x build/bin/logic_bench ]; then
    echo "run_logic: build/bin/logic_bench missing, run make first" >&2
    exit 1
fi

# Build the reset test; Icarus takes the bound table as functions
echo "run_logic: building the Icarus reset test" >&2
python3 tb/bounds_functions.py rtl/pll_bounds.svh "$work/pll_bounds_functions.svh" >&2 || exit 1
iverilog -g2012 -DPLL_BOUNDS_FUNCTIONS -I"$work" -Irtl -o "$work/reset_test" tb/reset_test.sv rtl/*.sv \
    >"$work/iverilog.log" 2>&1
compiled=$?
grep -v "sorry: constant selects in always_\* processes" "$work/iverilog.log" >&2
if [ $compiled -ne 0 ]; then
    echo "run_logic: iverilog failed" >&2
    exit 1
fi

# Run it
echo "run_logic: running the reset test" >&2
vvp -n "$work/reset_test" >"$work/reset_test.log" 2>&1 || status=1
grep "^reset_test:" "$work/reset_test.log" >&2
unknowns=$(sed -n 's/^reset_unknowns = \([0-9][0-9]*\)$/\1/p' "$work/reset_test.log")
if [ -z "$unknowns" ]; then
    echo "run_logic: the reset test printed no count" >&2
    exit 1
fi
echo "reset_unknowns = $unknowns"

# Run the self-checking bench around the loop model
echo "run_logic: running the logic bench" >&2
build/bin/logic_bench >"$work/logic_bench.out" || status=1
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/logic_bench.out")
if [ -z "$failures" ]; then
    echo "run_logic: the logic bench printed no count" >&2
    exit 1
fi
echo "failures = $failures"
exit $status
