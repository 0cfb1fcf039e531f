#!/usr/bin/env bash
# Sequencer testbench as a sign-off figure
set -uo pipefail
out="${SIGNOFF_DIR:-build/seq}"
mkdir -p "$out"

# Compile and run the testbench
echo "seq: compiling rtl/llano_seq.sv and tests/seq/llano_seq_tb.sv"
iverilog -g2012 -Wall -s llano_seq_tb -o "$out/llano_seq_tb.vvp" rtl/llano_seq.sv tests/seq/llano_seq_tb.sv || exit 1
echo "seq: running the testbench"
vvp -N "$out/llano_seq_tb.vvp" | tee "$out/seq.log"

# Report the closing count; a run without one is a failure of the bench itself
closing=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$out/seq.log" | tail -n 1)
[ -n "$closing" ] || { echo "seq: the testbench ended without its closing line" >&2; exit 1; }
echo "failures = $(echo "$closing" | sed -E 's/^[0-9]+ passed, ([0-9]+) failed$/\1/')"
