#!/usr/bin/env bash
# Crossings of process, supply and temperature

set -u

config=signoff/tonwell8.toml
out=build/crossings
logs=$out/log
summary=$out/summary.txt
jobs=${CROSSINGS_JOBS:-2}
free_gb=${CROSSINGS_FREE_GB:-4}

# point, nearest locked corner, supply, temperature
points=(
  "ss_1v40_125 ss_1v40_m40 1.4 125"
  "ff_1v95_m40 ff_1v95_125 1.95 -40"
  "fs_1v40_125 fs_1v40_m40 1.4 125"
  "sf_1v40_m40 sf_1v40_125 1.4 -40"
  "ff_1v40_125 ff_1v95_125 1.4 125"
)
benches=(snm sdelay_read sdelay_codes periph_timing standby devleak)

# wait for memory
# Macro-level runs from other work can hold most of the machine, so every run waits for
# free memory before it starts.
wait_for_memory() {
  local available
  while true; do
    available=$(free -g | awk '/^Mem:/ {print $7}')
    [ "${available:-0}" -ge "$free_gb" ] && return
    echo "  waiting: ${available:-?} GB available, $free_gb GB needed"
    sleep 30
  done
}

# run one bench at one point
# --samples 0 runs the nominal device, and both --at settings are given every time because
# a row's own at list (sdelay_reads sweeps temp) would otherwise add runs.
run_one() {
  local bench=$1 point=$2 corner=$3 vdd=$4 temp=$5
  local name=${bench}_$point
  local log=$logs/$name.log

  signoff sim "$config" "$bench" --corner "$corner" --at "vdd=$vdd" --at "temp=$temp" \
    --samples 0 --out "$out/$name" -j 1 > "$log" 2>&1
  local status=$?

  local figures
  figures=$(grep -E "^$bench $corner " "$log" | sed 's/^[^:]*: //')
  if [ "$status" -ne 0 ] || [ -z "$figures" ]; then
    echo "$name" >> "$out/failed"
    echo "  FAILED $bench at $point (exit $status): $(tail -n 3 "$log" | tr '\n' ' ')"
  else
    echo "  done $bench at $point: $figures"
  fi
}

# start afresh
mkdir -p "$logs"
rm -f "$out/failed" "$summary"
total=$(( ${#points[@]} * ${#benches[@]} ))
count=0

# run every bench at every point, at most $jobs at a time
for entry in "${points[@]}"; do
  read -r point corner vdd temp <<< "$entry"
  for bench in "${benches[@]}"; do
    while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do
      wait -n
    done
    wait_for_memory
    count=$((count + 1))
    echo "[$count/$total] $bench at $point ($corner, vdd=$vdd, temp=$temp)"
    run_one "$bench" "$point" "$corner" "$vdd" "$temp" &
    sleep 2
  done
done
wait

# collect the figures
# The deck's print and echo lines are read from each run's logs, because the progress line
# that signoff prints shortens a long list.
for entry in "${points[@]}"; do
  read -r point corner vdd temp <<< "$entry"
  for bench in "${benches[@]}"; do
    name=${bench}_$point
    {
      echo "$point ($corner, vdd=$vdd, temp=$temp) $bench:"
      cat "$out/$name"/spec/"$bench"/*/run.log "$out/$name"/spec/"$bench"/*/post.log 2>/dev/null |
        grep -E '^[A-Za-z_][A-Za-z0-9_]* = [-+0-9.eE]+$' | sed 's/^/  /'
      grep -E '^row ' "$logs/$name.log" | sed 's/^/  /'
      grep -qx "$name" "$out/failed" 2>/dev/null && echo "  FAILED, see $logs/$name.log"
    } >> "$summary"
  done
done
echo "figures in $summary"

# report failures
if [ -s "$out/failed" ]; then
  echo "$(wc -l < "$out/failed") of $total runs failed: $(tr '\n' ' ' < "$out/failed")"
  exit 1
fi
echo "all $total runs passed"
