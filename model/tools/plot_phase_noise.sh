#!/usr/bin/env bash
# Phase noise by source at tt
set -euo pipefail

# Find the parameters that the model bench wrote at tt, or those named in
# PARAMETERS; RUN names their run in the plot
root=$(cd "$(dirname "$0")/../.." && pwd)
parameters=${PARAMETERS:-$root/build/signoff/model-tt/spec/model/tt/parameters.txt}
[ -s "$parameters" ] || { echo "plot_phase_noise: missing $parameters (run the model bench at tt first)" >&2; exit 1; }
[ $# -eq 3 ] || { echo "usage: plot_phase_noise.sh ZETA ICP16 GAIN" >&2; exit 2; }

# Tabulate the sources
table=$(mktemp)
trap 'rm -f "$table"' EXIT
echo "plot_phase_noise: tabulating $parameters at zeta $1, icp16 $2, gain $3" >&2
"$root/build/bin/pll_noise" "$parameters" "$1" "$2" "$3" > "$table"
title=$(sed -n 1p "$table" | sed 's/^# //')
jitter=$(sed -n 2p "$table" | sed 's/^# //')
run=${RUN:-$(sed -n 3p "$table" | sed "s/^# run //; s#$root/##g")}
free=$(sed -n 4p "$table" | sed 's/^# //')

# Draw it
echo "plot_phase_noise: doc/phase_noise_tt.png" >&2
gnuplot <<PLOT
set terminal pngcairo size 800,520 font ",10"
set output "$root/doc/phase_noise_tt.png"
set datafile separator ","
set title "Phase noise at 4 GHz by source, model estimate from .noise, the ISF and the bias sensitivity\n{/*0.8 $title}"
set label 1 "$jitter" at graph 0.02, graph 0.05 font ",8" noenhanced
set label 2 "parameters from $run" at graph 0.02, graph 0.13 font ",8" noenhanced
set label 3 "$free" at graph 0.02, graph 0.18 font ",8" noenhanced
set logscale x
set xlabel "offset frequency (Hz)"
set ylabel "L(f) (dBc/Hz)"
set yrange [-180:-60]
set grid
set key right top
plot "$table" every ::1 using 1:7 with lines dashtype 2 title "ring, free-running", \
     "" every ::1 using 1:10 with lines title "ring, shared bias (V-to-I and bias block)", \
     "" every ::1 using 1:11 with lines title "ring, stage nodes", \
     "" every ::1 using 1:3 with lines title "pump", \
     "" every ::1 using 1:4 with lines title "loop resistor", \
     "" every ::1 using 1:5 with lines title "reference path", \
     "" every ::1 using 1:6 with lines linewidth 2 title "total"
PLOT
