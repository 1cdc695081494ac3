#!/usr/bin/env bash
# Usage: flow/run_flow.sh [work folder], from the project root; build/flow by default.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-build/flow}" && cd "${1:-build/flow}" && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"

# yosys's abc hangs under a long TMPDIR or a dumb terminal
export TMPDIR=/tmp
if [[ -z ${TERM:-} || $TERM == dumb ]]; then export TERM=xterm; fi

# Every run starts from synthesis, because make sees no change to config.mk or the SDC.
rm -rf "$work"/{logs,objects,reports,results}

# The flow's lvs target fails as installed, so the run stops at finish.
make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    finish
