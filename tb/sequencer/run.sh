#!/bin/sh
set -u

out="${SIGNOFF_DIR:-build/sequencer}"
mkdir -p "$out" || exit 1

run() {
    name=$1
    figure=$2
    shift 2
    rm -f "$out/$name.vvp" "$out/$name.log"
    iverilog -g2012 -s "$name" -o "$out/$name.vvp" "$@" || { echo "$name: compile failed"; return 1; }
    vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1
    code=$?
    cat "$out/$name.log"
    [ $code -eq 0 ] || { echo "$name: vvp exited with $code"; return 1; }
    grep -q "^$figure = [0-9][0-9]*\$" "$out/$name.log" || { echo "$name: no $figure figure"; return 1; }
}

failed=""
run sequencer_tb failures rtl/wake_sequencer.sv model/cuediffdriver_model.sv tb/sequencer/sequencer_tb.sv || failed="$failed sequencer_tb"
run reset_tb unknown_outputs rtl/wake_sequencer.sv tb/sequencer/reset_tb.sv || failed="$failed reset_tb"

# last line, which signoff quotes
[ -z "$failed" ] || { echo "failed:$failed"; exit 1; }
