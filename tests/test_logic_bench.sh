#!/bin/bash
# Log check of the logic bench on the logs in tests/cases/logic_bench

cases=tests/cases/logic_bench
failed=0

expect() {
    local log=$1 status=$2 failures=$3 output
    output=$(bash benches/logic_bench.sh --log "$cases/$log")
    if [ $? != "$status" ]; then
        echo "FAIL $log: exit status is not $status"
        failed=$((failed + 1))
    elif [ -n "$failures" ] && ! grep -qx "failures = $failures" <<< "$output"; then
        echo "FAIL $log: failures = $failures not printed"
        failed=$((failed + 1))
    else
        echo "ok   $log"
    fi
}

expect passed.log 0 0
expect failed.log 0 3
expect stopped.log 1
expect short_run.log 1
expect no_conversions.log 1
expect garbled_failures.log 1
expect two_failures_lines.log 1
expect missing.log 1

[ $failed = 0 ]
