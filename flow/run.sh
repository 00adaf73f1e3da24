#!/bin/bash
set -u -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)

fail() {
  echo "flow: $*" >&2
  exit 1
}

for tool in openroad yosys klayout make; do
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

# yosys-abc hangs on a long TMPDIR
export TMPDIR=/tmp
export LULRING_ROOT=$root
export NUM_CORES=${NUM_CORES:-2}

cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" finish \
  > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log" >&2; fail "the flow failed, see $work/flow.log"; }

cd "$root" && python3 -m flow.figures "$work" || fail "the flow's reports did not give every figure"
