#!/usr/bin/env bash
# Run the logic bench and the reset test in Icarus
set -euo pipefail

cd "$(dirname "$0")/../.."
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
CELLS="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
OUT=${SIGNOFF_DIR:-build/logic}
PARAMS=tests/cases/model_nominal.params

for model in "$CELLS/primitives.v" "$CELLS/sky130_fd_sc_hd.v"; do
    if [ ! -f "$model" ]; then
        echo "missing cell model $model"
        exit 1
    fi
done
mkdir -p "$OUT"

# Read the model parameters, with noise and mismatch off so that every code is exact
plusargs=$(python3 -c "
import sys
sys.path.insert(0, 'model')
import run_model
params = run_model.read_params('$PARAMS')
print(' '.join(run_model.plusargs(params, noise=False, mismatch=False)))
")

# Compile the package first, then the model, the conversion control and each bench
sources="model/scira_model_pkg.sv $(ls model/*.sv | grep -v -e '_pkg\.sv$' -e '_tb\.sv$') rtl/scira_ctrl.sv"
for bench in tb_scira_logic tb_scira_reset; do
    echo "compiling $bench"
    iverilog -g2012 -Wall -Wno-timescale -DFUNCTIONAL -DUNIT_DELAY=#0 \
        -s "$bench" -o "$OUT/$bench.vvp" $sources "tests/logic/$bench.sv" \
        -l "$CELLS/primitives.v" -l "$CELLS/sky130_fd_sc_hd.v" > "$OUT/$bench.compile.log" 2>&1 \
        || { echo "$bench does not compile, see $OUT/$bench.compile.log"; exit 1; }
done

# Print a log's lines, except its figures, which are printed once at the end
show() {
    grep -v -e ' = ' -e '\$finish called' "$1" || true
}

# Run the bench around the model
echo "running tb_scira_logic"
vvp -n "$OUT/tb_scira_logic.vvp" $plusargs > "$OUT/tb_scira_logic.log" 2>&1 \
    || { show "$OUT/tb_scira_logic.log"; echo "tb_scira_logic did not run to its end"; exit 1; }
show "$OUT/tb_scira_logic.log"
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$OUT/tb_scira_logic.log" | tail -n 1)
if [ -z "$failures" ]; then
    echo "no failures line in $OUT/tb_scira_logic.log"
    exit 1
fi

# Run the reset test with MODE8 at 0, 1 and unknown, from each kind of power-up
unknowns=0
for mode in 0 1 x; do
    for start in held edge; do
        log="$OUT/tb_scira_reset_mode${mode}_$start.log"
        extra=""
        if [ "$start" = edge ]; then
            extra="+reset_edge"
        fi
        echo "running tb_scira_reset, MODE8 $mode, reset $start"
        vvp -n "$OUT/tb_scira_reset.vvp" $plusargs "+mode8=$mode" $extra > "$log" 2>&1 \
            || { show "$log"; echo "tb_scira_reset did not run to its end"; exit 1; }
        show "$log"
        count=$(sed -n 's/^reset_unknowns = \([0-9][0-9]*\)$/\1/p' "$log" | tail -n 1)
        if [ -z "$count" ]; then
            echo "no reset_unknowns line in $log"
            exit 1
        fi
        unknowns=$((unknowns + count))
    done
done

echo "failures = $failures"
echo "reset_unknowns = $unknowns"
