#!/usr/bin/env bash
# Place and route the conversion control with the stock OpenROAD flow
set -euo pipefail

cd "$(dirname "$0")/.."
root=$(pwd)
work=$root/build/flow
results=$work/results/sky130hd/scira_ctrl/base
reports=$work/reports/sky130hd/scira_ctrl/base
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"

# Drop the routed netlist if any step fails, so that make runs the flow again
trap 'status=$?; [ $status -eq 0 ] || rm -f "$results/6_final.v"' EXIT

# Run every stage, from synthesis to the final report, on six threads: the
# routers' pin access takes most of the time, and the routed netlist is the
# same as on two.
# Start from an empty folder: the flow's own make does not see every input.
echo "flow: running ORFS into $work"
rm -rf "$work"
mkdir -p "$work"
TIMEFORMAT="flow: %R s elapsed, %U s user, %S s system"
# The flow's own make runs serially: under a parallel make its stages race,
# so the caller's job server is dropped.
time env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=6 finish > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log"
    echo "flow: ORFS failed, see $work/flow.log"
    exit 1
}

# Time each Liberty corner on its own, as the flow's two-corner session
# could mix them
lib_of() {
    make --no-print-directory -s -f "$root/flow/config.mk" -f - print <<< \
        "print: ; @echo \$(${1^^}_LIB_FILES)"
}
for corner in slow fast; do
    echo "flow: timing the routed netlist at the $corner corner"
    time SCIRA_CORNER=$corner SCIRA_LIB=$(lib_of $corner) SCIRA_RESULTS=$results \
        SCIRA_SDC=$root/flow/constraint.sdc SCIRA_REPORT=$reports/scira_$corner.rpt \
        openroad -threads 1 -no_init -exit flow/corner_sta.tcl > "$work/sta_$corner.log" 2>&1 || {
        tail -n 20 "$work/sta_$corner.log"
        echo "flow: timing at the $corner corner failed, see $work/sta_$corner.log"
        exit 1
    }
done
echo "flow: routed netlist in $results/6_final.v"
