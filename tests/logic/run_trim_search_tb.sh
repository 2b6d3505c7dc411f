#!/usr/bin/env bash
# Compile and run the trim_search testbench with Icarus. Usage: run_trim_search_tb.sh OUTDIR
set -u

if [ $# -ne 1 ]; then
    echo "usage: $0 OUTDIR" >&2
    exit 2
fi

root=$(cd "$(dirname "$0")/../.." && pwd)
outdir=$1
sources=("$root/rtl/trim_search.sv" "$root/tests/logic/trim_search_tb.sv")

for tool in iverilog vvp; do
    if ! command -v "$tool" > /dev/null; then
        echo "logic-test: $tool not found" >&2
        exit 1
    fi
done
for source in "${sources[@]}"; do
    if [ ! -f "$source" ]; then
        echo "logic-test: missing $source" >&2
        exit 1
    fi
done

mkdir -p "$outdir" || exit 1
rm -f "$outdir/trim_search_tb.vvp" "$outdir/trim_search_tb.log"

if ! iverilog -g2012 -Wall -Wno-timescale -s trim_search_tb -o "$outdir/trim_search_tb.vvp" "${sources[@]}"; then
    echo "logic-test: compile failed" >&2
    exit 1
fi

vvp -n "$outdir/trim_search_tb.vvp" > "$outdir/trim_search_tb.log" 2>&1
status=$?
cat "$outdir/trim_search_tb.log"
if [ $status -ne 0 ]; then
    echo "logic-test: vvp exited with $status" >&2
    exit 1
fi

# The summary must be there exactly once and agree with the case lines.
summary=$(grep -E '^failures = [0-9]+$' "$outdir/trim_search_tb.log")
if [ "$(printf '%s\n' "$summary" | grep -c .)" -ne 1 ]; then
    echo "logic-test: no single summary line" >&2
    exit 1
fi
failures=${summary#failures = }
passed=$(grep -c '^PASS ' "$outdir/trim_search_tb.log")
failed=$(grep -c '^FAIL ' "$outdir/trim_search_tb.log")
declared=$(sed -n 's/^cases = \([0-9][0-9]*\)$/\1/p' "$outdir/trim_search_tb.log")
if [ -z "$declared" ] || [ "$declared" -eq 0 ] || [ $((passed + failed)) -ne "$declared" ] || [ "$failed" -ne "$failures" ]; then
    echo "logic-test: case lines do not match the summary" >&2
    exit 1
fi
if [ "$failures" -ne 0 ]; then
    echo "logic-test: $failures of $declared cases failed" >&2
    exit 1
fi
