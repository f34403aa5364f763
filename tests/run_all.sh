#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run_all.sh: unit tests, sign-off runs and the pending list
# ------------------------------------------------------------------------------
set -u
cd "$(dirname "$0")/.."

status=0

# measurement code tests
python3 -m unittest discover -s tests -p 'test_*.py' -v 2>&1 | tee build/unittest.log
unit_status=${PIPESTATUS[0]}
[ "$unit_status" -eq 0 ] || status=1

# sign-off of every configuration
# signoff queues runs in the order of the rows, so the macro's last runs leave
# cores idle. The macro therefore takes six cores and every other
# configuration one core of its own, all at once. Each log is printed whole
# once every run has ended.
run_config() {
  local config=$1 cores=$2 log
  log="build/$(basename "$config" .toml).signoff.log"
  local start
  start=$(date +%s)
  signoff run -j "$cores" "$config" > "$log" 2>&1
  local run_status=$?
  echo "wall time of $config: $(( $(date +%s) - start )) s" >> "$log"
  return $run_status
}

macro=signoff/fringepump.toml
others=()
for config in signoff/*.toml; do
  case "$config" in *.limits.toml|"$macro") continue ;; esac
  others+=("$config")
done

pids=()
run_config "$macro" 6 &
pids+=($!)
for config in "${others[@]}"; do
  run_config "$config" 1 &
  pids+=($!)
done
for pid in "${pids[@]}"; do
  wait "$pid" || status=1
done

for config in "$macro" "${others[@]}"; do
  echo "=== signoff run $config"
  cat "build/$(basename "$config" .toml).signoff.log"
done

# bench wall times
python3 tests/bench_times.py build/signoff || status=1

# open items
echo "=== signoff/pending"
cat signoff/pending

exit $status
