#!/bin/sh
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-${SIGNOFF_DIR:-$root/build/flow}}
mkdir -p "$out" || exit 1
out=$(cd "$out" && pwd)
work=$out/work

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
    exit 1
fi
for tool in openroad yosys python3; do
    command -v "$tool" > /dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

# every result, log and report of the flow stays under WORK_HOME
orfs() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@"
}
variable() {
    orfs -s --no-print-directory "print-$1" | sed -n "s/^$1: //p"
}

# flow
rm -rf "$work"
start=$(date +%s)
if ! orfs > "$out/flow.log" 2>&1; then
    tail -n 40 "$out/flow.log"
    echo "the OpenROAD flow failed, see $out/flow.log" >&2
    exit 1
fi
echo "flow took $(( $(date +%s) - start )) s"

results=$(variable RESULTS_DIR)
reports=$(variable REPORTS_DIR)
logs=$(variable LOG_DIR)

# timing at each corner
for corner in slow fast; do
    libs=$(variable "$(echo "$corner" | tr a-z A-Z)_LIB_FILES")
    if ! SEQUENCER_LIBS=$libs \
            SEQUENCER_ODB=$results/6_final.odb \
            SEQUENCER_SPEF=$results/6_final.spef \
            SEQUENCER_SDC=$root/flow/constraint.sdc \
            openroad -exit -no_init -threads 1 "$root/flow/sta.tcl" > "$out/sta_$corner.log" 2>&1; then
        tail -n 20 "$out/sta_$corner.log"
        echo "timing at the $corner corner failed, see $out/sta_$corner.log" >&2
        exit 1
    fi
    sed -n "s/^\(setup\|hold\)_slack_ns = \(.*\)$/$corner corner, worst \1 slack: \2 ns/p" "$out/sta_$corner.log"
done

# figures
cd "$root" || exit 1
python3 -m westwind.flow \
    --drc-report "$reports/5_route_drc.rpt" \
    --route-log "$logs/5_2_route.log" \
    --slow "$out/sta_slow.log" \
    --fast "$out/sta_fast.log"
