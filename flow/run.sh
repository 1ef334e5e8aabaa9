#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"
orfs=$work/orfs
results=$orfs/results/ihp-sg13g2/pcg_bist/base
logs=$orfs/logs/ihp-sg13g2/pcg_bist/base
libraries=$FLOW_HOME/platforms/ihp-sg13g2/lib
mkdir -p "$work"
rm -rf "$orfs"
TIMEFORMAT='flow CPU time: %U s user, %S s system, %R s wall'

time {
  # STOCK FLOW
  if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" NUM_CORES=1 finish \
      > "$work/flow.log" 2>&1; then
    tail -30 "$work/flow.log" >&2
    echo "the flow failed, see $work/flow.log" >&2
    exit 1
  fi

  # ROUTED TIMING
  # OpenRCX writes the clock buffers' names with escaped brackets, which OpenSTA then can't find, and
  # leaves the clock tree without parasitics. The names are unescaped before the SPEF is read.
  sed -e 's/\\\[/[/g' -e 's/\\\]/]/g' "$results/6_final.spef" > "$work/pcg_bist.spef"
  for corner in slow fast; do
    case $corner in
      slow) liberty=$libraries/sg13g2_stdcell_slow_1p08V_125C.lib ;;
      fast) liberty=$libraries/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    LIBERTY=$liberty RESULTS=$results SPEF=$work/pcg_bist.spef BIST_SDC=$root/flow/pcg_bist.sdc \
      openroad -no_init -exit "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1
  done
}

python3 "$root/flow/figures.py" "$work/timing_slow.log" "$work/timing_fast.log" "$logs/5_2_route.log"
