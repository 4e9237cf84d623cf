#!/bin/sh
# ------------------------------------------------------------------------------
# run.sh  sar10_ctrl through the stock OpenROAD flow on sky130hd, then its figures
# ------------------------------------------------------------------------------
# Runs from the project's root; the flow works under $SIGNOFF_DIR (build/flow
# when unset). Prints violations, slack_slow_ns, slack_fast_ns, core_area_um2.
set -eu

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
results=$work/results/sky130hd/sar10_ctrl/base
flow() {
    (cd "$work" && make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=4 "$@")
}

# Yosys's abc hangs where TERM is unset and TMPDIR is long.
export TMPDIR=/tmp TERM=${TERM:-xterm}

# The flow, in its own folder (it leaves files in the current one).
start=$(date +%s)
if ! flow > "$work/flow.log" 2>&1; then
    tail -40 "$work/flow.log" >&2
    echo "run.sh: the flow failed; log in $work/flow.log" >&2
    exit 1
fi
echo "flow took $(( $(date +%s) - start )) s"

openroad_run() {
    openroad -no_init -no_splash -threads 4 -exit "$1" > "$2" 2>&1 \
        || { tail -20 "$2" >&2; echo "run.sh: $1 failed" >&2; exit 1; }
}

# Each corner alone, with the Liberty that the flow used for it, the block's
# SDC and the flow's extraction.
export SAR10_RESULTS=$results SAR10_OUT=$work SAR10_SDC=$root/flow/constraint.sdc
for corner in slow fast; do
    var=$(echo $corner | tr a-z A-Z)_LIB_FILES
    lib=$(flow -s print-$var | sed -n "s/^$var: *//p")
    [ -f "$lib" ] || { echo "run.sh: no Liberty for the $corner corner: '$lib'" >&2; exit 1; }
    echo "$corner corner: $lib"
    SAR10_CORNER=$corner SAR10_LIB=$lib openroad_run flow/sta.tcl "$work/sta_$corner.log"
done
openroad_run flow/check.tcl "$work/check.log"

python3 flow/figures.py "$work"
