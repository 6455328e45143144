#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh   the logic through the stock OpenROAD flow
# ------------------------------------------------------------------------------
# Usage: flow/run.sh [WORK]   (default build/flow; emptied first).  Runs synthesis to the
# finished layout on sky130hd with flow/config.mk; the reports stay under WORK.  The flow's
# LVS target fails as installed and is not called.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")

#---- tools and kit ------------------------------------------------------------------
for tool in make yosys openroad; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not on this machine" >&2; exit 1; }
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] \
  || { echo "flow: FLOW_HOME does not hold the OpenROAD flow scripts" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] \
  || { echo "flow: PDK_ROOT does not hold sky130A's sky130_fd_sc_hd" >&2; exit 1; }

#---- run ------------------------------------------------------------------------------
rm -rf "$work"
mkdir -p "$work"
export RESTROBE_ROOT="$root"
export TMPDIR=/tmp                      # yosys-abc's scratch files
export NUM_CORES="${RESTROBE_FLOW_CORES:-4}"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  synth floorplan place cts route finish
