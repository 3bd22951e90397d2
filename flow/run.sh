#!/usr/bin/env bash
# vt_seq through the stock OpenROAD flow
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
results=$work/results/sky130hd/vt_seq/base
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-2}

# start clean, so that no stale result is judged
rm -rf "$work"
mkdir -p "$work/judge"

# run the stock flow
echo "flow: vt_seq on $NUM_CORES cores"
start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  > "$work/make.log" 2>&1 || { tail -n 30 "$work/make.log"; echo "flow: make failed" >&2; exit 1; }
echo "flow: routed in $(( $(date +%s) - start )) s"

# judge each corner in its own session
judge() {
  FLOW_RESULTS=$results FLOW_SDC=$root/flow/vt_seq.sdc CORNER=$1 CORNER_LIB=$libs/$2 \
  CORNER_RCX=$rules/$3 CORNER_OUT=$work/judge/$1.txt \
    openroad -no_init -no_splash -exit "$root/flow/corner.tcl" > "$work/judge/$1.log" 2>&1 \
    || { tail -n 20 "$work/judge/$1.log"; echo "flow: $1 corner failed" >&2; exit 1; }
  grep "^$1: " "$work/judge/$1.log"
}
judge slow sky130_fd_sc_hd__ss_100C_1v60.lib rules.openrcx.sky130A.max.calibre
judge fast sky130_fd_sc_hd__ff_n40C_1v95.lib rules.openrcx.sky130A.min.calibre
echo "flow: done in $(( $(date +%s) - start )) s"
