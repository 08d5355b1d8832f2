#!/usr/bin/env bash
# Stock ORFS flow on rtl/ctrl.sv for ihp-sg13g2, then OpenSTA on the routed design at each corner.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME is not set}"
cores=${FLOW_CORES:-2}

orfs() {
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="$cores" "$@"
}
setting() {
  orfs -s "print-$1" | sed -n "s/^$1: //p"
}

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# flow
orfs finish

# slack, one corner at a time
results=$(setting RESULTS_DIR)
for corner in slow fast; do
  SLACK_CORNER=$corner SLACK_LIBERTY=$(setting "${corner^^}_LIB_FILES") SLACK_SDC=$root/flow/ctrl.sdc \
  SLACK_ODB=$results/6_final.odb SLACK_SPEF=$results/6_final.spef \
    openroad -no_init -no_splash -threads "$cores" -exit "$root/flow/slack.tcl" \
    > "$work/slack_$corner.log" 2>&1
done
