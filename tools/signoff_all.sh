#!/usr/bin/env bash
# Runs every configuration in signoff/ whole, side by side, and prints each log with its time.
set -uo pipefail
cd "$(dirname "$0")/.."

# The models configuration gets all cores but two, the drawn core the last two. On a machine
# with fewer than four cores both runs share them.
cores=$(nproc)
cpus_for() {
  if [ "$cores" -lt 4 ]; then echo "0-$((cores - 1))"
  elif [ "$1" = eucos_core ]; then echo "$((cores - 2))-$((cores - 1))"
  else echo "0-$((cores - 3))"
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
    taskset -c "$(cpus_for "$name")" signoff run "$config" > "build/logs/$name.log" 2>&1
    status=$?
    echo "signoff run $config took $(($(date +%s) - start)) s on cores $(cpus_for "$name")" >> "build/logs/$name.log"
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
