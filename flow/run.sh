#!/bin/sh
# rivtoll_trim through the stock ORFS flow to a routed block; run from the project's root
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
: "${FLOW_HOME:=/opt/orfs/flow}"

# ORFS only rebuilds on time stamps, so every run starts from an empty folder
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES=2 \
  finish
