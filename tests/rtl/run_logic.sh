#!/bin/sh
# unit testbenches of hohlok_logic with Icarus Verilog: band search, watchdog,
# hold timer, sequence and lock detector; names on the command line run a subset
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
build="$root/build/rtl"
mkdir -p "$build"
cd "$root" || exit 1

benches=${*:-"band_search watchdog hold_timer sequence lock_detect"}
failures=0

for bench in $benches; do
    tb="tests/rtl/${bench}_tb.sv"
    log="$build/${bench}_tb.log"
    if [ ! -f "$tb" ]; then
        echo "run_logic: no testbench $tb" >&2
        failures=$((failures + 1))
        continue
    fi
    if ! iverilog -g2012 -Wall -I tests/rtl -s "${bench}_tb" -o "$build/${bench}_tb.vvp" \
            rtl/*.sv tests/rtl/analog_stub.sv "$tb"; then
        echo "run_logic: $bench does not compile" >&2
        failures=$((failures + 1))
        continue
    fi
    status=0
    vvp -n "$build/${bench}_tb.vvp" > "$log" 2>&1 || status=$?
    grep -v '^pass ' "$log"

    # a missing or malformed summary line counts as a failure
    summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log" | tail -n 1)
    if ! printf '%s\n' "$summary" | grep -Eq '^[1-9][0-9]* passed, 0 failed$' || [ "$status" -ne 0 ]; then
        echo "run_logic: $bench did not pass (summary: ${summary:-none}, vvp status $status)" >&2
        failures=$((failures + 1))
    fi
done

[ "$failures" -eq 0 ]
