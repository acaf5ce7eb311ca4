#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh - disc_ctrl through the stock OpenROAD flow
# ----------------------------------------------------------------------------
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}

test -n "${FLOW_HOME:-}" || { echo "FLOW_HOME is not set" >&2; exit 1; }
test -f "$FLOW_HOME/Makefile" || { echo "no flow in $FLOW_HOME" >&2; exit 1; }
command -v openroad >/dev/null || { echo "missing tool: openroad" >&2; exit 1; }

# The flow resolves a relative WORK_HOME inside FLOW_HOME, so make it absolute.
rm -rf "$work"
mkdir -p "$work"
work=$(cd "$work" && pwd)
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

# Flow
"${flow[@]}" finish > "$work/flow.log" 2>&1 \
    || { tail -n 30 "$work/flow.log" >&2; echo "flow failed, log in $work/flow.log" >&2; exit 1; }

# Slack, one corner loaded at a time
for corner in slow fast; do
    name=${corner^^}_LIB_FILES
    libs=$("${flow[@]}" -s "print-$name" | sed -n "s/^$name: //p")
    test -n "$libs" || { echo "no $name in the flow settings" >&2; exit 1; }
    FLOW_RESULTS="$work/results/ihp-sg13g2/disc_ctrl/base" FLOW_LIBS="$libs" \
        openroad -exit -no_init -threads 1 "$root/flow/slack.tcl" > "$work/slack_$corner.log" 2>&1 \
        || { tail -n 20 "$work/slack_$corner.log" >&2; echo "timing at $corner failed" >&2; exit 1; }
done
