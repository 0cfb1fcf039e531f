* llano_core: bias and comparator
.subckt llano_core vdd vss en inp inm rail_ok bias_ok
xbias vdd vss en pbias bias_ok idle llano_bias
xcmp vdd vss en pbias inp inm rail_ok idle llano_cmp

* estimated wire loads
cw_pbias pbias vss 10f
cw_idle idle vss 10f
.ends llano_core
