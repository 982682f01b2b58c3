#!/usr/bin/env bash
# The sequencer through the kit's stock OpenROAD flow, and its routed timing at the slow and fast corners with
# one corner loaded at a time. It works in $SIGNOFF_DIR, or in build/flow when that is unset.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/flow}

fail() {
  echo "flow: $*" >&2
  exit 1
}

[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME names no OpenROAD flow scripts"
for tool in make yosys openroad klayout python3; do
  command -v "$tool" >/dev/null || fail "$tool is not installed"
done

mkdir -p "$run"
run=$(cd "$run" && pwd)
work=$run/orfs
rm -rf "$work"
mkdir -p "$work"

# Stock flow on two cores
# make runs in the run folder, since the flow leaves some files in its working directory, and without the
# caller's make flags, which could hand it more jobs.
flow_make() {
  (cd "$run" && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES=2 "$@")
}
flow_make finish >"$run/orfs.log" 2>&1 ||
  { tail -n 30 "$run/orfs.log" >&2; fail "the stock flow failed, see $run/orfs.log"; }

design=ihp-sg13g2/abemux_sequencer/base
results=$work/results/$design

# Routed timing, one corner at a time
for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  liberty=$(flow_make -s "print-$variable" | sed -n "s/^$variable: *//p") || fail "the flow can't tell its $variable"
  [[ -n ${liberty// /} ]] || fail "config.mk gives no $variable"
  for file in $liberty; do [[ -f $file ]] || fail "$variable names $file, which is missing"; done
  CORNER=$corner LIBERTY=$liberty ODB=$results/6_final.odb SPEF=$results/6_final.spef \
    SDC=$root/flow/abemux_sequencer.sdc FIGURES=$run/$corner.txt REPORT=$run/timing_$corner.rpt \
    openroad -no_init -no_splash -threads 2 -exit "$root/flow/corner_timing.tcl" >"$run/timing_$corner.log" 2>&1 ||
    { tail -n 20 "$run/timing_$corner.log" >&2; fail "timing at the $corner corner failed, see $run/timing_$corner.log"; }
done

python3 "$root/flow/figures.py" --drc "$work/reports/$design/5_route_drc.rpt" \
  --metrics "$work/logs/$design/5_2_route.json" --slow "$run/slow.txt" --fast "$run/fast.txt"
