#!/usr/bin/env bash
# Tuning table check tests
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
plot=$root/doc/plots/plot_tuning.sh
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

# Expect the check to pass or fail on one table
expect() {
  local want=$1 name=$2 table=$3
  if "$plot" --check "$table" 2>/dev/null; then got=pass; else got=fail; fi
  if [ "$got" = "$want" ]; then
    echo "test_plot_tuning: $name: $got, as expected"
  else
    echo "test_plot_tuning: $name: $got, expected $want" >&2
    failures=$((failures + 1))
  fi
}

# Write 16 bands of five offsets, each band 9 % above the last
awk 'BEGIN { print "band,offset,frequency_ghz"
             for (band = 0; band < 16; band++) for (i = 0; i < 5; i++) {
               offset = (i == 4) ? 255 : 64 * i
               printf "%d,%d,%.4f\n", band, offset, 1.2 * 1.09 ^ band * (1 + offset / 1500) } }' > "$work/good.csv"
expect pass "whole table" "$work/good.csv"

# Drop one row, zero one frequency, flip one sign, garble the header, drop a band
head -n 80 "$work/good.csv" > "$work/short.csv"
expect fail "79 rows" "$work/short.csv"
sed '5s/,[0-9.]*$/,0/' "$work/good.csv" > "$work/zero.csv"
expect fail "a zero frequency" "$work/zero.csv"
sed '12s/,\([0-9.]*\)$/,-\1/' "$work/good.csv" > "$work/negative.csv"
expect fail "a negative frequency" "$work/negative.csv"
sed '1s/.*/band;offset;frequency_ghz/' "$work/good.csv" > "$work/header.csv"
expect fail "a garbled header" "$work/header.csv"
sed 's/^15,/14,/' "$work/good.csv" > "$work/bands.csv"
expect fail "15 bands" "$work/bands.csv"
sed '20s/,[0-9.]*$/,abc/' "$work/good.csv" > "$work/text.csv"
expect fail "a word for a frequency" "$work/text.csv"
expect fail "a missing table" "$work/missing.csv"
: > "$work/empty.csv"
expect fail "an empty table" "$work/empty.csv"

[ "$failures" = 0 ] || { echo "test_plot_tuning: $failures failed" >&2; exit 1; }
echo "test_plot_tuning: all passed"
