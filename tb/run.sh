#!/bin/bash
set -u -o pipefail

fit=$PWD/tests/cases/fit_tt.txt
limit_s=150

fail() {
  echo "logic: $*" >&2
  exit 1
}

for tool in verilator iverilog vvp awk timeout; do
  command -v "$tool" > /dev/null || fail "$tool is not installed"
done
[ -f rtl/lulring_control.sv ] || fail "run from the repository root"

# tb/model_lint.vlt names warnings that older releases do not know
version=$(verilator --version | awk '{ print $2 }')
printf '%s\n5.046\n' "$version" | sort -C -V -r || fail "needs Verilator 5.046 or later, found $version"

[ -f model/lulring_model.sv ] || fail "model/lulring_model.sv is missing"
[ -f "$fit" ] || fail "$fit is missing"

if [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$SIGNOFF_DIR/logic
else
  work=$(mktemp -d)
  trap 'rm -rf "$work"' EXIT
fi
rm -rf "$work"
mkdir -p "$work" || fail "cannot make $work"

# packages before the modules that import them
packages=$(grep -l '^package' model/*.sv)
modules=$(grep -L '^package' model/*.sv)
sources="rtl/lulring_control.sv $packages $modules tb/lulring_tb.sv"

# builds
verilator --binary --timing -Wall -j 1 -CFLAGS -DVL_USER_FINISH \
  -MAKEFLAGS "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0" \
  --top-module lulring_tb -Mdir "$work/verilator" -o lulring_tb \
  tb/model_lint.vlt $sources tb/verilator_finish.cpp > "$work/verilator.log" 2>&1 \
  || { cat "$work/verilator.log" >&2; fail "verilator build failed"; }
iverilog -g2012 -s lulring_tb -o "$work/lulring_tb.vvp" $sources > "$work/iverilog.log" 2>&1 \
  || { cat "$work/iverilog.log" >&2; fail "icarus build of the bench failed"; }
iverilog -g2012 -s lulring_reset_tb -o "$work/lulring_reset_tb.vvp" rtl/lulring_control.sv \
  tb/lulring_reset_tb.sv > "$work/iverilog_reset.log" 2>&1 \
  || { cat "$work/iverilog_reset.log" >&2; fail "icarus build of the reset test failed"; }

# ring scales that put a target at a given place against a band at the precharge level
band_hz() {
  awk -v band="$1" '
    $1 == "precharge_v" { level = $2 }
    $1 == "vco" && $2 == band { points++; grid[points] = $3; hz[points] = $4 }
    END {
      if (level == "" || points < 2) exit 1
      for (i = 1; i < points - 1 && grid[i + 1] < level; i++) ;
      fraction = (level - grid[i]) / (grid[i + 1] - grid[i])
      if (fraction < 0) fraction = 0
      if (fraction > 1) fraction = 1
      printf "%.9e\n", hz[i] + fraction * (hz[i + 1] - hz[i])
    }' "$fit"
}
reference=$(awk '$1 == "reference_hz" { print $2 }' "$fit")
band0=$(band_hz 0) || fail "no band 0 or precharge_v in $fit"
band1=$(band_hz 1) || fail "no band 1 or precharge_v in $fit"
band8=$(band_hz 8) || fail "no band 8 or precharge_v in $fit"
band9=$(band_hz 9) || fail "no band 9 or precharge_v in $fit"
band14=$(band_hz 14) || fail "no band 14 or precharge_v in $fit"
band15=$(band_hz 15) || fail "no band 15 or precharge_v in $fit"
[ -n "$reference" ] || fail "no reference_hz in $fit"
scale() {
  awk -v ratio="$1" -v place="$2" -v band="$3" -v reference="$reference" \
    'BEGIN { printf "%.9f\n", ratio * reference / (place * band) }'
}
step_scale() {
  awk -v ratio="$1" -v fraction="$2" -v low="$3" -v high="$4" -v reference="$reference" \
    'BEGIN { printf "%.9f\n", ratio * reference / (low + fraction * (high - low)) }'
}

# a ring with every band on the curve of band 8, for a calibration that finds no band step
flat=$work/fit_flat.txt
awk '
  $1 == "vco" && $2 == 8 { rows[++points] = $3 " " $4 }
  $1 != "vco" { print }
  END {
    if (points < 2) exit 1
    for (band = 0; band < 16; band++)
      for (i = 1; i <= points; i++) print "vco", band, rows[i]
  }' "$fit" > "$flat" || fail "no band 8 in $fit"

cases=(
  cold_start_n8
  cold_start_n11
  cold_start_n14
  "step_resolution $(step_scale 8 0.5 "$band8" "$band9")"
  refused_ndiv
  refused_icp
  icp_recheck
  "icp_replaced $(scale 14 1.02 "$band15")"
  "calibration_fails $(scale 14 1.6667 "$band15")"
  "step_too_small $(scale 11 1.03 "$band8") flat"
  loss_of_lock
  recalibration
  reset_in_search
  writes_ndiv_band
  writes_ctrl
  vtune_held
  "band0_inside $(scale 8 1.02 "$band0")"
  "band0_outside $(scale 8 0.90 "$band0")"
  "band15_inside $(scale 14 1.02 "$band15")"
  "band15_outside $(scale 14 1.10 "$band15")"
  "closer_lower $(step_scale 14 0.4 "$band8" "$band9")"
  "closer_upper $(step_scale 14 0.6 "$band8" "$band9")"
  "closer_band15 $(step_scale 14 1.0 "$band14" "$band15")"
  "closer_band0 $(step_scale 8 -0.1 "$band0" "$band1")"
  "closer_manual $(step_scale 14 0.6 "$band8" "$band9")"
)

# The bench bounds itself by reference cycles. The time-out only catches a hung simulator.
failures=0
passed_cases=0
for entry in "${cases[@]}"; do
  read -r name vco_scale ring <<< "$entry"
  arguments=(+fit="$fit" +case="$name")
  [ "${ring:-}" = flat ] && arguments=(+fit="$flat" +case="$name")
  [ -n "${vco_scale:-}" ] && arguments+=(+vco_scale="$vco_scale")
  reported=0
  for simulator in verilator icarus; do
    out=$work/$name.$simulator.out
    err=$work/$name.$simulator.err
    if [ $simulator = verilator ]; then
      timeout $limit_s "$work/verilator/lulring_tb" +verilator+quiet "${arguments[@]}" > "$out" 2> "$err"
    else
      timeout $limit_s vvp -n "$work/lulring_tb.vvp" "${arguments[@]}" > "$out" 2> "$err"
    fi
    status=$?
    sed "s/^/$simulator: /" "$err" >&2
    [ $status -eq 0 ] || fail "$name in $simulator ended with status $status"
    count=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out")
    ran=$(sed -n 's/^cases = \([0-9][0-9]*\)$/\1/p' "$out")
    [ -n "$count" ] && [ -n "$ran" ] && [ "$(wc -l < "$out")" -eq 2 ] \
      || fail "$name in $simulator printed no result"
    failures=$((failures + count))
    reported=$((reported + ran))
  done
  [ $reported -eq 2 ] && passed_cases=$((passed_cases + 1))
done

timeout $limit_s vvp -n "$work/lulring_reset_tb.vvp" > "$work/reset.out" 2> "$work/reset.err"
status=$?
sed "s/^/icarus: /" "$work/reset.err" >&2
[ $status -eq 0 ] || fail "the reset test ended with status $status"
unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$work/reset.out")
[ -n "$unknown" ] && [ "$(wc -l < "$work/reset.out")" -eq 1 ] || fail "the reset test printed no result"

echo "failures = $failures"
echo "cases = $passed_cases"
echo "unknown_outputs = $unknown"
