#!/usr/bin/env bash
# The sequencer through the stock OpenROAD flow on sky130hd, and its figures
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

# Start from nothing, so that no report of an earlier run can be read.
rm -rf "$work"
mkdir -p "$work/tmp" "$work/home" "$work/runtime"
chmod 700 "$work/runtime"

# The tools keep scratch files, caches and history under TMPDIR, HOME and
# XDG_RUNTIME_DIR, so all three point into our folder, and the flow runs
# from it because OpenROAD writes into its working folder. TMPDIR is
# relative because this Yosys hangs in ABC when the path is 36 characters
# or longer.
cd "$work"
if ! env TMPDIR=tmp HOME="$work/home" XDG_RUNTIME_DIR="$work/runtime" \
        make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=1 finish > flow.log 2>&1; then
    tail -n 30 flow.log >&2
    echo "sequencer_flow: the flow failed, see build/flow/flow.log" >&2
    exit 1
fi

cd "$root"
python3 -m hawser.flow_report "$work"
