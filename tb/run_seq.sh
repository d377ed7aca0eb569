#!/bin/sh
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/tb}
mkdir -p "$out"

# compile
if ! iverilog -g2012 -Wall -o "$out/wake_sequencer_tb.vvp" \
        "$root/rtl/wake_sequencer.sv" "$root/tb/wake_analog_model.sv" "$root/tb/wake_sequencer_tb.sv" \
        > "$out/compile.log" 2>&1; then
    cat "$out/compile.log"
    echo "compile failed" >&2
    exit 1
fi
cat "$out/compile.log"

# run
cd "$out" || exit 1
vvp -n wake_sequencer_tb.vvp > run_tb.log 2>&1
status=$?
cat run_tb.log
if [ "$status" -ne 0 ]; then
    echo "testbench run failed with exit code $status" >&2
    exit 1
fi

# a run that stopped early prints no summary, which must not pass for zero failures
for figure in failures x_outputs; do
    if ! grep -Eq "^$figure = [0-9]+$" run_tb.log; then
        echo "testbench printed no $figure line" >&2
        exit 1
    fi
done
