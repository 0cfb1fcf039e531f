power: wake-up time and supply currents
.include spice/llano_core.spice
.include spice/llano_afe.spice
.include spice/llano_watch.spice
.include benches/fixtures.spice

* Solve with KLU, which leaves every time point where it was and cuts the CPU
* time of the 6200 equations by a quarter to a third.
.options klu

* Tighten the tolerance for the routed flops on transistors
* At the default reltol a flop of the sequencer flipped with no clock edge
* (ff, 0 C: wake 5.95 us), and chgtol = 1e-15 only moved the flip (ss_cold:
* the settle count restarted and the release missed 26 us).
.options reltol=1e-4

* Bypass settled devices
* Most of the sequencer's 832 transistors sit still while its clock is gated.
* At the default reltol, bypass delayed the macro's release at ss_cold past
* 26 us.
.options bypass=1

* rail, sequencer supply and bench supply: ramp to vdd in 10 us and hold
vrail nrail 0 pwl(0 0 10u {vdd})
rrail nrail vdd 1
vccd nccd 0 pwl(0 0 10u {vdd})
rccd nccd vccd 1
vbench vb 0 pwl(0 0 10u {vdd})

* power-down from the start, released at 34 us and requested again at 50 us
vpd npd 0 pwl(0 1.8 34u 1.8 34.1u 0 50u 0 50.1u 1.8)
xpd npd pd vb 0 bench_drive

* clock: the bench clock's pulse, source impedance and buffer, stopped low after
* its 521st pulse, which ends at 52.05 us
vclk nclk 0 pulse(0 1.8 0 1n 1n 49n 100n 521)
rclk nclk nclk_in 1k
xclk nclk_in 0 0 vb vb clk sky130_fd_sc_hd__clkbuf_2
xref vref 0 bench_reference level={vref}

xdut vdd vccd 0 vref clk pd por_n bod llano_watch
xload_bod bod vb 0 bench_load
xload_por_n por_n vb 0 bench_load

.control
set num_threads=1
save v(vdd) v(bod) v(pd) i(vrail) i(vccd) i(v.xref.vsrc)
tran 50n 64u
let bod_over = v(bod) - 0.5 * v(vdd)
let pd_over = v(pd) - 0.5 * v(vdd)

* bod held through power-down, then valid within the wake time
let bod_pd = -1
meas tran bod_pd min bod_over from=24u to=34u
if bod_pd < 0
  echo "power: bod fell during power-down"
  quit 1
end
let tpd = -1
let twake = -1
meas tran tpd when pd_over=0 fall=1 from=33u
meas tran twake when bod_over=0 fall=1 from=34u
if tpd < 0 or twake < 0
  echo "power: no wake after power-down"
  quit 1
end
let wake_us = (twake - tpd) * 1e6

* currents: power-down window and running window, supply pins alone
let ipd = 1
let iseq = 1
let iq = 1
let iref = 1
meas tran ipd avg i(vrail) from=26u to=34u
meas tran iseq avg i(vccd) from=26u to=34u
meas tran iq avg i(vrail) from=44u to=50u
meas tran iref avg i(v.xref.vsrc) from=44u to=50u
let ipd_na = -ipd * 1e9
let iseq_pd_na = -iseq * 1e9
let iq_ua = -iq * 1e6
let iref_ua = -iref * 1e6

* sequencer leakage: power-down again from 50 us, clock stopped
let iseq_stopped = 1
meas tran iseq_stopped avg i(vccd) from=56u to=64u
let iseq_pd_stopped_na = -iseq_stopped * 1e9

echo "wake_us = $&wake_us"
echo "ipd_na = $&ipd_na"
echo "iseq_pd_na = $&iseq_pd_na"
echo "iseq_pd_stopped_na = $&iseq_pd_stopped_na"
echo "iq_ua = $&iq_ua"
echo "iref_ua = $&iref_ua"
.endc
.end
