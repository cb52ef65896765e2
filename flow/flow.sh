#!/usr/bin/env bash
# ------------------------------------------------------------------
# flow.sh: lane logic through the stock OpenROAD flow
# ------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)

# sign-off gives the bench its netlist; the logic has no analog cell in it
if [[ -n "${SIGNOFF_NETLIST:-}" ]]; then
  test -r "$SIGNOFF_NETLIST" || { echo "flow: cannot read $SIGNOFF_NETLIST"; exit 1; }
fi

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
test -f "$FLOW_HOME/Makefile" || { echo "flow: no OpenROAD flow in $FLOW_HOME"; exit 1; }
for tool in openroad yosys klayout; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not installed"; exit 1; }
done

# a fresh work folder, the run's own under sign-off
# Sign-off starts the flow after the lane's other benches, so its routing
# runs on four threads to end with them.
work=$(realpath -m "${SIGNOFF_DIR:-$root/build}/flow")
rm -rf "$work"
mkdir -p "$work"
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" LANE_ROOT="$root" WORK_HOME="$work" \
  NUM_CORES=4 finish > "$work/flow.log" 2>&1 \
  || { tail -n 40 "$work/flow.log"; echo "flow: the stock flow failed, log in $work/flow.log"; exit 1; }

python3 flow/figures.py "$work"
