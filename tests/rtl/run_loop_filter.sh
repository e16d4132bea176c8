#!/bin/sh
# build and run the loop filter testbench with Icarus Verilog
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
build="$root/build/rtl"
mkdir -p "$build"
cd "$root" || exit 1

iverilog -g2012 -Wall -o "$build/loop_filter_tb.vvp" \
    rtl/loop_filter.sv tests/rtl/loop_filter_tb.sv || exit 1

status=0
vvp -n "$build/loop_filter_tb.vvp" > "$build/loop_filter_tb.log" 2>&1 || status=$?
cat "$build/loop_filter_tb.log"

# a missing or malformed summary line counts as a failure
summary=$(tail -n 1 "$build/loop_filter_tb.log")
if ! printf '%s\n' "$summary" | grep -Eq '^[1-9][0-9]* passed, 0 failed$'; then
    echo "run_loop_filter: bench did not pass (last line: $summary)" >&2
    exit 1
fi
if [ "$status" -ne 0 ]; then
    echo "run_loop_filter: vvp exited with status $status" >&2
    exit 1
fi
