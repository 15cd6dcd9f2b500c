#!/bin/sh
set -eu

root=$(pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/holt_sequencer/base
logs=$work/logs/ihp-sg13g2/holt_sequencer/base
reports=$work/reports/ihp-sg13g2/holt_sequencer/base
liberty=$FLOW_HOME/platforms/ihp-sg13g2/lib

# Yosys's abc hangs on a long TMPDIR when TERM is unset or dumb.
export TMPDIR=/tmp

# Flags and command-line variables of an outer make would reach the flow's own.
unset MAKEFLAGS MFLAGS MAKELEVEL

# FLOW
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 >"$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow failed, log in $work/flow.log" >&2
  exit 1
fi
echo "flow took $(($(date +%s) - start)) s"

# STA, ONE CORNER A SESSION
for corner in slow fast; do
  case $corner in
    slow) lib=$liberty/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$liberty/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  if ! LIBERTY=$lib NETLIST=$results/6_final.v SPEF=$results/6_final.spef SDC=$root/flow/constraint.sdc \
      sta -no_init -no_splash -exit "$root/flow/sta.tcl" >"$work/sta_$corner.log" 2>&1; then
    tail -n 20 "$work/sta_$corner.log" >&2
    echo "sta failed at the $corner corner" >&2
    exit 1
  fi
done

# FIGURES
python3 "$root/tools/flow_figures.py" \
  --sta-slow "$work/sta_slow.log" --sta-fast "$work/sta_fast.log" \
  --route-log "$logs/5_2_route.log" --route-report "$reports/5_route_drc.rpt"
