#!/usr/bin/env bash
# Tuning curve plot
set -euo pipefail

# Read CSV CORNER RUN_NAME [PNG], or --check CSV to check the table alone
root=$(cd "$(dirname "$0")/../.." && pwd)
check_only=0
if [ "${1:-}" = --check ]; then
  check_only=1
  shift
  set -- "${1:-}" none none
fi
[ $# -eq 3 ] || [ $# -eq 4 ] || { echo "usage: plot_tuning.sh TUNING_CSV CORNER RUN_NAME [PNG] | --check TUNING_CSV" >&2; exit 2; }
table=$1
corner=$2
run=$3
output=${4:-$root/doc/tuning_$corner.png}

# Check the table: a header and 16 bands of five offsets, every frequency positive
[ -s "$table" ] || { echo "plot_tuning: missing $table" >&2; exit 1; }
[ "$(head -n 1 "$table")" = "band,offset,frequency_ghz" ] || { echo "plot_tuning: unexpected header in $table" >&2; exit 1; }
awk -F, 'NR > 1 { rows++; count[$1]++
                 if (NF != 3 || $1 !~ /^[0-9]+$/ || $2 !~ /^[0-9]+$/) bad++
                 else if ($3 !~ /^[0-9]*[.]?[0-9]+([eE][-+]?[0-9]+)?$/ || $3 + 0 <= 0) bad++ }
         END { n = 0; for (band in count) { n++; if (count[band] != 5) bad++ }
               exit !(rows == 80 && n == 16 && bad == 0) }' "$table" \
  || { echo "plot_tuning: $table does not hold 16 bands of five positive frequencies" >&2; exit 1; }
if [ "$check_only" = 1 ]; then
  echo "plot_tuning: $table holds 16 bands of five offsets" >&2
  exit 0
fi

# Draw every band against the offset code
echo "plot_tuning: $output from $run" >&2
gnuplot <<PLOT
set terminal pngcairo size 720,480 font ",10"
set output "$output"
set datafile separator ","
set title "Ring tuning at $corner, vctrl at vref, gain code 128 (schematic, run $run)"
set xlabel "offset code"
set ylabel "frequency (GHz)"
set xrange [0:255]
set key outside right top font ",7"
set grid
plot for [band=0:15] "$table" using (\$1==band ? \$2 : 1/0):3 with linespoints pointsize 0.5 title sprintf("band %d", band)
PLOT
