#!/usr/bin/env bash
# Leakage of candidate hold cells
set -uo pipefail
cd "$(dirname "$0")/.."
pdk=${PDK_ROOT:-/opt/pdk}/sky130A
cells_spice=$pdk/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
models=$pdk/libs.tech/combined/sky130.lib.spice
out=build/hold_leakage
cells=(buf_1 buf_2 clkbuf_1 dlygate4sd1_1 dlymetal6s2s_1 dlygate4sd2_1 dlygate4sd3_1 clkdlybuf4s25_1 clkdlybuf4s50_1)

for file in "$cells_spice" "$models"; do
  [ -f "$file" ] || { echo "hold_leakage: not found: $file" >&2; exit 1; }
done
mkdir -p "$out"

# Start ngspice as the benches start it
# Without ng_nomodcheck ngspice stops on the kit's ss bin of the 0.42/0.5 hvt
# pfet (negative Pclm and Dsub), which the benches simulate all the same.
printf '%s\n' "set num_threads=1" "set ng_nomodcheck" "set ngbehavior=hsa" >"$out/.spiceinit"
export SPICE_USERINIT_DIR=$PWD/$out

# Simulate each process at its Liberty points and at the project's corner
# Each point is "temperature supply"; the input is held low, then high.
declare -A points=(
  [tt]="25 1.80 27 1.80"
  [ss]="-40 1.60 100 1.60 0 1.71"
  [ff]="-40 1.95 100 1.95 85 1.98"
)
for process in tt ss ff; do
  deck=$out/leakage_$process.sp
  {
    echo "hold cell leakage, $process"
    echo ".lib $models $process"
    echo ".include $cells_spice"
    echo "vsupply supply 0 1.8"
    echo "vinput input 0 0"
    for cell in "${cells[@]}"; do
      echo "v_$cell supply vdd_$cell 0"
      echo "x_$cell input 0 0 vdd_$cell vdd_$cell out_$cell sky130_fd_sc_hd__$cell"
      echo "c_$cell out_$cell 0 2f"
    done
    echo ".control"
    echo "set num_threads=1"
    set -- ${points[$process]}
    while [ $# -gt 0 ]; do
      temp=$1 supply=$2
      shift 2
      echo "option temp=$temp"
      echo "alter vsupply dc=$supply"
      for level in 0 1; do
        if [ "$level" = 1 ]; then echo "alter vinput dc=$supply"; else echo "alter vinput dc=0"; fi
        echo "op"
        for cell in "${cells[@]}"; do
          echo "let leak = i(v_$cell) * 1e9"
          echo "echo \"$process $temp C $supply V A=$level $cell \$&leak nA\""
        done
      done
    done
    echo ".endc"
    echo ".end"
  } >"$deck"

  # Run one process
  echo "hold_leakage: simulating $process"
  # ngspice writes its model warnings to the working folder, so it runs in $out.
  (cd "$out" && ngspice -b "leakage_$process.sp" >"leakage_$process.log" 2>&1) ||
    { echo "hold_leakage: ngspice failed on $deck" >&2; exit 1; }
  grep -qiE "error|singular|failed" "$out/leakage_$process.log" &&
    { echo "hold_leakage: ngspice reported a failure in $out/leakage_$process.log" >&2; exit 1; }

  # Expect a figure for each cell, point and input level
  set -- ${points[$process]}
  expected=$(( ${#cells[@]} * ($# / 2) * 2 ))
  count=$(grep -cE "^$process .* [0-9.e+-]+ nA$" "$out/leakage_$process.log")
  [ "$count" -eq "$expected" ] ||
    { echo "hold_leakage: $count of $expected figures in $out/leakage_$process.log" >&2; exit 1; }
  grep -E "^$process " "$out/leakage_$process.log"
done
