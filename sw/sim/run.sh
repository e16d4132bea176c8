#!/bin/sh
# the C bring-up code against the model and the logic under Verilator: builds
# build/sw/obj/hohlok_sw and runs every scenario, each of which must end with
# its expected exit status
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
build="$root/build/sw"
verilator=${VERILATOR:-verilator}
cc=${CC:-cc}
params="$root/model/params/tt_1p20v_25c.txt"
cd "$root" || exit 1

for tool in "$verilator" "$cc"; do
    command -v "$tool" >/dev/null || { echo "test-sw: $tool is not installed" >&2; exit 1; }
done
[ -f "$params" ] || { echo "test-sw: $params is missing" >&2; exit 1; }

# Verilator 5.032 (Debian 13) builds the testbench, but every run fails with a
# heap use after free in the coroutine of a fork that the model ends with
# disable fork. Verilator's fix of that fault came after 5.035, and the
# scenarios were run on 5.046.
version=$("$verilator" --version | sed -n 's/^Verilator \([0-9]*\)\.\([0-9]*\).*/\1 \2/p')
# shellcheck disable=SC2086
set -- $version
if [ $# -ne 2 ] || [ "$1" -lt 5 ] || { [ "$1" -eq 5 ] && [ "$2" -lt 36 ]; }; then
    echo "test-sw: $("$verilator" --version) is older than 5.036, and its runs of the model crash in fork handling" >&2
    exit 1
fi
rm -rf "$build"
mkdir -p "$build/model"

# model copy for Verilator
# The copy is patched in two places so that it runs as written. Verilator 5.032
# and 5.046 truncate "$realtime * 1e-12" to whole picoseconds, but not
# "$realtime / 1e12". 5.046's $sscanf gives -1 when the input ends
# before the last conversion, so every line of params.txt would be garbled, and
# a marker word after the line fills that conversion.
for name in model_params supply_model dco_model div_model count_model bbpd_model \
        ref_buffer_model hohlok_model; do
    sed -e 's/\$realtime \* 1e-12/$realtime \/ 1e12/g' \
        -e 's/\$sscanf(line, "%s = %f %s", name, value, rest)/$sscanf({line, " @@eol"}, "%s = %f %s", name, value, rest)/' \
        -e 's/if (fields != 2)/if (fields != 3 || rest != "@@eol")/' \
        "model/$name.sv" > "$build/model/$name.sv" || exit 1
done
if grep -n -e '\$realtime \*' "$build"/model/*.sv \
        || [ "$(grep -c '@@eol' "$build/model/model_params.sv")" -ne 2 ]; then
    echo "test-sw: the model changed where its copy for Verilator is patched" >&2
    exit 1
fi

# build
for source in sw/hohlok_bringup.c sw/sim/scenarios.c; do
    "$cc" -std=c99 -O2 -Wall -Wextra -Werror -I sw -I sw/sim -c "$source" \
        -o "$build/$(basename "$source" .c).o" || exit 1
done
rtl=$(ls rtl/*.sv | grep -v 'rtl/loop_cosim.sv')
# ZERODLY only reports that computed delays keep the zero-delay scheduling
# shellcheck disable=SC2086
if ! "$verilator" --cc --exe --build --timing -j 2 -Wno-ZERODLY -Wno-WIDTHTRUNC \
        -I"$root/model" --top-module tb_sw -Mdir "$build/obj" -o hohlok_sw -CFLAGS "-I$root/sw -I$root/sw/sim" \
        "$build"/model/*.sv $rtl sw/sim/tb_sw.sv \
        sw/sim/sim_main.cpp "$build/hohlok_bringup.o" "$build/scenarios.o" \
        > "$build/verilator.log" 2>&1; then
    tail -n 40 "$build/verilator.log" >&2
    echo "test-sw: the Verilator build failed (log in build/sw/verilator.log)" >&2
    exit 1
fi

# scenarios with their expected exit status
passed=0
failed=0
for entry in lock:0 band:0 postdiv:0 refloss:0 noref:3; do
    scenario=${entry%:*}
    expected=${entry#*:}
    status=0
    "$build/obj/hohlok_sw" +params="$params" +bbpd_seed=7 +dco_seed=1 +verilator+seed+1 \
        "$scenario" > "$build/$scenario.log" 2>&1 || status=$?
    cat "$build/$scenario.log"
    if [ "$status" -eq "$expected" ]; then
        echo "test-sw: $scenario passed (exit status $status)"
        passed=$((passed + 1))
    else
        echo "test-sw: $scenario FAILED (exit status $status, expected $expected)"
        failed=$((failed + 1))
    fi
done

echo "test-sw: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
