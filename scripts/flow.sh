#!/usr/bin/env bash
# Routes sar_logic with the stock ORFS flow into build/flow.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export TMPDIR=/tmp
# Two threads: on 8 cores eight took 674 CPU seconds against 400 and finished no sooner (284 s
# against 268 s), with the same routed netlist and DEF.
cores="${NUM_CORES:-2}"

# a fresh run, so that no stale result survives a failed step
work=$root/build/flow
rm -rf "$work"
mkdir -p "$work"

# The flow's make runs its steps in order: a jobserver from a parallel make above it (MAKEFLAGS)
# would run them side by side, which its Makefile does not allow for.
unset MAKEFLAGS MFLAGS
start=$(date +%s)
if ! make -C "$work" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)" \
    NUM_CORES="$cores" finish drc > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  rm -rf "$work/results"
  echo "flow: failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow: sar_logic routed in $(( $(date +%s) - start )) s on $cores cores"
