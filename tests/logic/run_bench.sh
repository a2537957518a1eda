#!/bin/sh
set -u
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic_bench}
model="$root/model"
mkdir -p "$work"

fail() {
    echo "logic bench: $*" >&2
    exit 1
}

# reset test, which exits non-zero on a fault but still prints its figure
sh "$here/run_reset.sh" > "$work/reset.log" 2>&1
grep -x 'reset_unknowns = [0-9][0-9]*' "$work/reset.log" \
    || fail "the reset test printed no figure (see $work/reset.log)"

# the package comes first, and the model's own top is left out
blocks="pll_params vco divider pfd pump loop_filter output_gate pll_analog"
sources=""
for block in $blocks; do
    [ -f "$model/$block.sv" ] || fail "the analog model is missing $model/$block.sv"
    sources="$sources $model/$block.sv"
done

verilator --binary --timing --timescale 1ps/1fs --top-module bench -Wno-fatal \
    --build-jobs 2 -Mdir "$work/obj" $sources "$root"/rtl/*.sv "$here/bench.sv" \
    > "$work/build.log" 2>&1 || fail "the bench did not build (see $work/build.log)"

"$work/obj/Vbench" > "$work/bench.log" 2>&1 || fail "the bench stopped (see $work/bench.log)"
grep -E '^(case |FAIL |failed cases:|widest band start:|unreachable_band:)' "$work/bench.log"
grep -x 'failures = [0-9][0-9]*' "$work/bench.log" || fail "no failures figure in $work/bench.log"
grep -x 'cases = [0-9][0-9]*' "$work/bench.log" || fail "no cases figure in $work/bench.log"
