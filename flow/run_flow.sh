#!/usr/bin/env bash
# Logic flow run

set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow/run_flow.sh WORK_FOLDER" >&2
    exit 2
fi

flow_dir=$(cd "$(dirname "$0")" && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
mkdir -p "$1"
work=$(cd "$1" && pwd)

# Clear the previous run
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
log="$work/flow.log"
: > "$log"

# Run the stages in the work folder
# Make runs from the work folder, not from FLOW_HOME, because some steps write into their current folder.
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage" >&2
    start=$SECONDS
    if ! make -C "$work" -f "$FLOW_HOME/Makefile" \
            DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" \
            NUM_CORES="${NUM_CORES:-1}" "$stage" >> "$log" 2>&1; then
        tail -n 40 "$log" >&2
        echo "flow: $stage failed, log in $log" >&2
        exit 1
    fi
    echo "flow: $stage took $((SECONDS - start)) s" >&2
done

echo "flow: done, reports in $work/reports" >&2
