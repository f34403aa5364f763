#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh: trim sequencer through ORFS, timing and SPICE netlist
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${FLOW_WORK_HOME:-$root/build/flow}")
netlist=$(realpath -m "${FLOW_NETLIST:-$root/build/trim_sequencer.spice}")
cores=${NUM_CORES:-2}
kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
kit_spice=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
kit_cdl=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl

: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"

stage=ihp-sg13g2/trim_sequencer/base
results=$work/results/$stage
reports=$work/reports/$stage

# ORFS does not follow changes of its variables, so every run starts clean.
rm -rf "$work"/{logs,objects,reports,results}/"$stage" "$netlist"

# place and route
make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  FLOW_VARIANT=base \
  NUM_CORES="$cores" \
  finish

# timing, one corner a session
for corner in slow fast; do
  case $corner in
    slow) liberty=$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  TIMING_CORNER=$corner \
  TIMING_LIBERTY=$liberty \
  TIMING_NETLIST=$results/6_final.v \
  TIMING_SPEF=$results/6_final.spef \
  TIMING_SDC=$root/flow/constraint.sdc \
    sta -no_init -no_splash -exit "$root/flow/timing.tcl" > "$reports/timing_$corner.rpt"
done

# standard-cell netlist
CDL_DB=$results/6_final.odb \
CDL_MASTERS=$kit_cdl \
CDL_OUT=$results/6_final.cdl \
  openroad -exit -no_init -no_splash "$root/flow/cdl.tcl" > "$reports/cdl.log"
python3 "$root/flow/spice.py" "$results/6_final.cdl" "$results/6_final.spef" \
  "$kit_cdl" "$kit_spice" "$netlist"
