#!/bin/bash
# SAR logic's self-checking testbench around the converter model, in Icarus
set -e

conversions=220
sources="rtl/clock_gate.sv rtl/sar_logic.sv model/jurvane_model.sv benches/logic_bench.sv"
out=${SIGNOFF_DIR:-build/logic_bench}

# A run that stopped early or checked another plan has no verdict
check_log() {
    local log=$1
    if [ ! -f "$log" ]; then
        echo "logic_bench: no log $log"
        return 1
    fi
    if [ "$(grep -c '^failures = [0-9][0-9]*$' "$log")" != 1 ] \
            || [ "$(grep -c '^failures = ' "$log")" != 1 ]; then
        echo "logic_bench: no single failures line in $log"
        return 1
    fi
    if [ "$(grep -c '^conversions = ' "$log")" != 1 ] || ! grep -qx "conversions = $conversions" "$log"; then
        echo "logic_bench: $conversions conversions were planned"
        return 1
    fi
    grep '^\(conversions\|checks\|failures\) = ' "$log"
}

# Log check alone, for tests/test_logic_bench.sh
if [ "$1" = --log ]; then
    check_log "$2"
    exit
fi

mkdir -p "$out"
iverilog -g2012 -Wall -Wno-timescale -o "$out/logic_bench.vvp" $sources

log="$out/logic_bench.log"
if ! vvp -n "$out/logic_bench.vvp" +parameters=tests/cases/model/ideal.params +no_noise +seed=1 \
        +conversions=$conversions > "$log"; then
    cat "$log"
    echo "logic_bench: vvp failed"
    exit 1
fi
grep -v '^\(conversions\|checks\|failures\) = ' "$log" || true
check_log "$log"
