#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/seq}
mkdir -p "$work"

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null 2>&1 || { echo "seq_run: $tool not found" >&2; exit 1; }
done

iverilog -g2012 -o "$work/seq_tb.vvp" "$root/rtl/katri_seq.sv" "$root/benches/seq_tb.sv"
vvp -n "$work/seq_tb.vvp" > "$work/seq_tb.log"
cat "$work/seq_tb.log"

# A run that stops before its summary has failed.
grep -Eq '^failures = [0-9]+$' "$work/seq_tb.log" || exit 1
grep -Eq '^unknown_outputs = [0-9]+$' "$work/seq_tb.log" || exit 1
