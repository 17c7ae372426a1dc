#!/usr/bin/env bash
# Behavioural loop runner
set -euo pipefail

# Read ring|loop CORNER [BLOCK ...], the blocks to run on transistors

bench=$1
corner=$2
shift 2
root=$(cd "$(dirname "$0")/../.." && pwd)
tag=$(printf '%s' "$bench-$corner${*:+-}$*" | tr ' ' '+')
dir=$root/build/behavioural/$tag
rm -rf "$dir"
mkdir -p "$dir"

# Pick the corner
case $corner in
  tt) model=7nm_TT.pm; vdd=0.70;  temp=25;  scale=1.0 ;;
  ss) model=7nm_SS.pm; vdd=0.665; temp=125; scale=1.2 ;;
  ff) model=7nm_FF.pm; vdd=0.735; temp=-40; scale=0.8 ;;
  *) echo "run.sh: unknown corner '$corner'" >&2; exit 2 ;;
esac
cat > "$dir/header.spice" <<HEADER
* $corner
.include $PDK_ROOT/asap7/models/ngspice/$model
.temp $temp
.param vdd=$vdd res_scale=$scale cap_scale=$scale wire_scale=1.0 vth_sigma=0.015
HEADER

# Drop the swapped blocks from the behavioural set, add their circuits
awk -v drop=" $* " '
  /^\.subckt / { skip = index(drop, " " $2 " ") > 0 }
  !skip { print }
  /^\.ends/ { skip = 0 }
' "$root/benches/behavioural/models.sp" > "$dir/cells.spice"
for block in "$@"; do
  cat "$root/circuits/$block.sp" >> "$dir/cells.spice"
done

# Run the bench as the sign-off command would
echo "run.sh: $bench at $corner, transistor blocks: ${*:-none}" >&2
cd "$root"
SIGNOFF_DIR=$dir SIGNOFF_HEADER=$dir/header.spice SIGNOFF_NETLIST=$dir/cells.spice \
SIGNOFF_CORNER=$corner SIGNOFF_VDD=$vdd SIGNOFF_TEMP=$temp SIGNOFF_WIRE_SCALE=1.0 \
SIGNOFF_RES_SCALE=$scale SIGNOFF_CAP_SCALE=$scale \
  "$root/build/bin/pllbench" "$bench"
