#!/usr/bin/env bash
# Run the conversion control testbench in Icarus
set -euo pipefail

cd "$(dirname "$0")/../.."
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
CELLS="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
BUILD=build/rtl

for model in "$CELLS/primitives.v" "$CELLS/sky130_fd_sc_hd.v"; do
    if [ ! -f "$model" ]; then
        echo "missing cell model $model"
        exit 1
    fi
done
mkdir -p "$BUILD"

# Compile against the PDK's functional cell models
echo "compiling tb_scira_ctrl"
iverilog -g2012 -Wall -Wno-timescale -DFUNCTIONAL -DUNIT_DELAY=#0 \
    -s tb_scira_ctrl -o "$BUILD/tb_scira_ctrl.vvp" \
    rtl/scira_ctrl.sv tests/rtl/tb_scira_ctrl.sv \
    -l "$CELLS/primitives.v" -l "$CELLS/sky130_fd_sc_hd.v"

# Run once from each power-up mode
total_passed=0
total_failed=0
for run in mode10 mode8; do
    log="$BUILD/tb_scira_ctrl_$run.log"
    echo "running tb_scira_ctrl, power-up in $run"
    plusarg=""
    if [ "$run" = mode8 ]; then
        plusarg="+mode8"
    fi
    vvp -n "$BUILD/tb_scira_ctrl.vvp" $plusarg | tee "$log"

    # Count a run without its summary line as one failure
    summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log" | tail -n 1 || true)
    if [ -z "$summary" ]; then
        echo "no summary line in $log"
        total_failed=$((total_failed + 1))
        continue
    fi
    passed=${summary%% passed*}
    failed=${summary##*, }
    failed=${failed%% failed}
    total_passed=$((total_passed + passed))
    total_failed=$((total_failed + failed))
done

echo "$total_passed passed, $total_failed failed"
if [ "$total_failed" -ne 0 ]; then
    exit 1
fi
