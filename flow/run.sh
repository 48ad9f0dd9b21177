#!/bin/sh
# Takes the lane logic (cutos_logic) through the kit's stock OpenROAD flow, then times the
# routed layout at the slow and the fast corner, each in a session of its own, and checks
# its antennas.
#   flow/run.sh WORK     WORK gets the flow's objects, logs, reports and results, and timing/
# FLOW_CORES (default 4) threads for the flow's placement and routing.
set -eu
work=${1:?usage: flow/run.sh WORK}
root=$(cd "$(dirname "$0")/.." && pwd)
for tool in make yosys openroad klayout; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done
[ -d "${FLOW_HOME:-}/platforms/ihp-sg13g2" ] || { echo "flow: FLOW_HOME has no ihp-sg13g2 platform" >&2; exit 1; }
mkdir -p "$work"
work=$(cd "$work" && pwd)

make -C "$FLOW_HOME" WORK_HOME="$work" DESIGN_CONFIG="$root/flow/config.mk" \
     NUM_CORES="${FLOW_CORES:-4}" > "$work/flow.log" 2>&1 ||
  { tail -n 30 "$work/flow.log" >&2; echo "flow: the stock flow failed ($work/flow.log)" >&2; exit 1; }

mkdir -p "$work/timing"
for corner in slow fast; do
  FLOW_WORK="$work" FLOW_CORNER="$corner" \
    openroad -exit -no_init -threads 1 "$root/flow/timing.tcl" > "$work/timing/$corner.log" 2>&1 ||
    { tail -n 30 "$work/timing/$corner.log" >&2; echo "flow: timing at $corner failed" >&2; exit 1; }
done
