* llano_watch_cosim: macro top with the co-simulated sequencer
.subckt llano_watch_cosim vdd vccd vss vref clk pd por_n bod
xafe vdd vss vref en mask bias_ok ref_ok por_ok bod por_n llano_afe
xseq vccd vss clk por_ok pd bias_ok ref_ok en mask llano_seq_cosim

* estimated wire loads, pins to the sequencer
cw_clk clk vss 30f
cw_pd pd vss 30f
.ends llano_watch_cosim

* Compiled gate-level netlist of the sequencer
* Outputs leave 10 ns after Icarus gives them, and every deck caps its time
* step at 10 ns. With a step longer than this delay d_cosim cuts the step
* short, and a rejected retry then falls behind Icarus, which cannot step
* back (time reversal, sag_deep at ss_cold with 1 ns).
.model cosim_logic d_cosim simulation="ivlng" delay=10n sim_args=["$ROOT/build/seq/llano_seq_cosim.vvp"]
