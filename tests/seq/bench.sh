#!/usr/bin/env bash
# Sequencer testbench as a sign-off figure
# With --check it also exits 1 when a check failed, for make.
set -uo pipefail
out="${SIGNOFF_DIR:-build/seq}"
mkdir -p "$out"

# Compile and run the testbench
echo "seq: compiling rtl/llano_seq.sv and tests/seq/llano_seq_tb.sv"
iverilog -g2012 -Wall -s llano_seq_tb -o "$out/llano_seq_tb.vvp" rtl/llano_seq.sv tests/seq/llano_seq_tb.sv || exit 1
echo "seq: running the testbench"
vvp -N "$out/llano_seq_tb.vvp" | tee "$out/seq.log"
[ "${PIPESTATUS[0]}" -eq 0 ] || { echo "seq: the testbench did not finish" >&2; exit 1; }

# Report the closing count; a run without one is a failure of the bench itself
closing=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$out/seq.log" | tail -n 1)
[ -n "$closing" ] || { echo "seq: the testbench ended without its closing line" >&2; exit 1; }
failures=$(echo "$closing" | sed -E 's/^[0-9]+ passed, ([0-9]+) failed$/\1/')
echo "failures = $failures"
if [ "${1:-}" = "--check" ] && [ "$failures" -ne 0 ]; then
  echo "seq: $failures checks failed" >&2
  exit 1
fi
