#!/usr/bin/env bash
# The logic through the stock OpenROAD flow, then timing and power of the routed strip
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
cores=${FLOW_CORES:-2}

make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" SHAFLASH_ROOT="$root" \
  WORK_HOME="$work" NUM_CORES="$cores" finish

results=$work/results/sky130hd/shaflash_logic/base
reports=$work/reports/sky130hd/shaflash_logic/base
SHAFLASH_SDC="$root/flow/shaflash_logic.sdc" RESULTS_DIR="$results" REPORTS_DIR="$reports" \
LIBERTY_DIR="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" \
  openroad -exit -no_init -threads "$cores" "$root/flow/signoff_reports.tcl" \
  > "$reports/signoff_reports.log"
