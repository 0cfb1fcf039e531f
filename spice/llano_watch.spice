* llano_watch: macro top
.subckt llano_watch vdd vccd vss vref clk pd por_n bod
xafe vdd vss vref en mask bias_ok ref_ok por_ok bod por_n llano_afe
xseq vccd vss clk por_ok pd bias_ok ref_ok en mask llano_seq

* estimated wire loads, pins to the sequencer
cw_clk clk vss 30f
cw_pd pd vss 30f
.ends llano_watch
