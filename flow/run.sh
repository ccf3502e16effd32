#!/usr/bin/env bash
# The sequencer through the stock OpenROAD flow on sky130hd, and its figures
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

# Start from nothing, so that no report of an earlier run can be read.
rm -rf "$work"
mkdir -p "$work/tmp" "$work/runtime"
chmod 700 "$work/runtime"

# scratch files of Yosys, ABC and Qt
export TMPDIR=$work/tmp XDG_RUNTIME_DIR=$work/runtime

# The flow's tools write some files into their working folder, so it runs
# from ours and never from FLOW_HOME.
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=1 finish > flow.log 2>&1; then
    tail -n 30 flow.log >&2
    echo "sequencer_flow: the flow failed, see build/flow/flow.log" >&2
    exit 1
fi

cd "$root"
python3 -m hawser.flow_report "$work"
