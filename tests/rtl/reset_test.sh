#!/usr/bin/env bash
# Reset test in Icarus
set -euo pipefail
cd "$(dirname "$0")/../.."
mkdir -p build/rtl
mapfile -t sources < rtl/sources.f

echo "reset: compile" >&2
iverilog -g2012 -Wall -o build/rtl/coctick_reset_tb.vvp "${sources[@]}" tests/rtl/coctick_reset_tb.sv

echo "reset: run" >&2
vvp -n build/rtl/coctick_reset_tb.vvp > build/rtl/coctick_reset_tb.log
grep "^reset_unknowns = [0-9]*$" build/rtl/coctick_reset_tb.log
