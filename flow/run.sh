#!/bin/sh
# Runs the stock OpenROAD flow on sar_logic and prints its figures
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}/orfs
cores=${NUM_CORES:-$(nproc)}

# Yosys's abc hangs with TERM unset or dumb and a long TMPDIR
export TMPDIR=/tmp
case "${TERM:-dumb}" in dumb) export TERM=xterm ;; esac

rm -rf "$work"
mkdir -p "$work"
cd "$work"

status=0
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES="$cores" > flow.log 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    tail -n 40 flow.log
    echo "logic_flow: the flow failed with status $status, log in $work/flow.log" >&2
    exit 1
fi

python3 "$root/flow/figures.py" "$work"
