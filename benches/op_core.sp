op_core: operating point of the core, inputs at 0.600 V
* The core comes from core_cells.spice, which the bench command writes for each view.
.include core_cells.spice

vrail vdd 0 {vdd}
ven en 0 {vdd}
vinp ninp 0 0.6
rinp ninp inp 139k
vinm ninm 0 0.6
rinm ninm inm 300k

xdut vdd 0 en inp inm rail_ok bias_ok pbias llano_core
.end
