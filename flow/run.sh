#!/usr/bin/env bash
# usage: flow/run.sh [ORFS target ...]
# With no target, build/flow is emptied and the whole flow runs to 6_final; a target such as
# print-RESULTS_DIR works on what is there.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)

test -n "${PDK_ROOT:-}" -a -d "${PDK_ROOT:-}/sky130A" \
  || { echo "error: PDK_ROOT must point at a folder holding sky130A (now: '${PDK_ROOT:-}')" >&2; exit 2; }
test -n "${FLOW_HOME:-}" -a -f "${FLOW_HOME:-}/Makefile" \
  || { echo "error: FLOW_HOME must point at OpenROAD-flow-scripts' flow folder (now: '${FLOW_HOME:-}')" >&2; exit 2; }
for tool in make yosys openroad klayout; do
  command -v "$tool" >/dev/null 2>&1 || { echo "error: tool '$tool' is not on PATH" >&2; exit 2; }
done

work=$root/build/flow
if [ $# -eq 0 ]; then
  rm -rf "$work"
  set -- finish
fi
mkdir -p "$work"

# ORFS leaves a few files in its working folder, so it runs from the build folder.
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@"
