#!/bin/sh
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/logic/flow}" && cd "${1:-$root/build/logic/flow}" && pwd)
: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT LOGIC_HOME="$root"

# the flow starts from the project's own synthesis, the netlist of the gate-level tests
LOGIC_SYNTH_NETLIST="$work/flash_logic.v" TMPDIR=/tmp yosys -q -l "$work/synth.log" -c "$root/logic/synth.tcl" > /dev/null 2>&1 || {
    tail -20 "$work/synth.log"
    exit 1
}
export LOGIC_SYNTH_NETLIST="$work/flash_logic.v"

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/logic/config.mk" WORK_HOME="$work" NUM_CORES=2 > "$work/flow.log" 2>&1 || {
    tail -20 "$work/flow.log"
    exit 1
}

results="$work/results/sky130hd/flash_logic/base"
LOGIC_ODB="$results/6_final.odb" LOGIC_SPEF="$results/6_final.spef" LOGIC_RESULTS="$work" \
    openroad -no_init -no_splash -exit "$root/logic/report.tcl" > "$work/report.log" 2>&1 || {
    tail -20 "$work/report.log"
    exit 1
}
cat "$work/report.log"
