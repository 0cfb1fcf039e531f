* llano_afe: analog front end
.subckt llano_afe vdd vss vref en mask bias_ok ref_ok por_ok bod por_n
xcore vdd vss en vdiv vrefd rail_raw bias_raw pbias llano_core
xlock vdd vss en pbias vrefd bias_raw rail_raw bias_ok rail_ok rearm llano_lock
xladder vdd vss vref en hys hys_n vdiv vrefd ref_ok llano_ladder
xpor vdd vss rearm por_ok llano_por
xdgl vdd vss rail_ok ref_ok mask por_ok hys hys_n bod por_n llano_dgl

* estimated wire loads, local nets
cw_vdiv vdiv vss 10f
cw_vrefd vrefd vss 10f
cw_rail_ok rail_ok vss 10f
cw_hys hys vss 10f
cw_hys_n hys_n vss 10f
cw_pbias pbias vss 10f
cw_bias_raw bias_raw vss 10f
cw_rail_raw rail_raw vss 10f

* estimated wire loads, nets across the macro
cw_vref vref vss 30f
cw_en en vss 30f
cw_mask mask vss 30f
cw_bias_ok bias_ok vss 30f
cw_ref_ok ref_ok vss 30f
cw_por_ok por_ok vss 30f
cw_bod bod vss 30f
cw_por_n por_n vss 30f
cw_rearm rearm vss 30f
.ends llano_afe
