#!/usr/bin/env bash
# Bench times of a sign-off run
set -uo pipefail

# Read the run folder (default: the sign-off's own)
out=${1:-build/signoff/pll}
[ -d "$out/spec" ] || { echo "bench_times: no spec folder in $out" >&2; exit 1; }

# List each command bench's CPU time and wall time, then the sum
found=0
total=0
printf '%-12s %-40s %10s %10s\n' bench run cpu_min wall_min
for log in "$out"/spec/*/*/command.log; do
  [ -f "$log" ] || continue
  found=1
  folder=$(dirname "$log")
  bench=$(basename "$(dirname "$folder")")
  run=$(basename "$folder")
  cpu=$(sed -n 's/^cpu_s *= *\([0-9.eE+-]*\).*/\1/p' "$log" | tail -n 1)
  started=$(stat -c %Y "$log.cmd" 2>/dev/null || stat -c %Y "$log")
  ended=$(stat -c %Y "$log")
  wall=$(awk -v a="$started" -v b="$ended" 'BEGIN { printf "%.1f", (b - a) / 60 }')
  if [ -z "$cpu" ]; then
    printf '%-12s %-40s %10s %10s\n' "$bench" "$run" "none" "$wall"
    continue
  fi
  printf '%-12s %-40s %10.1f %10s\n' "$bench" "$run" "$(awk -v c="$cpu" 'BEGIN { print c / 60 }')" "$wall"
  total=$(awk -v t="$total" -v c="$cpu" 'BEGIN { print t + c }')
done
[ "$found" = 1 ] || { echo "bench_times: no command bench logs under $out/spec" >&2; exit 1; }
printf 'bench_times: %.1f CPU minutes printed by the command benches (deck benches print none)\n' \
  "$(awk -v t="$total" 'BEGIN { print t / 60 }')"
