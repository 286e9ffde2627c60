#!/usr/bin/env bash
# Bench `logic` (no corner): the Icarus reset test of the logic. Prints reset_unknowns, the
# number of output bits unknown during and after reset, read from the self-checking bench's log.
# The bench against the model (logic_bench row) is not built yet.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:?run by signoff}/tb
mkdir -p "$out"
iverilog -g2012 -o "$out/test.vvp" "$root/tb/test_dll_ctrl.sv" "$root/tb/dll_cosim.sv" "$root"/rtl/*.sv
(cd "$out" && vvp -N test.vvp) > "$out/test.log" 2>&1 || { tail -5 "$out/test.log" >&2; exit 1; }
n=$(sed -n 's/^reset_unknowns = \([0-9][0-9]*\)$/\1/p' "$out/test.log" | tail -1)
[ -n "$n" ] || { echo "logic bench: no reset_unknowns line in the test log" >&2; exit 1; }
echo "reset_unknowns = $n"
