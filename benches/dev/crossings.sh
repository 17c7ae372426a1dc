#!/usr/bin/env bash
# Block benches at the corner crossings
set -uo pipefail

# Read the output folder, the number of runs side by side, and optionally
# the names of the runs to make (e.g. pfd-ss-cold), all of them by default
root=$(cd "$(dirname "$0")/../.." && pwd)
out=${1:-$root/build/crossings}
jobs=${2:-2}
shift $(( $# < 2 ? $# : 2 ))
only=("$@")
case $jobs in
  1|2) ;;
  *) echo "crossings: run 1 or 2 benches at a time, not '$jobs'" >&2; exit 2 ;;
esac
mkdir -p "$out"
out=$(cd "$out" && pwd)
cd "$root"
[ -x build/bin/pllbench ] || { echo "crossings: build/bin/pllbench is missing (run make all first)" >&2; exit 1; }

# Crossings the specification's ranges allow. For the command benches the
# supply and temperature crossings pin R and C at the corner's own values,
# because otherwise the passive rows' own settings would add two more ring
# runs to each.
crossings=(ss-cold ff-hot ss-rc08 ff-rc12)
declare -A corner supply_temperature passives
corner[ss-cold]=ss; supply_temperature[ss-cold]="vdd=0.665 temp=-40"; passives[ss-cold]="res_scale=1.2 cap_scale=1.2"
corner[ff-hot]=ff;  supply_temperature[ff-hot]="vdd=0.665 temp=125";  passives[ff-hot]="res_scale=0.8 cap_scale=0.8"
corner[ss-rc08]=ss; supply_temperature[ss-rc08]="";                   passives[ss-rc08]="res_scale=0.8 cap_scale=0.8"
corner[ff-rc12]=ff; supply_temperature[ff-rc12]="";                   passives[ff-rc12]="res_scale=1.2 cap_scale=1.2"

# The sign-off refuses an --at setting that a bench deck never names, so each
# deck bench gets the settings its deck uses. The pfd deck and circuit hold
# no resistor or capacitor, so the passive crossings do not apply to it. The
# sample delay deck names neither res_scale nor cap_scale although its
# circuit does, so its passive crossings run through run_deck.sh.
command_benches=(ring comparator)
deck_benches=(filter sample_delay pfd)
declare -A deck_file
deck_file[filter]=loop_filter; deck_file[sample_delay]=sample_delay; deck_file[pfd]=pfd

# Block decks of the blocks that only the loop, mismatch and model benches
# hold, with the settings each deck needs. The counter steps sel from 3 to 4,
# so that its ratio steps from 7 to 8 at the top ring frequency.
blocks=(charge_pump unlock_detector div2_tspc div_counter phase_sampler tile_gate)
declare -A block_settings
block_settings[charge_pump]=""
block_settings[unlock_detector]=""
block_settings[div2_tspc]="fin_ghz=4"
block_settings[div_counter]="sel=3 fin_ghz=4"
block_settings[tile_gate]=""

# The phase sampler deck's default clock sits on a p0 edge, so it runs at the
# middle of each of the six phase states (clock delay in ps)
sampler_positions=(21 63 104 146 188 229)

# Run one task into its own folder and log, and keep its exit status
run_task() {
  local name=$1; shift
  local folder=$out/xing-$name
  rm -rf "$folder"
  echo "crossings: starting $name"
  "$@" > "$folder.log" 2>&1
  local status=$?
  echo "$status" > "$folder.status"
  if [ "$status" = 0 ]; then echo "crossings: $name done"; else echo "crossings: $name failed or missed a row ($status, see $folder.log)"; fi
}

# List the tasks
tasks=()
add_signoff() {
  local name=$1 bench=$2 crossing=$3; shift 3
  local ats=()
  for setting in "$@"; do ats+=(--at "$setting"); done
  tasks+=("$name|signoff sim signoff/pll.toml $bench --corner ${corner[$crossing]} ${ats[*]} -j 1 --out $out/xing-$name")
}
add_deck() {
  local name=$1 deck=$2 crossing=$3; shift 3
  tasks+=("$name|benches/dev/run_deck.sh benches/$deck.sp ${corner[$crossing]} $out/xing-$name wire_scale=1.0 $*")
}
for bench in "${command_benches[@]}"; do
  for crossing in "${crossings[@]}"; do
    add_signoff "$bench-$crossing" "$bench" "$crossing" wire_scale=1.0 ${supply_temperature[$crossing]} ${passives[$crossing]}
  done
done
for bench in "${deck_benches[@]}"; do
  for crossing in "${crossings[@]}"; do
    if [ -n "${supply_temperature[$crossing]}" ]; then
      add_signoff "$bench-$crossing" "$bench" "$crossing" ${supply_temperature[$crossing]}
    elif [ "$bench" = filter ]; then
      add_signoff "$bench-$crossing" "$bench" "$crossing" ${passives[$crossing]}
    elif [ "$bench" = sample_delay ]; then
      add_deck "$bench-$crossing" "${deck_file[$bench]}" "$crossing" ${passives[$crossing]}
    fi
  done
done
for block in "${blocks[@]}"; do
  for crossing in "${crossings[@]}"; do
    if [ "$block" = phase_sampler ]; then
      for position in "${sampler_positions[@]}"; do
        add_deck "$block-$crossing-t$position" "$block" "$crossing" ${supply_temperature[$crossing]} ${passives[$crossing]} \
          tclk_ps="$position"
      done
    else
      add_deck "$block-$crossing" "$block" "$crossing" ${supply_temperature[$crossing]} ${passives[$crossing]} \
        ${block_settings[$block]}
    fi
  done
done

# Keep the runs named on the command line
if [ ${#only[@]} -gt 0 ]; then
  kept=()
  for task in "${tasks[@]}"; do
    for name in "${only[@]}"; do [ "${task%%|*}" = "$name" ] && kept+=("$task"); done
  done
  [ ${#kept[@]} -eq ${#only[@]} ] || { echo "crossings: unknown run name among: ${only[*]}" >&2; exit 2; }
  tasks=("${kept[@]}")
fi

# Run them, at most two at a time. PLLBENCH_JOBS stays unset, so each
# command bench runs one ngspice at a time.
unset PLLBENCH_JOBS
echo "crossings: ${#tasks[@]} runs into $out, $jobs at a time"
for task in "${tasks[@]}"; do
  while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do wait -n; done
  name=${task%%|*}
  read -r -a command <<< "${task#*|}"
  run_task "$name" "${command[@]}" &
done
wait

# Sum up every run, failing on a missing or non-zero status
failed=0
for task in "${tasks[@]}"; do
  name=${task%%|*}
  status=$(cat "$out/xing-$name.status" 2>/dev/null || echo missing)
  printf 'crossings: %-28s %s\n' "$name" "$([ "$status" = 0 ] && echo ran || echo "failed or missed a row ($status)")"
  [ "$status" = 0 ] || failed=$((failed + 1))
done
if [ "$failed" -gt 0 ]; then
  echo "crossings: $failed of ${#tasks[@]} runs failed or missed a row" >&2
  exit 1
fi
echo "crossings: all ${#tasks[@]} runs finished"
