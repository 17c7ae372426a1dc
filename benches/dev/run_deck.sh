#!/usr/bin/env bash
# Block deck runner
set -euo pipefail

# Read DECK [CORNER] [RUNDIR] [name=value ...]

deck=$1
corner=${2:-tt}
root=$(cd "$(dirname "$0")/../.." && pwd)
name=$(basename "$deck" .sp)
rundir=${3:-$root/build/dev/$name-$corner}
shift $(( $# < 3 ? $# : 3 ))

# Pick the corner
case $corner in
  tt) model=7nm_TT.pm; vdd=0.70;  temp=25;  res=1.0; cap=1.0 ;;
  ss) model=7nm_SS.pm; vdd=0.665; temp=125; res=1.2; cap=1.2 ;;
  ff) model=7nm_FF.pm; vdd=0.735; temp=-40; res=0.8; cap=0.8 ;;
  *) echo "run_deck: unknown corner '$corner' (tt, ss or ff)" >&2; exit 2 ;;
esac
wire=1.0
overrides=()
for arg in "$@"; do
  case $arg in
    vdd=*) vdd=${arg#vdd=} ;;
    temp=*) temp=${arg#temp=} ;;
    wire_scale=*) wire=${arg#wire_scale=} ;;
    res_scale=*) res=${arg#res_scale=} ;;
    cap_scale=*) cap=${arg#cap_scale=} ;;
    *=*) overrides+=(".param $arg") ;;
    *) echo "run_deck: expected name=value, got '$arg'" >&2; exit 2 ;;
  esac
done

# Write the run folder
mkdir -p "$rundir"
cat > "$rundir/.spiceinit" <<INIT
set num_threads=1
set ngbehavior=hsa
osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
INIT
{
  echo "* $corner"
  echo ".include $PDK_ROOT/asap7/models/ngspice/$model"
  echo ".temp $temp"
  echo ".param vdd=$vdd res_scale=$res cap_scale=$cap wire_scale=$wire vth_sigma=0.015"
} > "$rundir/header.spice"
cat /dev/null "$root"/circuits/*.sp > "$rundir/cells.spice" 2>/dev/null || true
# Put overrides after the deck's own parameters, since the last one wins
{
  head -n 1 "$deck"
  echo ".include header.spice"
  echo ".include cells.spice"
  tail -n +2 "$deck" | grep -viE '^\.end[[:space:]]*$'
  for line in "${overrides[@]:-}"; do [ -n "$line" ] && echo "$line"; done
  echo ".end"
} > "$rundir/deck.sp"

# Run ngspice
echo "run_deck: $name at $corner in $rundir" >&2
cd "$rundir"
ngspice -b deck.sp > run.log 2>&1 || { tail -n 30 run.log >&2; echo "run_deck: ngspice failed" >&2; exit 1; }

# Fail on an error, an abort, a stalled step, a failed measure or a fallback
# operating point. A gmin or source stepping note on the way to a converged
# operating point is ngspice's normal help and does not fail.
failure="error|aborted|timestep too small|^ *meas.* failed!|transient op|= *-?nan|= *-?inf"
if grep -qiE "$failure" run.log; then
  grep -iE "$failure" run.log | head -n 5 >&2
  echo "run_deck: $name failed at $corner (see $rundir/run.log)" >&2
  exit 1
fi
figures=$(grep -E "^[A-Za-z_][A-Za-z0-9_]* += +[-+0-9.]+(e[-+]?[0-9]+)? *$" run.log || true)
[ -n "$figures" ] || { echo "run_deck: $name printed no figure" >&2; exit 1; }
echo "$figures"
