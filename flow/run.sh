#!/usr/bin/env bash
# pll_ctrl place and route
set -euo pipefail

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
work=${1:-${FLOW_WORK:-}}
if [[ -z $work ]]; then
    echo "usage: flow/run.sh WORK_FOLDER (or set FLOW_WORK)" >&2
    exit 2
fi
: "${FLOW_HOME:?FLOW_HOME must point at the stock flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Clear the last run so that no stale report is read
rm -rf "$work"/{logs,objects,reports,results}

# Run every stage on two cores, and name each stage as it starts
echo "flow: running pll_ctrl through the stock flow in $work" >&2
start=$(date +%s)
if ! TMPDIR=${TMPDIR:-/tmp} make -C "$FLOW_HOME" \
        DESIGN_CONFIG="$flow_dir/config.mk" \
        WORK_HOME="$work" \
        NUM_CORES=${FLOW_CORES:-2} 2>&1 \
        | tee "$work/flow.log" \
        | { sed -nu 's/^Running .*, stage \(.*\)$/flow: stage \1/p' >&2; }; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: the stock flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "flow: done in $(( $(date +%s) - start )) s" >&2
