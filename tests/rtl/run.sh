#!/usr/bin/env bash
# Logic tests in Icarus
set -euo pipefail
cd "$(dirname "$0")/../.."
mkdir -p build/rtl
mapfile -t sources < rtl/sources.f

echo "rtl: compile the control test"
iverilog -g2012 -Wall -o build/rtl/coctick_ctrl_tb.vvp "${sources[@]}" tests/rtl/coctick_ctrl_tb.sv

echo "rtl: run the control test"
vvp -n build/rtl/coctick_ctrl_tb.vvp | tee build/rtl/coctick_ctrl_tb.log
grep -q "^[0-9]* passed, 0 failed" build/rtl/coctick_ctrl_tb.log

echo "rtl: compile the closed-loop test"
iverilog -g2012 -Wall -o build/rtl/coctick_loop_tb.vvp "${sources[@]}" \
  tests/rtl/coctick_ring_model.sv tests/rtl/coctick_loop_tb.sv

echo "rtl: run the closed-loop test"
vvp -n build/rtl/coctick_loop_tb.vvp | tee build/rtl/coctick_loop_tb.log
grep -q "^[0-9]* passed, 0 failed" build/rtl/coctick_loop_tb.log

echo "rtl: compile the register test"
iverilog -g2012 -Wall -o build/rtl/coctick_regs_tb.vvp "${sources[@]}" tests/rtl/coctick_regs_tb.sv

echo "rtl: run the register test"
vvp -n build/rtl/coctick_regs_tb.vvp | tee build/rtl/coctick_regs_tb.log
grep -q "^[0-9]* passed, 0 failed" build/rtl/coctick_regs_tb.log

echo "rtl: compile the gain trim test"
iverilog -g2012 -Wall -o build/rtl/coctick_gain_trim_tb.vvp rtl/coctick_gain_trim.sv tests/rtl/coctick_gain_trim_tb.sv

echo "rtl: run the gain trim test"
vvp -n build/rtl/coctick_gain_trim_tb.vvp | tee build/rtl/coctick_gain_trim_tb.log
grep -q "^[0-9]* passed, 0 failed" build/rtl/coctick_gain_trim_tb.log

echo "rtl: reset test"
bash tests/rtl/reset_test.sh | tee build/rtl/reset_figure.log
grep -qx "reset_unknowns = 0" build/rtl/reset_figure.log
