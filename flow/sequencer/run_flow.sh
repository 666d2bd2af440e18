#!/usr/bin/env bash
# ------------------------------------------------------------------
# run_flow.sh   sequencer through the stock OpenROAD flow
# ------------------------------------------------------------------
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
work="$root/build/flow/sequencer"
config="$root/flow/sequencer/config.mk"
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# flow
rm -rf "$work"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=2 finish \
        > "$work/flow.log" 2>&1; then
    tail -40 "$work/flow.log" >&2
    exit 1
fi

# figures
python3 "$root/tdc/logic/flow_figures.py" "$work"
