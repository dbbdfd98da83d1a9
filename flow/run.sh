#!/usr/bin/env bash
# the stock flow for the correlator; outputs in the folder given, build/flow by default
set -euo pipefail
project=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$project/build/flow}")
# a fresh run every time, since make would keep the results of an earlier one
rm -rf "$work"/{logs,objects,reports,results}
mkdir -p "$work"
make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$project/flow/config.mk" PROJECT="$project" \
  WORK_HOME="$work" NUM_CORES=1 finish
