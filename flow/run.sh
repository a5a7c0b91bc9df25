#!/bin/sh
# The sequencer from RTL to GDS in the kit's OpenROAD flow, and the figures of its final timing
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-build/flow}
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no OpenROAD flow in $FLOW_HOME" >&2; exit 1; }
mkdir -p "$work" && work=$(cd "$work" && pwd) || exit 1

# A fresh run, so that no report of an earlier one is read
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" > flow.log 2>&1); then
    tail -n 20 "$work/flow.log"
    echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
    exit 1
fi
if [ ! -s "$work/results/sky130hd/colmox_seq/base/6_final.gds" ]; then
    echo "flow: the flow left no GDS" >&2
    exit 1
fi

cd "$root" && python3 -m colmox.flow "$work"
