#!/usr/bin/env bash
# Plots for the documents
set -euo pipefail

# Find the tt runs of make ring and make lock, or those named in RING_RUN and LOOP_RUN
root=$(cd "$(dirname "$0")/../.." && pwd)
ring=${RING_RUN:-$root/build/signoff/pll.sim.ring/spec/ring/tt}
loop=${LOOP_RUN:-$root/build/signoff/pll.sim.loop/spec/loop/tt}

# Check the inputs
for file in "$ring/tuning.csv" "$loop/phase_error.csv"; do
  [ -s "$file" ] || { echo "make_plots: missing $file (run make ring and make lock first)" >&2; exit 1; }
done

# Draw the tuning curves
echo "make_plots: doc/tuning_tt.png" >&2
gnuplot <<PLOT
set terminal pngcairo size 720,480 font ",10"
set output "$root/doc/tuning_tt.png"
set datafile separator ","
set title "Ring tuning at tt, vctrl at vref, gain code 128 (schematic, ring bench)"
set xlabel "offset code"
set ylabel "frequency (GHz)"
set key left top font ",7"
set grid
plot for [band=0:15] "$ring/tuning.csv" using (\$1==band && \$3==0 ? \$2 : 1/0):4 with linespoints title sprintf("band %d", band)
PLOT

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
