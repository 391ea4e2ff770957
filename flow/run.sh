#!/usr/bin/env bash
# caval_ctrl through the stock OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/caval_ctrl/base
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# start from an empty run folder, so that every step runs again
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# run the flow to its final report
echo "flow: running the stock flow into $work"
start=$(date +%s)
export CAVAL_ROOT=$root
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish 2>&1 \
    | tee flow.log | sed -n -u 's/^Running .*, stage /flow: stage /p'; then
  tail -30 flow.log
  echo "flow: the stock flow failed (see $work/flow.log)"
  exit 1
fi
echo "flow: finished in $(( $(date +%s) - start )) s"

# keep the routed netlist and its parasitics where the benches read them
for name in v def spef; do
  test -s "$results/6_final.$name" || { echo "flow: no 6_final.$name"; exit 1; }
  cp "$results/6_final.$name" "$work/caval_ctrl.$name"
done
grep -q '^module caval_ctrl' "$work/caval_ctrl.v" || { echo "flow: caval_ctrl.v holds no module caval_ctrl"; exit 1; }
echo "flow: wrote the routed netlist, DEF and SPEF as $work/caval_ctrl.*"
