#!/bin/bash
set -u -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)

fail() {
  echo "flow: $*" >&2
  exit 1
}

for tool in openroad yosys klayout make python3; do
  command -v "$tool" > /dev/null || fail "$tool is not installed"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the OpenROAD flow scripts"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] || fail "no sky130_fd_sc_hd Liberty under PDK_ROOT"

if [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$SIGNOFF_DIR/flow
else
  work=$root/build/flow
fi
rm -rf "$work"
mkdir -p "$work" || fail "cannot make $work"

# one hardening for each variant's pump-code scale
scales=$(cd "$root" && python3 -c 'from model.control import ICP_SCALES
for variant, scale in ICP_SCALES.items(): print(variant, scale)') || fail "cannot read ICP_SCALES from model/control.py"
[ -n "$scales" ] || fail "model/control.py gives no ICP_SCALES"

# yosys-abc hangs on a long TMPDIR
export TMPDIR=/tmp
export LULRING_ROOT=$root

# The hardenings run side by side on NUM_CORES between them, so the bench keeps the cores and
# about the wall time of a single hardening.
cores=${NUM_CORES:-2}
variants=()
pids=()
while read -r variant scale; do
  variants+=("$variant")
  mkdir -p "$work/$variant"
  (cd "$work/$variant" && LULRING_ICP_SCALE=$scale NUM_CORES=$(( (cores + 1) / 2 )) \
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" finish > flow.log 2>&1) &
  pids+=($!)
done <<< "$scales"

failed=0
for i in "${!variants[@]}"; do
  if ! wait "${pids[$i]}"; then
    tail -n 40 "$work/${variants[$i]}/flow.log" >&2
    echo "flow: the ${variants[$i]} hardening failed, see $work/${variants[$i]}/flow.log" >&2
    failed=1
  fi
done
[ $failed -eq 0 ] || exit 1

folders=()
for variant in "${variants[@]}"; do
  folders+=("$work/$variant")
done
cd "$root" && python3 -m flow.figures "${folders[@]}" || fail "the flow's reports did not give every figure"
