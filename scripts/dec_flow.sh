#!/usr/bin/env bash
# ------------------------------------------------------------------------
# dec_flow.sh  decimator through the stock ORFS flow, then its slack
# ------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run_dir=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
threads=${FLOW_THREADS:-2}
liberty_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

: "${FLOW_HOME:?FLOW_HOME is not set}"
mkdir -p "$run_dir"
cd "$run_dir"

# ---- stock flow ---------------------------------------------------------
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$run_dir" \
        NUM_CORES="$threads" > flow.log 2>&1; then
    tail -n 40 flow.log >&2
    echo "dec_flow: the flow failed, see $run_dir/flow.log" >&2
    exit 1
fi
echo "dec_flow: flow took $(( $(date +%s) - start )) s"

results=$run_dir/results/sky130hd/kv_sinc3/base
export ROUTED_ODB=$results/6_final.odb
export ROUTED_SPEF=$results/6_final.spef
export DECIMATOR_SDC=$root/flow/constraint.sdc

# ---- one corner at a time -----------------------------------------------
declare -A corner_lib=(
    [slow]=sky130_fd_sc_hd__ss_100C_1v60.lib
    [fast]=sky130_fd_sc_hd__ff_n40C_1v95.lib
)

for corner in slow fast; do
    export CORNER_LIB=$liberty_dir/${corner_lib[$corner]}
    log=$run_dir/slack_$corner.log
    rm -f "$log"
    if ! openroad -no_init -exit -threads 1 "$root/scripts/dec_slack.tcl" > "$log" 2>&1; then
        tail -n 20 "$log" >&2
        echo "dec_flow: timing at the $corner corner failed" >&2
        exit 1
    fi
done

# ---- figures ------------------------------------------------------------
PYTHONPATH=$root${PYTHONPATH:+:$PYTHONPATH} python3 -m kurvane.flow_figures "$run_dir"
