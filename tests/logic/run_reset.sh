#!/bin/sh
# reset test of the logic in Icarus; prints reset_unknowns and exits non-zero on any fault
set -eu
here=$(cd "$(dirname "$0")" && pwd)
rtl="$here/../../rtl"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

iverilog -g2012 -Wall -Wno-timescale -o "$work/reset_tb.vvp" -s reset_tb "$here/reset_tb.sv" "$rtl"/*.sv
vvp -n "$work/reset_tb.vvp" | tee "$work/reset.log"

grep -q '^reset_unknowns = 0$' "$work/reset.log"
grep -q '^reset_mismatches = 0$' "$work/reset.log"
