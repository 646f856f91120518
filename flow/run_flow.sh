#!/bin/sh
# Usage: flow/run_flow.sh WORK_HOME
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)

# The stock flow does not track the SDC or the hooks, so every run starts clean.
rm -rf "$work/objects" "$work/logs" "$work/reports" "$work/results"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-2}" finish
