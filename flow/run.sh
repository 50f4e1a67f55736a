#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
# under signoff the bench works in its own run folder, by hand in build/flow
work=${SIGNOFF_DIR:+$SIGNOFF_DIR/flow}
work=${work:-$root/build/flow}
orfs() {
    (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" "$@")
}
setting() {
    orfs -s "print-$1" | sed -n "s/^$1: //p"
}

# fresh run, so that no report of an earlier run is read
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/wake_sequencer_layout.v"
mkdir -p "$work"
if ! orfs > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "run.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi

results=$(setting RESULTS_DIR)
reports=$(setting REPORTS_DIR)
logs=$(setting LOG_DIR)
export RESULTS_DIR="$results" FLOW_DIR="$root/flow"

# each corner alone
for corner in slow fast; do
    upper=$(echo "$corner" | tr a-z A-Z)
    CORNER_NAME=$corner CORNER_LIB=$(setting "${upper}_LIB_FILES") \
        sta -no_init -no_splash -exit "$root/flow/sta.tcl" > "$reports/sta_$corner.rpt" 2>&1 || {
        echo "run.sh: OpenSTA failed at $corner, see $reports/sta_$corner.rpt" >&2
        exit 1
    }
done

# netlist with the physical cells
LAYOUT_NETLIST="$work/wake_sequencer_layout.v" \
    openroad -no_init -no_splash -exit "$root/flow/write_netlist.tcl" > "$logs/write_netlist.log" 2>&1 &&
    [ -s "$work/wake_sequencer_layout.v" ] || {
    echo "run.sh: netlist not written, see $logs/write_netlist.log" >&2
    exit 1
}

python3 "$root/flow/flow_figures.py" \
    --sta slow="$reports/sta_slow.rpt" --sta fast="$reports/sta_fast.rpt" \
    --drc "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log"
