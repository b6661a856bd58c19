#!/bin/sh
# ------------------------------------------------------------------------
# bist_flow.sh  self-test controller through the stock OpenROAD flow
# ------------------------------------------------------------------------
set -eu

root=$(pwd)
run=${SIGNOFF_DIR:-build/flow/bist}
mkdir -p "$run"
run=$(cd "$run" && pwd)

export TMPDIR=/tmp

# signoff's SDC helpers lie beside its command
signoff_bin=$(command -v signoff) || { echo "missing tool: signoff" >&2; exit 1; }
export SIGNOFF_SDC_TCL="$(dirname "$(dirname "$(readlink -f "$signoff_bin")")")/sdc.tcl"
[ -s "$SIGNOFF_SDC_TCL" ] || { echo "no $SIGNOFF_SDC_TCL" >&2; exit 1; }
export BRULAT_ROOT="$root"
config="$root/flow/brulat_bist/config.mk"
flow() {
    make --no-print-directory -C "$run" -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$config" WORK_HOME="$run" FLOW_VARIANT=base NUM_CORES=2 "$@"
}
setting() {
    flow "print-$1" | sed -n "s/^$1: //p"
}

# ------------------------------------------------------------------------
# Flow, from a clean folder
# ------------------------------------------------------------------------
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results"
start=$(date +%s)
if ! flow finish > "$run/flow.log" 2>&1; then
    tail -n 40 "$run/flow.log" >&2
    echo "the flow failed, see $run/flow.log" >&2
    exit 1
fi
echo "flow_seconds = $(( $(date +%s) - start ))"

results=$(setting RESULTS_DIR)
logs=$(setting LOG_DIR)
for file in 6_final.odb 6_final.spef 6_final.gds; do
    if [ ! -s "$results/$file" ]; then
        echo "the flow wrote no $file" >&2
        exit 1
    fi
done

# ------------------------------------------------------------------------
# Timing, one OpenROAD run a corner on the same routed database
# ------------------------------------------------------------------------
for corner in slow fast; do
    upper=$(echo "$corner" | tr a-z A-Z)
    BIST_RESULTS="$results" BIST_CORNER="$corner" BIST_LIB=$(setting "${upper}_LIB_FILES") \
    BIST_SDC="$root/flow/brulat_bist/constraint.sdc" \
        openroad -no_init -exit -threads 2 scripts/bist_figures.tcl > "$run/timing_$corner.log" 2>&1 || {
            tail -n 20 "$run/timing_$corner.log" >&2
            echo "timing at $corner failed, see $run/timing_$corner.log" >&2
            exit 1
        }
    grep -E '^[a-z_0-9]+ = ' "$run/timing_$corner.log"
done > "$run/figures.txt"
cat "$run/figures.txt"

# ------------------------------------------------------------------------
# Worst over both corners, and the route's violations
# ------------------------------------------------------------------------
worst() {
    awk -v name="$1" '$1 ~ "^" name "_(slow|fast)_ns$" && $2 == "=" { n++; if (n == 1 || $3 < low) low = $3 }
        END { if (n != 2) exit 1; printf "%.4f\n", low }' "$run/figures.txt"
}
setup=$(worst setup_slack) || { echo "setup slack missing at a corner" >&2; exit 1; }
hold=$(worst hold_slack)   || { echo "hold slack missing at a corner" >&2; exit 1; }

violations=$(sed -n 's/.*"detailedroute__route__drc_errors": *\([0-9][0-9]*\).*/\1/p' "$logs/5_2_route.json" 2>/dev/null | tail -n 1)
if [ -z "$violations" ]; then
    echo "no violation count in $logs/5_2_route.json" >&2
    exit 1
fi

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
