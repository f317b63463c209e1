#!/usr/bin/env bash
# -----------------------------------------------------------------------------
# run.sh    Icarus run of the logic testbench
# -----------------------------------------------------------------------------
set -euo pipefail

out=${SIGNOFF_DIR:-build/logic_bench}
mkdir -p "$out"

iverilog -g2012 -o "$out/logic.vvp" benches/logic/lifra_logic_tb.sv \
    rtl/lifra_sequencer.sv rtl/lifra_counter.sv rtl/lifra_clock_gate.sv
vvp -n "$out/logic.vvp" > "$out/logic.log"

# Both figures must come from this run; a missing line fails the bench.
failures=$(grep -E '^failures = [0-9]+$' "$out/logic.log" || true)
unknown=$(grep -E '^unknown_outputs = [0-9]+$' "$out/logic.log" || true)
if [ -z "$failures" ] || [ -z "$unknown" ]; then
    echo "logic: the testbench did not finish" >&2
    tail -n 20 "$out/logic.log" >&2
    exit 1
fi
grep -E '^FAIL' "$out/logic.log" >&2 || true
echo "$failures"
echo "$unknown"
