plot_wake: whole macro through a power-down exit, waveforms for the datasheet
.include spice/llano_core.spice
.include spice/llano_afe.spice
.include spice/llano_watch.spice
.include benches/fixtures.spice

* Solve with KLU, as the whole-macro decks do, for the same CPU time saving.
.options klu

* Tighten the tolerance for the routed flops on transistors
* At the default reltol a flop of the sequencer flipped with no clock edge
* (ff, 0 C: wake 5.95 us), and chgtol = 1e-15 only moved the flip (ss_cold:
* the settle count restarted and the release missed 26 us).
.options reltol=1e-4

* Repeat the power bench's scenario, whose sources are written in its own deck:
* ramp to vdd in 10 us, power-down from the start, released at 34 us
vrail nrail 0 pwl(0 0 10u {vdd})
rrail nrail vdd 1
vccd nccd 0 pwl(0 0 10u {vdd})
rccd nccd vccd 1
vbench vb 0 pwl(0 0 10u {vdd})
vpd npd 0 pwl(0 1.8 34u 1.8 34.1u 0)
xpd npd pd vb 0 bench_drive
xclk clk vb 0 bench_clock
xref vref 0 bench_reference level={vref}

xdut vdd vccd 0 vref clk pd por_n bod llano_watch
xload_bod bod vb 0 bench_load
xload_por_n por_n vb 0 bench_load

* Stop 6 us after the release, which covers the 5 us wake-time limit.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(pd) v(por_n) v(bod)
tran 50n 40u
wrdata wake.txt v(vdd) v(pd) v(por_n) v(bod)

* print the wake time and the por_n delay after bod
let pd_over = v(pd) - 0.5 * v(vdd)
let bod_over = v(bod) - 0.5 * v(vdd)
let por_over = v(por_n) - 0.5 * v(vdd)
let tpd = -1
let tbod = -1
let tpor = -1
meas tran tpd when pd_over=0 fall=1 from=33u
meas tran tbod when bod_over=0 fall=1 from=34u
meas tran tpor when por_over=0 rise=1 from=34u
if tpd < 0 or tbod < 0 or tpor < 0
  echo "plot_wake: no wake after power-down"
  quit 1
end
let wake_us = (tbod - tpd) * 1e6
let por_n_after_bod_ns = (tpor - tbod) * 1e9
echo "wake_us = $&wake_us"
echo "por_n_after_bod_ns = $&por_n_after_bod_ns"
.endc
.end
