#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
variant=$work/logs/sky130hd/katri_seq/base

for tool in make yosys openroad python3; do
    command -v "$tool" >/dev/null 2>&1 || { echo "flow: $tool not found" >&2; exit 1; }
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow: FLOW_HOME is not set to the flow" >&2; exit 1; }

# FRESH WORK AREA
rm -rf "$work"
mkdir -p "$work"
cp "$root/rtl/katri_seq.sv" "$root/flow/config.mk" "$root/flow/constraint.sdc" "$work/"

# STOCK FLOW
# The whole log goes to a file, because the flow prints tens of thousands of lines.
status=0
make -C "$FLOW_HOME" DESIGN_CONFIG="$work/config.mk" WORK_HOME="$work" FLOW_WORK="$work" \
    NUM_CORES=2 finish > "$work/flow.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    tail -n 40 "$work/flow.log"
    echo "flow: the flow stopped with status $status (build/flow/flow.log)" >&2
    exit 1
fi

# FIGURES
python3 "$root/flow/figures.py" "$work"
