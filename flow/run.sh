#!/usr/bin/env bash
# Stock OpenROAD-flow-scripts run of umabias_sar, then DRC and timing at each Liberty corner
set -euo pipefail

project=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$project/build/flow}" && cd "${1:-$project/build/flow}" && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
config=$project/flow/config.mk

# Start clean, since make would keep results older than a changed SDC or config
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
cd "$work"

# The flow's make lvs fails with the platform as installed, so LVS is left out.
make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" DESIGN_CONFIG="$config" WORK_HOME="$work" finish
make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" DESIGN_CONFIG="$config" WORK_HOME="$work" drc

results=$work/results/ihp-sg13g2/umabias_sar/base
reports=$work/reports/ihp-sg13g2/umabias_sar/base
platform=$flow_home/platforms/ihp-sg13g2
for corner in slow fast; do
  case $corner in
    slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  STA_LIBERTY=$liberty STA_ODB=$results/6_final.odb STA_SPEF=$results/6_final.spef \
    STA_SDC=$project/flow/umabias_sar.sdc STA_CORNER=$corner \
    openroad -threads 2 -no_init -exit "$project/flow/sta.tcl" > "$reports/sta_$corner.rpt" 2>&1
done
