#!/usr/bin/env bash
# ------------------------------------------------------------------
# reset.sh: builds and runs the Icarus reset test of rx_logic
# ------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

# sign-off gives the bench its netlist; the logic has no analog cell in it
if [[ -n "${SIGNOFF_NETLIST:-}" ]]; then
  test -r "$SIGNOFF_NETLIST" || { echo "reset: cannot read $SIGNOFF_NETLIST"; exit 1; }
fi

command -v iverilog >/dev/null || { echo "reset: iverilog is not installed"; exit 1; }
command -v vvp >/dev/null || { echo "reset: vvp is not installed"; exit 1; }

# one time unit for every module, 1 ns with 1 ps steps
build=build/rtl/reset
mkdir -p "$build"
echo '+timescale+1ns/1ps' > "$build/timescale.cmd"
iverilog -g2012 -Wall -c "$build/timescale.cmd" -o "$build/reset_test.vvp" -s reset_test \
  rtl/*.sv tb/reset_test.sv
vvp -n "$build/reset_test.vvp" | tee "$build/reset_test.log"

grep -Eq '^unknown_outputs = [0-9]+$' "$build/reset_test.log" \
  || { echo "reset: no unknown_outputs figure"; exit 1; }
