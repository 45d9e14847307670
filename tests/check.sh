#!/usr/bin/env bash
# Project check: unit tests, then the whole sign-off
set -u
cd "$(dirname "$0")/.."

passed=0
failed=0

# run the unit tests
echo "check: unit tests"
mkdir -p build
python3 -m pytest -q tests 2>&1 | tee build/pytest.log
summary=$(tail -n 1 build/pytest.log)
unit_passed=$(grep -oE '[0-9]+ passed' <<<"$summary" | grep -oE '[0-9]+' || true)
unit_failed=$(grep -oE '[0-9]+ (failed|errors?)' <<<"$summary" | awk '{sum += $1} END {print sum + 0}')
if [ -z "$unit_passed" ]; then
    echo "check: the unit-test summary could not be read"
    failed=$((failed + 1))
else
    passed=$((passed + unit_passed))
    failed=$((failed + ${unit_failed:-0}))
fi

# measure the simulator's speed on this machine, so that CPU times of runs on different days compare
echo "check: simulator speed (benches/speed.py)"
if ! (set -o pipefail; python3 benches/speed.py --folder build/speed | tee build/speed.md); then
    echo "check: the speed measurement failed"
    failed=$((failed + 1))
fi

# run the sign-off, whole
echo "check: signoff run signoff/pll.toml"
start=$(date +%s)
if signoff run signoff/pll.toml; then
    passed=$((passed + 1))
else
    echo "check: the sign-off failed"
    failed=$((failed + 1))
fi
echo "check: sign-off wall time $(( $(date +%s) - start )) s"

# print what is still open
echo "check: signoff/pending"
cat signoff/pending

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
