#!/usr/bin/env bash
# Runs every configuration in signoff/ whole, side by side, and prints each log with its time.
set -uo pipefail
cd "$(dirname "$0")/.."

# One job a core: the models configuration runs one job fewer than there are cores, on any core,
# and the drawn core one job on the last core. Fixed core sets would leave the drawn core's cores
# idle once its short run ends, while the models configuration's long runs go on.
cores=$(nproc)
cpus_for() {
  if [ "$cores" -lt 4 ] || [ "$1" != eucos_core ]; then echo "0-$((cores - 1))"
  else echo "$((cores - 1))"
  fi
}
jobs_for() {
  if [ "$cores" -lt 4 ]; then echo "$cores"
  elif [ "$1" = eucos_core ]; then echo 1
  else echo "$((cores - 1))"
  fi
}

mkdir -p build/logs
pids=()
names=()
for config in signoff/*.toml; do
  case $config in *.limits.toml) continue ;; esac
  name=$(basename "$config" .toml)
  (
    start=$(date +%s)
    taskset -c "$(cpus_for "$name")" signoff run -j "$(jobs_for "$name")" "$config" > "build/logs/$name.log" 2>&1
    status=$?
    echo "signoff run $config took $(($(date +%s) - start)) s with $(jobs_for "$name") jobs on cores $(cpus_for "$name")" >> "build/logs/$name.log"
    exit $status
  ) &
  pids+=($!)
  names+=("$name")
done

status=0
for index in "${!pids[@]}"; do
  wait "${pids[$index]}" || status=1
  cat "build/logs/${names[$index]}.log"
done

echo "signoff/pending:"
cat signoff/pending
exit $status
