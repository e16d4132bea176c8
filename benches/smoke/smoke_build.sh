#!/bin/sh
# compile the cosimulated loop filter into the current run folder
# usage: smoke_build.sh PROJECT_ROOT
root=${1:?project root}
exec iverilog -g2012 -Wall -s loop_cosim -o loop_cosim.vvp \
    "$root/rtl/loop_cosim.sv" "$root/rtl/loop_filter.sv"
