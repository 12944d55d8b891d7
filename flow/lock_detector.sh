#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root="$(pwd)"

: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
for tool in make yosys openroad sta python3; do
    command -v "$tool" > /dev/null || { echo "Error: $tool is not on PATH" >&2; exit 1; }
done

work="${SIGNOFF_DIR:-$root/build/lock_detector_flow}"
orfs="$work/orfs"
rm -rf "$orfs"
mkdir -p "$orfs"

platform="$FLOW_HOME/platforms/ihp-sg13g2"
results="$orfs/results/ihp-sg13g2/lock_detector/base"
reports="$orfs/reports/ihp-sg13g2/lock_detector/base"
logs="$orfs/logs/ihp-sg13g2/lock_detector/base"
start=$SECONDS

# FLOW
# Three cores at most, for the router and the placer
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/lock_detector/config.mk" WORK_HOME="$orfs" NUM_CORES=3 \
    finish > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log" >&2
    echo "Error: the OpenROAD flow failed, log in $work/flow.log" >&2
    exit 1
}

# TIMING
for corner in slow fast; do
    case $corner in
        slow) liberty="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
        fast) liberty="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
    esac
    LOCK_DETECTOR_RESULTS="$results" LOCK_DETECTOR_CORNER="$corner" LOCK_DETECTOR_LIBERTY="$liberty" \
    LOCK_DETECTOR_SDC="$root/flow/lock_detector/constraint.sdc" \
        sta -no_init -exit "$root/flow/lock_detector/timing.tcl" > "$work/timing_$corner.log" 2>&1 || {
        tail -n 20 "$work/timing_$corner.log" >&2
        echo "Error: timing at the $corner corner failed, log in $work/timing_$corner.log" >&2
        exit 1
    }
done

python3 flow/lock_detector_figures.py --drc-report "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log" \
    --corner slow --corner fast --timing-log "$work/timing_slow.log" --timing-log "$work/timing_fast.log"
echo "Flow and timing took $((SECONDS - start)) s, work in $work" >&2
