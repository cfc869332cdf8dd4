#!/usr/bin/env bash
# jalcmx control logic stock flow
set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
FLOW_HOME=${FLOW_HOME:?flow: FLOW_HOME is not set}
RUN=$(realpath -m "${SIGNOFF_DIR:-$ROOT/build/flow}")
CORES=${FLOW_CORES:-2}
PLATFORM_LIB=$FLOW_HOME/platforms/ihp-sg13g2/lib
SLOW_LIB=$PLATFORM_LIB/sg13g2_stdcell_slow_1p08V_125C.lib
FAST_LIB=$PLATFORM_LIB/sg13g2_stdcell_fast_1p32V_m40C.lib

for file in "$FLOW_HOME/Makefile" "$ROOT/flow/config.mk" "$ROOT/rtl/jalcmx_ctrl.sv" "$SLOW_LIB" "$FAST_LIB"; do
    [ -f "$file" ] || { echo "flow: missing $file" >&2; exit 1; }
done
# refuse a work area that would clear the flow or the project
# The work area is emptied below, so it must hold neither $FLOW_HOME nor the project, nor lie in
# $FLOW_HOME.
WORK=$RUN/orfs
KIT=$(realpath -m "$FLOW_HOME")
for folder in "$KIT" "$ROOT"; do
    if [[ "$folder/" == "$WORK"/* || "$WORK/" == "$KIT"/* || "$RUN" == / ]]; then
        echo "flow: $RUN can't be the run folder" >&2
        exit 1
    fi
done

# start from an empty work area
rm -rf "$WORK"
rm -f "$RUN"/flow.log "$RUN"/timing_*.rpt "$RUN"/timing_*.log
mkdir -p "$WORK"
RESULTS=$WORK/results/ihp-sg13g2/jalcmx_ctrl/base
REPORTS=$WORK/reports/ihp-sg13g2/jalcmx_ctrl/base
LOGS=$WORK/logs/ihp-sg13g2/jalcmx_ctrl/base

# run synthesis to the routed and extracted design
# The flow runs from the work area, because its extraction leaves a file in the current folder.
echo "flow: stock flow in $WORK on $CORES cores"
start=$SECONDS
if ! (cd "$WORK" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" \
        WORK_HOME="$WORK" NUM_CORES="$CORES" finish > "$RUN/flow.log" 2>&1); then
    tail -30 "$RUN/flow.log" >&2
    echo "flow: the stock flow failed, see $RUN/flow.log" >&2
    exit 1
fi
echo "flow: routed in $((SECONDS - start)) s"

for file in "$RESULTS/6_final.odb" "$RESULTS/6_final.spef" "$RESULTS/6_final.gds" \
        "$REPORTS/5_route_drc.rpt" "$LOGS/5_2_route.json"; do
    [ -f "$file" ] || { echo "flow: the flow left no $file" >&2; exit 1; }
done

# time the routed design at each corner alone
time_corner() {
    echo "flow: $4 at the $1 corner"
    TIMING_ODB=$RESULTS/6_final.odb TIMING_SPEF=$RESULTS/6_final.spef \
    TIMING_SDC=$ROOT/flow/jalcmx_ctrl.sdc TIMING_LIBERTY=$2 TIMING_DELAY=$3 \
    TIMING_REPORT=$RUN/timing_$1.rpt \
        openroad -no_init -no_splash -exit "$ROOT/flow/timing.tcl" > "$RUN/timing_$1.log" 2>&1 || {
        tail -20 "$RUN/timing_$1.log" >&2
        echo "flow: timing at the $1 corner failed" >&2
        exit 1
    }
}
time_corner slow "$SLOW_LIB" max setup
time_corner fast "$FAST_LIB" min hold

# read the figures
cd "$ROOT"
python3 -m jalcmx.post_flow --drc "$REPORTS/5_route_drc.rpt" --route-metrics "$LOGS/5_2_route.json" \
    --setup "$RUN/timing_slow.rpt" --hold "$RUN/timing_fast.rpt"
