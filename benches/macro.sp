macro: power-up, sag, recovery, power-down and wakes near the trip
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
* At the default reltol, bypass delayed the release at ss_cold past 26 us.
.options bypass=1

* rail, sequencer supply and bench supply share one waveform
.param vsag = 1.55
.param vlow = 1.615
.param vmid = 1.635
.func rail(t) {pwl(t, 0,0, 10u,vdd, 26u,vdd, 38u,vsag, 42u,vsag, 50u,vdd,
+ 70u,vdd, 74u,vlow, 84u,vlow, 86u,vmid, 96u,vmid, 100u,vdd, 110u,vdd)}
brail nrail 0 v = rail(time)
rrail nrail vdd 1
bccd nccd 0 v = rail(time)
rccd nccd vccd 1
bbench vb 0 v = rail(time)

* power-down requests: at vdd, then around the wakes at 1.615 V and 1.635 V
vpd npd 0 pwl(0 0 56u 0 56.1u 1.8 62u 1.8 62.1u 0 68u 0 68.1u 1.8
+ 76u 1.8 76.1u 0 84u 0 84.1u 1.8 88u 1.8 88.1u 0)
xpd npd pd vb 0 bench_drive
xclk clk vb 0 bench_clock
xref vref 0 bench_reference level={vref}

xdut vdd vccd 0 vref clk pd por_n bod llano_watch
xload_bod bod vb 0 bench_load
xload_por_n por_n vb 0 bench_load

.control
set num_threads=1
save v(vdd) v(bod) v(por_n)
tran 50n 110u
let errors = 0
let low = v(bod) / v(vdd)
let lowp = v(por_n) / v(vdd)

* power-up: por_n low from 0.8 V to 9 us, then released by 26 us
let t08 = -1
meas tran t08 when v(vdd)=0.8 rise=1
let p_ramp = 9
meas tran p_ramp max lowp from=$&t08 to=9u
if p_ramp > 0.3
  echo "macro: FAIL por_n rose during the ramp (por_n/vdd = $&p_ramp)"
  let errors = errors + 1
else
  echo "macro: pass por_n low during the ramp"
end
let b_up = 9
let p_up = -9
meas tran b_up find low at=26u
meas tran p_up find lowp at=26u
if b_up > 0.3 or p_up < 0.7
  echo "macro: FAIL not released by 26 us (bod/vdd = $&b_up, por_n/vdd = $&p_up)"
  let errors = errors + 1
else
  echo "macro: pass released after power-up"
end

* sag: no trip above 1.65 V, bod and por_n set at 1.55 V
let t165 = -1
meas tran t165 when v(vdd)=1.65 fall=1 from=26u
let b_early = 9
meas tran b_early max low from=26u to=$&t165
if b_early > 0.3
  echo "macro: FAIL bod rose above 1.65 V (bod/vdd = $&b_early)"
  let errors = errors + 1
else
  echo "macro: pass no trip above 1.65 V"
end
let b_sag = -9
let p_sag = 9
meas tran b_sag find low at=41u
meas tran p_sag find lowp at=41u
if b_sag < 0.7 or p_sag > 0.3
  echo "macro: FAIL no brown-out at 1.55 V (bod/vdd = $&b_sag, por_n/vdd = $&p_sag)"
  let errors = errors + 1
else
  echo "macro: pass brown-out at 1.55 V"
end

* recovery
let b_rec = 9
let p_rec = -9
meas tran b_rec find low at=55u
meas tran p_rec find lowp at=55u
if b_rec > 0.3 or p_rec < 0.7
  echo "macro: FAIL no recovery at vdd (bod/vdd = $&b_rec, por_n/vdd = $&p_rec)"
  let errors = errors + 1
else
  echo "macro: pass recovery"
end

* power-down at vdd and wake within 5 us
let b_pd = -9
meas tran b_pd find low at=58u
if b_pd < 0.7
  echo "macro: FAIL bod not asserted in power-down (bod/vdd = $&b_pd)"
  let errors = errors + 1
else
  echo "macro: pass bod asserted in power-down"
end
let b_wake = 9
meas tran b_wake find low at=67.1u
if b_wake > 0.3
  echo "macro: FAIL no valid bod 5 us after wake (bod/vdd = $&b_wake)"
  let errors = errors + 1
else
  echo "macro: pass wake at vdd"
end

* wakes between and below the trips: bod stays asserted
let b_low = -9
meas tran b_low min low from=76u to=84u
if b_low < 0.7
  echo "macro: FAIL bod fell after a wake at 1.615 V (bod/vdd = $&b_low)"
  let errors = errors + 1
else
  echo "macro: pass wake at 1.615 V"
end
let b_mid = -9
meas tran b_mid min low from=88u to=96u
if b_mid < 0.7
  echo "macro: FAIL bod fell after a wake at 1.635 V (bod/vdd = $&b_mid)"
  let errors = errors + 1
else
  echo "macro: pass wake at 1.635 V"
end

* back to vdd
let b_end = 9
meas tran b_end find low at=109u
if b_end > 0.3
  echo "macro: FAIL no recovery after the wakes (bod/vdd = $&b_end)"
  let errors = errors + 1
else
  echo "macro: pass final recovery"
end
echo "errors = $&errors"
.endc
.end
