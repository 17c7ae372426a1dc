#!/usr/bin/env bash
# Plots for the documents
set -euo pipefail

# Find the tt run of make lock, or the one named in LOOP_RUN
root=$(cd "$(dirname "$0")/../.." && pwd)
loop=${LOOP_RUN:-$root/build/signoff/pll.sim.loop/spec/loop/tt}

# Check the input
[ -s "$loop/phase_error.csv" ] || { echo "make_plots: missing $loop/phase_error.csv (run make lock first)" >&2; exit 1; }

# Draw the lock transient
echo "make_plots: doc/lock_tt.png" >&2
gnuplot <<PLOT
set terminal pngcairo size 720,600 font ",10"
set output "$root/doc/lock_tt.png"
set multiplot layout 2,1 title "Loop settling at tt, N = 16, 4 GHz (schematic blocks, fitted oscillator, loop bench settling run)"
set grid
set datafile separator ","
set ylabel "PFD phase error (ps)"
unset xlabel
plot "$loop/phase_error.csv" using 1:2 every ::1 with linespoints pointsize 0.4 notitle
set xlabel "time (ns)"
set ylabel "vctrl, mean over the last reference period (V)"
plot "$loop/phase_error.csv" using 1:3 every ::1 with lines notitle
unset multiplot
PLOT
