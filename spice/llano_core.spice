* llano_core: bias and comparator
.subckt llano_core vdd vss en inp inm rail_ok bias_ok pbias
xbias vdd vss en pbias bias_ok idle llano_bias
xcmp vdd vss en pbias inp inm rail_ok idle llano_cmp
.ends llano_core
