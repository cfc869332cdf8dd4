#!/usr/bin/env bash
# jalcmx logic benches in Icarus
set -euo pipefail

BENCH=${1:-}
OUT=${SIGNOFF_DIR:-build/logic}

# pick the sources of the bench
case "$BENCH" in
    logic)
        SOURCES="benches/logic_tb.sv rtl/jalcmx_ctrl.sv rtl/jalcmx_model.sv" ;;
    logic_reset)
        SOURCES="benches/logic_reset_tb.sv rtl/jalcmx_ctrl.sv" ;;
    *)
        echo "logic_bench: unknown bench '$BENCH', expected logic or logic_reset" >&2
        exit 1 ;;
esac
for file in $SOURCES; do
    [ -f "$file" ] || { echo "logic_bench: missing $file" >&2; exit 1; }
done
mkdir -p "$OUT"

# compile and run
echo "logic_bench: iverilog on $SOURCES"
iverilog -g2012 -o "$OUT/$BENCH.vvp" $SOURCES
echo "logic_bench: vvp $OUT/$BENCH.vvp"
vvp -n "$OUT/$BENCH.vvp"
