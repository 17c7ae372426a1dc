#!/bin/sh
# Bound table converter tests
set -u
cd "$(dirname "$0")/.." || exit 1
work=build/logic/test_bounds
mkdir -p "$work" || exit 1
failed=0

# Compile a table through the converter and print the entry (zeta, class)
read_entry() {
    cat >"$work/probe.sv" <<PROBE
module probe;
\`include "pll_bounds_functions.svh"
    initial begin
        \$display("%0d %0d %0d %0d", bound_icp16_min($1, $2), bound_icp16_max($1, $2),
                  bound_gain_min($1, $2), bound_gain_max($1, $2));
        \$finish;
    end
endmodule
PROBE
    iverilog -g2012 -I"$work" -o "$work/probe" "$work/probe.sv" && vvp -n "$work/probe" | head -1
}

# Print the first search step of icp16 and gain
read_step() {
    cat >"$work/probe.sv" <<PROBE
module probe;
\`include "pll_bounds_functions.svh"
    initial begin
        \$display("%0d %0d", search_step_reset(0), search_step_reset(1));
        \$finish;
    end
endmodule
PROBE
    iverilog -g2012 -I"$work" -o "$work/probe" "$work/probe.sv" && vvp -n "$work/probe" | head -1
}

# Print the pump scale at N = 8, 10, 12, 14 and one index past them
read_scale() {
    cat >"$work/probe.sv" <<PROBE
module probe;
\`include "pll_bounds_functions.svh"
    initial begin
        \$display("%0d %0d %0d %0d %0d", pump_scale_reset(0), pump_scale_reset(1), pump_scale_reset(2),
                  pump_scale_reset(3), pump_scale_reset(4));
        \$finish;
    end
endmodule
PROBE
    iverilog -g2012 -I"$work" -o "$work/probe" "$work/probe.sv" && vvp -n "$work/probe" | head -1
}

expect() {
    if [ "$2" = "$3" ]; then
        echo "test_bounds_functions: pass $1"
    else
        echo "test_bounds_functions: FAIL $1 (got '$2', expected '$3')"
        failed=1
    fi
}

echo "test_bounds_functions: known table"
if python3 tb/bounds_functions.py tests/cases/logic_bounds_good.svh "$work/pll_bounds_functions.svh" >/dev/null; then
    expect "first entry" "$(read_entry 0 0)" "1 240 20 200"
    expect "zeta 1, class 2" "$(read_entry 1 2)" "7 246 26 206"
    expect "zeta 2, class 1" "$(read_entry 2 1)" "10 249 29 209"
    expect "last entry" "$(read_entry 3 3)" "16 255 35 215"
    expect "pump scale" "$(read_scale)" "130 135 131 129 128"
    expect "search step" "$(read_step)" "3 17"
else
    expect "known table converts" "error" "converted"
fi

for case in short wide missing noscale zeroscale nostep widestep zerostep; do
    echo "test_bounds_functions: $case table must be refused"
    if python3 tb/bounds_functions.py "tests/cases/logic_bounds_$case.svh" "$work/refused.svh" 2>/dev/null; then
        expect "$case table refused" "converted" "refused"
    else
        expect "$case table refused" "refused" "refused"
    fi
done
exit $failed
