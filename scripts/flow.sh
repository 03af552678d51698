#!/usr/bin/env bash
# Clovane control logic flow
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=${1:-build/flow}
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make openroad yosys klayout; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is missing" >&2; exit 1; }
done

# Start from an empty run folder
rm -rf "$work"
mkdir -p "$work"
work=$(cd "$work" && pwd)
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")
results=$work/results/sky130hd/clovane_ctrl/base
start=$(date +%s)

# Run the stock flow to the routed and filled design
echo "flow: stock flow in $work"
"${orfs[@]}" NUM_CORES="${FLOW_CORES:-2}" finish > "$work/flow.log" 2>&1 || {
  tail -n 30 "$work/flow.log" >&2
  echo "flow: the stock flow failed; see $work/flow.log" >&2
  exit 1
}
echo "flow: routed in $(( $(date +%s) - start )) s"

# Time the final design at each corner with that corner's Liberty alone
for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  liberty=$("${orfs[@]}" -s "print-$variable" | sed -n "s/^$variable: //p")
  [ -f "$liberty" ] || { echo "flow: no Liberty for $corner ($liberty)" >&2; exit 1; }
  echo "flow: timing at $corner with $(basename "$liberty")"
  CORNER=$corner LIBERTY=$liberty ODB=$results/6_final.odb SPEF=$results/6_final.spef \
    SDC=$root/flow/clovane_ctrl.sdc \
    openroad -no_init -no_splash -exit -threads 1 flow/sta.tcl > "$work/sta_$corner.rpt" 2>&1 || {
    tail -n 20 "$work/sta_$corner.rpt" >&2
    echo "flow: timing at $corner failed; see $work/sta_$corner.rpt" >&2
    exit 1
  }
done
echo "flow: done in $(( $(date +%s) - start )) s"
