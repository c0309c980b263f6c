#!/usr/bin/env bash
# Reset test in Icarus
set -euo pipefail
cd "$(dirname "$0")/../.."
mkdir -p build/rtl
mapfile -t sources < rtl/sources.f

echo "reset: compile" >&2
iverilog -g2012 -Wall -o build/rtl/coctick_reset_tb.vvp "${sources[@]}" tests/rtl/coctick_reset_tb.sv

echo "reset: run" >&2
status=0
vvp -n build/rtl/coctick_reset_tb.vvp > build/rtl/coctick_reset_tb.log || status=$?

# Print the figure even when the bench stopped on it, because the logic_reset row judges it
grep -q "^reset_value_failures = 0$" build/rtl/coctick_reset_tb.log || { echo "reset: reset values wrong or not checked (exit $status)" >&2; exit 1; }
grep "^reset_unknowns = [0-9]*$" build/rtl/coctick_reset_tb.log || { echo "reset: no reset_unknowns figure (exit $status)" >&2; exit 1; }
