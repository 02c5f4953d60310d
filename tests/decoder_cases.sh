#!/usr/bin/env bash
# Runs the compiled decoder cases and judges their output. Fails when the bench exits with an
# error, when its summary line is missing, when fewer or more cases ran than the bench expects,
# or when a case fails that the misses file does not list. A listed miss is printed and does not
# fail.
# Usage: tests/decoder_cases.sh BENCH.vvp LOG MISSES
set -u -o pipefail
bench=$1
log=$2
misses=$3

if ! vvp -n "$bench" 2>&1 | tee "$log"; then
    echo "decoder-tests: the bench did not run to its end"
    exit 1
fi

summary=$(grep -E '^decoder cases: [0-9]+ passed, [0-9]+ failed$' "$log")
if [ "$(printf '%s' "$summary" | grep -c '^')" -ne 1 ]; then
    echo "decoder-tests: no single summary line in $log"
    exit 1
fi
failed_count=${summary##*, }
failed_count=${failed_count%% *}
passed_count=${summary#decoder cases: }
passed_count=${passed_count%% *}

# every case in the bench's list must have run
expected=$(grep -E '^decoder cases expected: [0-9]+$' "$log")
if [ "$(printf '%s' "$expected" | grep -c '^')" -ne 1 ]; then
    echo "decoder-tests: no single line with the expected case count in $log"
    exit 1
fi
expected_count=${expected##*: }
if [ $((passed_count + failed_count)) -ne "$expected_count" ]; then
    echo "decoder-tests: $((passed_count + failed_count)) cases ran, the bench expects $expected_count"
    exit 1
fi

# the PASS and FAIL lines must agree with the summary
if [ "$(grep -c -E '^PASS ' "$log")" -ne "$passed_count" ]; then
    echo "decoder-tests: the summary counts $passed_count passes, the log has other PASS lines"
    exit 1
fi
failed_names=$(grep -E '^FAIL ' "$log" | awk '{print $2}')
if [ "$(printf '%s' "$failed_names" | grep -c '^')" -ne "$failed_count" ]; then
    echo "decoder-tests: the summary counts $failed_count failures, the log has other FAIL lines"
    exit 1
fi

listed=$(grep -v -E '^[[:space:]]*(#|$)' "$misses" | awk '{print $1}')
status=0
for name in $failed_names; do
    if printf '%s\n' "$listed" | grep -qxF -- "$name"; then
        echo "decoder-tests: listed miss $name"
    else
        echo "decoder-tests: $name failed and is not listed in $misses"
        status=1
    fi
done
for name in $listed; do
    if ! printf '%s\n' "$failed_names" | grep -qxF -- "$name"; then
        echo "decoder-tests: $name is listed in $misses but did not fail"
    fi
done
exit $status
