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
scales=$(python3 -c 'from model.control import ICP_SCALES
for variant, scale in ICP_SCALES.items(): print(variant, scale)') || fail "cannot read ICP_SCALES from model/control.py"
[ -n "$scales" ] || fail "model/control.py gives no ICP_SCALES"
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

# builds, one for each variant's pump-code scale
while read -r variant scale; do
  mkdir -p "$work/$variant"
  verilator --binary --timing -Wall -j 1 -CFLAGS -DVL_USER_FINISH \
    -MAKEFLAGS "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0" -GICP_SCALE="$scale" \
    --top-module lulring_tb -Mdir "$work/$variant/verilator" -o lulring_tb \
    tb/model_lint.vlt $sources tb/verilator_finish.cpp > "$work/$variant/verilator.log" 2>&1 \
    || { cat "$work/$variant/verilator.log" >&2; fail "verilator build at ICP_SCALE $scale failed"; }
  iverilog -g2012 -s lulring_tb -P lulring_tb.ICP_SCALE="$scale" -o "$work/$variant/lulring_tb.vvp" $sources \
    > "$work/$variant/iverilog.log" 2>&1 \
    || { cat "$work/$variant/iverilog.log" >&2; fail "icarus build of the bench at ICP_SCALE $scale failed"; }
  iverilog -g2012 -s lulring_reset_tb -P lulring_reset_tb.ICP_SCALE="$scale" -o "$work/$variant/lulring_reset_tb.vvp" \
    rtl/lulring_control.sv tb/lulring_reset_tb.sv > "$work/$variant/iverilog_reset.log" 2>&1 \
    || { cat "$work/$variant/iverilog_reset.log" >&2; fail "icarus build of the reset test at ICP_SCALE $scale failed"; }
done <<< "$scales"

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

# Rings whose band step at the target is STEP counts of 256 cycles, with the bands spaced by a
# constant ratio so that the gain rises with frequency. Each band keeps the shape of band 8 about
# the precharge level, counted in band steps and taken as a power of that ratio, so that a ring
# that tunes over several steps never runs below zero. The target lies 0.3 of the step above
# band 7.
step_ring() {
  awk -v ratio="$1" -v counts="$2" '
    $1 == "precharge_v" { level = $2 }
    $1 == "reference_hz" { reference = $2 }
    $1 == "vco" && $2 == 8 { points++; grid[points] = $3; hz[points] = $4 }
    $1 == "vco" && $2 == 9 { upper[$3] = $4 }
    $1 != "vco" { print }
    END {
      if (level == "" || reference == "" || points < 2) exit 1
      for (i = 1; i < points - 1 && grid[i + 1] < level; i++) ;
      fraction = (level - grid[i]) / (grid[i + 1] - grid[i])
      centre = hz[i] + fraction * (hz[i + 1] - hz[i])
      above = upper[grid[i]] + fraction * (upper[grid[i + 1]] - upper[grid[i]])
      if (above <= centre) exit 1
      spacing = counts * 8 * reference / 256
      lower = ratio * reference - 0.3 * spacing
      growth = 1 + spacing / lower
      for (band = 0; band < 16; band++) {
        base = lower * growth ^ (band - 7)
        for (k = 1; k <= points; k++)
          printf "vco %d %s %.7e\n", band, grid[k], base * growth ^ ((hz[k] - centre) / (above - centre))
      }
    }' "$fit"
}
for ratio in 8 11 14; do
  for counts in 35 100; do
    step_ring "$ratio" "$counts" > "$work/fit_step_n${ratio}_${counts}.txt" || fail "no bands 8 and 9 or precharge_v in $fit"
  done
done

# the cases of the pump code, which run at every scale
code_cases=(
  cold_start_n8
  cold_start_n11
  cold_start_n14
  "step_resolution $(step_scale 8 0.5 "$band8" "$band9")"
  refused_icp
  icp_recheck
  "icp_replaced $(scale 14 1.02 "$band15")"
  "step_too_small $(scale 11 1.03 "$band8") flat"
  "band_step_n8 1 step_n8_35"
  "band_step_n8 1 step_n8_100"
  "band_step_n11 1 step_n11_35"
  "band_step_n11 1 step_n11_100"
  "band_step_n14 1 step_n14_35"
  "band_step_n14 1 step_n14_100"
)

# the other cases, which the scale does not reach, at the bare ring's scale only
cases=(
  refused_ndiv
  "calibration_fails $(scale 14 1.6667 "$band15")"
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
unknown=0
while read -r variant scale; do
  entries=("${code_cases[@]}")
  [ "$variant" = bare ] && entries+=("${cases[@]}")
  for entry in "${entries[@]}"; do
    read -r name vco_scale ring <<< "$entry"
    case_fit=$fit
    [ -n "${ring:-}" ] && case_fit=$work/fit_$ring.txt
    arguments=(+fit="$case_fit" +case="$name")
    [ -n "${vco_scale:-}" ] && arguments+=(+vco_scale="$vco_scale")
    label=$name${ring:+.$ring}
    reported=0
    for simulator in verilator icarus; do
      out=$work/$variant/$label.$simulator.out
      err=$work/$variant/$label.$simulator.err
      if [ $simulator = verilator ]; then
        timeout $limit_s "$work/$variant/verilator/lulring_tb" +verilator+quiet "${arguments[@]}" > "$out" 2> "$err"
      else
        timeout $limit_s vvp -n "$work/$variant/lulring_tb.vvp" "${arguments[@]}" > "$out" 2> "$err"
      fi
      status=$?
      sed "s/^/$simulator at ICP_SCALE $scale: /" "$err" >&2
      [ $status -eq 0 ] || fail "$label at ICP_SCALE $scale in $simulator ended with status $status"
      count=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out")
      ran=$(sed -n 's/^cases = \([0-9][0-9]*\)$/\1/p' "$out")
      [ -n "$count" ] && [ -n "$ran" ] && [ "$(wc -l < "$out")" -eq 2 ] \
        || fail "$label at ICP_SCALE $scale in $simulator printed no result"
      failures=$((failures + count))
      reported=$((reported + ran))
    done
    [ $reported -eq 2 ] && passed_cases=$((passed_cases + 1))
  done

  timeout $limit_s vvp -n "$work/$variant/lulring_reset_tb.vvp" > "$work/$variant/reset.out" 2> "$work/$variant/reset.err"
  status=$?
  sed "s/^/icarus at ICP_SCALE $scale: /" "$work/$variant/reset.err" >&2
  [ $status -eq 0 ] || fail "the reset test at ICP_SCALE $scale ended with status $status"
  count=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$work/$variant/reset.out")
  [ -n "$count" ] && [ "$(wc -l < "$work/$variant/reset.out")" -eq 1 ] \
    || fail "the reset test at ICP_SCALE $scale printed no result"
  unknown=$((unknown + count))
done <<< "$scales"

echo "failures = $failures"
echo "cases = $passed_cases"
echo "unknown_outputs = $unknown"
