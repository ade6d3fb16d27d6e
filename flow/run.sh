#!/bin/bash
# Nerquad logic through the stock OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
export NERQUAD_ROOT=$root
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
cores=${NUM_CORES:-2}
results=$work/results/sky130hd/nerquad_logic/base

# Start from an empty folder so that no stage is reused from an older run
echo "flow: emptying $work"
rm -rf "$work"/{logs,objects,reports,results} "$work/nerquad_logic.rpt"

# Run the flow
echo "flow: running the stock flow on $cores cores, log in $work/logs"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" finish

# Report both corners and the typical one
echo "flow: timing and power of the routed design into $work/nerquad_logic.rpt"
RESULTS_DIR=$results SDC_FILE=$root/flow/nerquad_logic.sdc REPORT_FILE=$work/nerquad_logic.rpt \
  openroad -exit -no_init -threads "$cores" "$root/flow/report.tcl"
cat "$work/nerquad_logic.rpt"
