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
for config in signoff/*.toml; do
  case "$config" in *.limits.toml) continue ;; esac
  echo "=== signoff run $config"
  start=$(date +%s)
  signoff run "$config" 2>&1 | tee "build/$(basename "$config" .toml).signoff.log"
  run_status=${PIPESTATUS[0]}
  echo "wall time of $config: $(( $(date +%s) - start )) s"
  [ "$run_status" -eq 0 ] || status=1
done

# bench wall times
python3 tests/bench_times.py build/signoff || status=1

# open items
echo "=== signoff/pending"
cat signoff/pending

exit $status
