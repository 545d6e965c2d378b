#!/bin/sh
# Compiles and runs the reset bench of sar_logic in Icarus
# Usage: logic_reset.sh [RTL_FOLDER], rtl/ by default
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
rtl=${1:-$root/rtl}
work=${SIGNOFF_DIR:-$root/build/logic_reset}
iverilog=${IVERILOG:-iverilog}
vvp=${VVP:-vvp}

mkdir -p "$work"
rm -f "$work/logic_reset.vvp" "$work/logic_reset.log"

for file in "$rtl/clock_gate.sv" "$rtl/sar_logic.sv"; do
    if [ ! -f "$file" ]; then
        echo "logic_reset: no $file" >&2
        exit 1
    fi
done

"$iverilog" -g2012 -Wall -Wno-timescale -o "$work/logic_reset.vvp" \
    "$rtl/clock_gate.sv" "$rtl/sar_logic.sv" "$root/benches/logic_reset.sv"

status=0
"$vvp" -n "$work/logic_reset.vvp" > "$work/logic_reset.log" 2>&1 || status=$?
cat "$work/logic_reset.log"
if [ "$status" -ne 0 ]; then
    echo "logic_reset: vvp stopped with status $status" >&2
    exit 1
fi
if ! grep -Eq '^unknown_outputs = [0-9]+$' "$work/logic_reset.log"; then
    echo "logic_reset: the bench printed no unknown_outputs" >&2
    exit 1
fi
