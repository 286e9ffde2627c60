#!/usr/bin/env bash
# Bench `logic` (no corner), two parts:
#  1. the Icarus bench of the logic (tb/test_dll_ctrl.sv against a stand-in line): prints
#     reset_unknowns, the number of output bits unknown during and after reset, read from its log;
#  2. the self-checking logic bench around the model (model/run.py --case logic: the RTL in
#     Icarus under cocotb, the sampled loop with line tables typed in from a named run).
# failures = the cocotb bench's failed cases (its known misses among them) plus the Icarus
# bench's failed checks and its known misses. A missing summary line in either log fails the
# bench.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:?run by signoff}/tb
mkdir -p "$out"
iverilog -g2012 -o "$out/test.vvp" "$root/tb/test_dll_ctrl.sv" "$root/tb/dll_cosim.sv" "$root"/rtl/*.sv
(cd "$out" && vvp -N test.vvp) > "$out/test.log" 2>&1 || true
summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$out/test.log" | tail -1)
[ -n "$summary" ] || { tail -5 "$out/test.log" >&2; echo "logic bench: the Icarus bench printed no summary" >&2; exit 1; }
icarus_failed=$(echo "$summary" | sed 's/^[0-9]* passed, \([0-9]*\) failed$/\1/')
icarus_known=$(sed -n 's/^known misses = \([0-9][0-9]*\)$/\1/p' "$out/test.log" | tail -1)
[ -n "$icarus_known" ] || { echo "logic bench: the Icarus bench printed no known-miss count" >&2; exit 1; }
n=$(sed -n 's/^reset_unknowns = \([0-9][0-9]*\)$/\1/p' "$out/test.log" | tail -1)
[ -n "$n" ] || { echo "logic bench: no reset_unknowns line in the test log" >&2; exit 1; }
grep -E '^(FAIL|KNOWN MISS)' "$out/test.log" | sed 's/^/# Icarus: /' || true
echo "# Icarus bench: $summary"
echo "reset_unknowns = $n"
python3 "$root/model/run.py" --case logic --out "$out/cocotb" > "$out/cocotb.log" 2>&1 \
  || { tail -20 "$out/cocotb.log" >&2; exit 1; }
grep -v '^failures = ' "$out/cocotb.log" | sed 's/^/# /'
f=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/cocotb.log" | tail -1)
[ -n "$f" ] || { echo "logic bench: no failures line from the cocotb bench" >&2; exit 1; }
echo "# cocotb bench: $f failed cases"
# CPU seconds of the children (both simulations, their builds): the second line of `times`
times > "$out/times.txt"
cpu=$(tail -1 "$out/times.txt" | awk '{ t = 0; for (i = 1; i <= 2; i++) { split($i, a, /[ms]/); t += a[1] * 60 + a[2] } printf "%.1f", t }')
echo "cpu_s = $cpu"
echo "failures = $((f + icarus_failed + icarus_known))"
