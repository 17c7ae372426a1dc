#!/bin/sh
# Wire load check tests
set -u
script=benches/dev/wire_loads.py
cases=tests/cases
failures=0

# Run one case and compare the exit status and the expected lines
expect() {
    name=$1
    status=$2
    shift 2
    echo "case $name"
    output=$(python3 "$script" "$cases/$name" 2>&1)
    actual=$?
    if [ "$actual" -ne "$status" ]; then
        echo "  FAIL: exit status $actual, expected $status"
        echo "$output" | sed 's/^/    /'
        failures=$((failures + 1))
        return
    fi
    for line in "$@"; do
        if ! printf '%s\n' "$output" | grep -qxF -- "$line"; then
            echo "  FAIL: no line '$line'"
            echo "$output" | sed 's/^/    /'
            failures=$((failures + 1))
            return
        fi
    done
    echo "  ok"
}

# Check loaded, missing and doubled nets
expect wire_loads_good.sp 0 "  every local net carries one wire load"
expect wire_loads_missing.sp 1 "  missing load in top level: scaled sink" "  missing load in wire_buffer: inner"
expect wire_loads_doubled.sp 1 "  more than one load in top level: out (cout xinverter.cwire)"
expect wire_loads_block.sp 0 "  port without a load inside wire_block: in"

# Refuse netlists that cannot be read
expect wire_loads_garbled.sp 2
expect wire_loads_unknown.sp 2
expect wire_loads_undefined.sp 2
expect wire_loads_absent.sp 2

if [ "$failures" -ne 0 ]; then
    echo "$failures wire load cases failed"
    exit 1
fi
echo "all wire load cases passed"
