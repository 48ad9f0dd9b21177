#!/bin/sh
# usage: flow/run.sh WORK   (FLOW_CORES threads, default 4)
set -eu
work=${1:?usage: flow/run.sh WORK}
root=$(cd "$(dirname "$0")/.." && pwd)
for tool in make yosys openroad klayout; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done
[ -d "${FLOW_HOME:-}/platforms/ihp-sg13g2" ] || { echo "flow: FLOW_HOME has no ihp-sg13g2 platform" >&2; exit 1; }
mkdir -p "$work"
work=$(cd "$work" && pwd)

# STOCK FLOW
make -C "$FLOW_HOME" WORK_HOME="$work" DESIGN_CONFIG="$root/flow/config.mk" \
     NUM_CORES="${FLOW_CORES:-4}" > "$work/flow.log" 2>&1 ||
  { tail -n 30 "$work/flow.log" >&2; echo "flow: the stock flow failed ($work/flow.log)" >&2; exit 1; }

# TIMING
# One session a corner: with both libraries loaded, a generated clock's latency mixes them.
mkdir -p "$work/timing"
for corner in slow fast; do
  FLOW_WORK="$work" FLOW_CORNER="$corner" \
    openroad -exit -no_init -threads 1 "$root/flow/timing.tcl" > "$work/timing/$corner.log" 2>&1 ||
    { tail -n 30 "$work/timing/$corner.log" >&2; echo "flow: timing at $corner failed" >&2; exit 1; }
done
