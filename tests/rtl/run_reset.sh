#!/bin/sh
# reset test of hohlok_logic with Icarus Verilog
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
build="$root/build/rtl"
mkdir -p "$build"
cd "$root" || exit 1

iverilog -g2012 -Wall -o "$build/reset_tb.vvp" -s reset_tb rtl/*.sv tests/rtl/reset_tb.sv || exit 1

status=0
vvp -n "$build/reset_tb.vvp" > "$build/reset_tb.log" 2>&1 || status=$?
cat "$build/reset_tb.log"

# a missing summary or end line counts as a failure
if ! grep -q '^reset test complete$' "$build/reset_tb.log"; then
    echo "run_reset: the run did not reach its end" >&2
    exit 1
fi
if ! grep -Eq '^reset_unknown_outputs = 0$' "$build/reset_tb.log"; then
    echo "run_reset: outputs unknown after reset" >&2
    exit 1
fi
if [ "$status" -ne 0 ]; then
    echo "run_reset: vvp exited with status $status" >&2
    exit 1
fi
