#!/bin/bash
# amp_cal place and route
set -euo pipefail

project=$(cd "$(dirname "$0")/.." && pwd)
work=$project/build/flow
results=$work/results/ihp-sg13g2/amp_cal/base
reports=$work/reports/ihp-sg13g2/amp_cal/base

# Start from an empty work area
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Run the stock flow to the final layout
echo "flow: synthesis to final layout in $work" >&2
make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" \
  DESIGN_CONFIG="$project/flow/config.mk" PROJECT_DIR="$project" \
  WORK_HOME="$work" NUM_CORES=2 finish

# Time each corner alone on the routed block
# The flow's last report gives only the worse of the two corners, so each
# corner is timed again with its own Liberty and the flow's extracted SPEF.
for corner in slow fast; do
  echo "flow: timing the $corner corner" >&2
  CORNER=$corner PROJECT_DIR="$project" RESULTS_DIR="$results" \
    REPORT="$reports/7_timing_$corner.rpt" \
    openroad -no_init -no_splash -threads 2 -exit "$project/flow/corner_timing.tcl"
done
