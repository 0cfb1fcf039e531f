#!/usr/bin/env bash
# Core operating points, schematic and extracted
set -euo pipefail
work=${SIGNOFF_DIR:?}
corner=${SIGNOFF_CORNER:?}

# Join each view of the core
mkdir -p "$work/schematic" "$work/extracted"
cat build/xschem/llano_bias.spice build/xschem/llano_cmp.spice spice/llano_core.spice >"$work/schematic/core_cells.spice"
cp "${SIGNOFF_NETLIST:?}" "$work/extracted/core_cells.spice"

# Report the schematic core, then the extracted one, which the row judges
# Extracted devices carry no schematic names, so they are picked by model and terminal nets.
echo "op: schematic core at $corner"
python3 tools/oppoint.py run benches/op_core.sp --search "$work/schematic" --header "${SIGNOFF_HEADER:?}" \
  --workdir "$work/schematic/run" --corner "$corner" --must-list benches/op_must.txt --prefix schematic_ |
  tee "$work/schematic/report.txt"
echo "op: extracted core at $corner"
python3 tools/oppoint.py run benches/op_core.sp --search "$work/extracted" --header "$SIGNOFF_HEADER" \
  --workdir "$work/extracted/run" --corner "$corner" --must-list benches/op_must_extracted.txt --prefix '' |
  tee "$work/extracted/report.txt"

# Print the worst margin of each group of the two lists side by side
# Both lists name the same groups in the same order.
echo "* $corner margins in mV: group, schematic, extracted, schematic device"
paste -d ' ' <(grep " schematic_group " "$work/schematic/report.txt" | cut -d ' ' -f 4-6) \
  <(grep " group " "$work/extracted/report.txt" | cut -d ' ' -f 5) |
  awk -v corner="$corner" '{printf "* %s %6s %9s %9s  %s\n", corner, $1, $2, $4, $3}'
