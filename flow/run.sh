#!/bin/sh
# sar_controller through the stock OpenROAD flow into build/flow, then each corner timed alone
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
stage=sky130hd/sar_controller/base

rm -rf "$work"
mkdir -p "$work"

# the flow's log stays out of the bench's output, where its "name = value" lines would read as figures
if ! make -C "$FLOW_HOME" -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: make finish failed, see $work/flow.log" >&2
    exit 1
fi

for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95; do
    name=${corner%%:*}
    if ! RESULTS_DIR=$work/results/$stage REPORTS_DIR=$work/reports/$stage \
            CONTROLLER_SDC=$root/flow/sar_controller.sdc \
            CORNER=$name CORNER_LIB=$lib/sky130_fd_sc_hd__${corner#*:}.lib \
            openroad -exit -no_init -threads 1 -log "$work/logs/$stage/6_slack_$name.log" \
            "$root/flow/corner_slack.tcl" > /dev/null 2>&1; then
        tail -n 20 "$work/logs/$stage/6_slack_$name.log" >&2
        echo "flow: timing at the $name corner failed" >&2
        exit 1
    fi
done
