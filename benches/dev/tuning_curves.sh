#!/usr/bin/env bash
# Ring tuning curves at one corner
set -euo pipefail

# Read CORNER [RUNDIR] [JOBS]
root=$(cd "$(dirname "$0")/../.." && pwd)
corner=${1:-tt}
rundir=${2:-$root/build/tuning-$corner}
jobs=${3:-2}
[ -x "$root/build/bin/pllbench" ] || { echo "tuning_curves: build/bin/pllbench is missing (run make all first)" >&2; exit 1; }
command -v gnuplot >/dev/null || { echo "tuning_curves: gnuplot is not on PATH" >&2; exit 1; }

# Pick the corner, as the sign-off's corners set it
case $corner in
  tt) model=7nm_TT.pm; vdd=0.70;  temp=25;  res=1.0; cap=1.0 ;;
  ss) model=7nm_SS.pm; vdd=0.665; temp=125; res=1.2; cap=1.2 ;;
  ff) model=7nm_FF.pm; vdd=0.735; temp=-40; res=0.8; cap=0.8 ;;
  *) echo "tuning_curves: unknown corner '$corner' (tt, ss or ff)" >&2; exit 2 ;;
esac

# Write the header and the ring bench's cells
rm -rf "$rundir"
mkdir -p "$rundir"
rundir=$(cd "$rundir" && pwd)
{
  echo "* $corner"
  echo ".include $PDK_ROOT/asap7/models/ngspice/$model"
  echo ".option seed=1"
  echo ".temp $temp"
  echo ".param vdd=$vdd res_scale=$res cap_scale=$cap wire_scale=1.0 vth_sigma=0.015"
} > "$rundir/header.spice"
for cell in bias vi_converter ring restore_buffer output_buffer; do
  cat "$root/circuits/$cell.sp"
done > "$rundir/cells.spice"

# Run the oscillator at every band and offset
echo "tuning_curves: 80 oscillator runs at $corner in $rundir, $jobs at a time" >&2
cd "$root"
SIGNOFF_DIR=$rundir SIGNOFF_HEADER=$rundir/header.spice SIGNOFF_NETLIST=$rundir/cells.spice \
  SIGNOFF_CORNER=$corner SIGNOFF_VDD=$vdd SIGNOFF_TEMP=$temp SIGNOFF_WIRE_SCALE=1.0 PLLBENCH_JOBS=$jobs \
  build/bin/pllbench tuning | tee "$rundir/figures.txt"

# Draw the curves
doc/plots/plot_tuning.sh "$rundir/tuning_curves.csv" "$corner" "$(basename "$rundir")"
