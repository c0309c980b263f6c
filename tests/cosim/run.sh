#!/usr/bin/env bash
# Control logic co-simulation check
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
deck="$root/tests/cases/cosim_check.sp"
run_dir="$root/build/cosim_check"
time_step=${COSIM_TIME_STEP:-1p}

# Read one parameter from the deck
deck_param() {
  sed -n "s/^\.param .*\b$1=\([0-9.]*\).*/\1/p" "$deck" | head -n 1
}

mkdir -p "$run_dir"
cd "$run_dir"

echo "step: compile the wrapper with the deck's codes"
ki=$(deck_param ki)
integ_preset=$(deck_param integ_preset)
band_preset=$(deck_param band_preset)
ptrim_preset=$(deck_param ptrim_preset)
ndiv=$(deck_param ndiv)
for value in "$ki" "$integ_preset" "$band_preset" "$ptrim_preset" "$ndiv"; do
  if [[ -z "$value" ]]; then
    echo "FAIL could not read a code parameter from $deck"
    exit 1
  fi
done
mapfile -t sources < <(sed "s|^|$root/|" "$root/rtl/sources.f")
sources+=("$root/rtl/coctick_cosim.sv")
# ngspice lowercases sim_args, so the compiled file name stays lower case
iverilog -g2012 -s coctick_cosim \
  -P coctick_cosim.KI="$ki" \
  -P coctick_cosim.PRESET_INTEG="$integ_preset" \
  -P coctick_cosim.PRESET_BAND="$band_preset" \
  -P coctick_cosim.PRESET_PTRIM="$ptrim_preset" \
  -P coctick_cosim.NDIV="$ndiv" \
  -P coctick_cosim.RUN=1 \
  -o coctick_cosim.vvp "${sources[@]}"
echo "ki=$ki integ_preset=$integ_preset band_preset=$band_preset ptrim_preset=$ptrim_preset ndiv=$ndiv"

echo "step: run 1 us of co-simulation at a $time_step step"
sed "s/^\.tran .*/.tran $time_step 1u/" "$deck" > cosim_check.sp
start=$(date +%s.%N)
status=0
ngspice -b cosim_check.sp > cosim_check.log 2>&1 || status=$?
stop=$(date +%s.%N)
seconds=$(awk -v a="$start" -v b="$stop" 'BEGIN { printf "%.1f", b - a }')
echo "cosim_seconds_per_us = $seconds"
if [[ $status -ne 0 ]]; then
  echo "FAIL ngspice exited with $status, see $run_dir/cosim_check.log"
  exit 1
fi

echo "step: check the measures"
failures=0
# Read one measure, whose name may run into its equals sign
measure() {
  awk -v n="$1" 'index($0, n) == 1 {
    rest = substr($0, length(n) + 1)
    if (rest ~ /^ *=/) { sub(/^ *= */, "", rest); split(rest, field, " "); print field[1]; exit }
  }' cosim_check.log
}

# Compare one measure with a target and tolerance
check() {
  local name=$1 target=$2 tolerance=$3 value
  value=$(measure "$name")
  if [[ -z "$value" || "$value" == "failed" ]]; then
    echo "FAIL $name missing or failed"
    failures=$((failures + 1))
  elif awk -v v="$value" -v t="$target" -v d="$tolerance" 'BEGIN { exit !((v - t) <= d && (t - v) <= d) }'; then
    echo "PASS $name = $value (target $target)"
  else
    echo "FAIL $name = $value (target $target +- $tolerance)"
    failures=$((failures + 1))
  fi
}
vdd=0.7
check pen_in_track "$vdd" 0.01
check state_in_track 2 0.01
check band_error 0 0.01
check ptrim_error 0 0.01
check m_error 0 0.01
check integ_error_down 0 0.01
check integ_error_up 0 0.01
check integ_error_down2 0 0.01
check dith_duty_error 0 0.0125
for name in t_track steps_down integ_after_down integ_expected_down integ_after_up \
            integ_expected_up integ_after_down2 integ_expected_down2 dith_duty; do
  echo "$name = $(measure "$name")"
done
echo "cosim_check_failures = $failures"
[[ $failures -eq 0 ]]
