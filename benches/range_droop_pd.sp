range_droop_pd: wake at the end of a droop inside the operating range in power-down
.include spice/llano_core.spice
.include spice/llano_afe.spice
.include spice/llano_watch_cosim.spice
.include benches/fixtures.spice

* rail at the top of the range, with droops to the bottom from 20 us
* Two cases of the six keep the run to about 40 us: 2 ns edges held 100 ns
* and 5 us. The fastest fall stresses the POR's rate detection most, the
* shortest hold leaves the least time to recharge a capacitor that it empties
* before the wake, and the longest hold stresses a level or a leakage path.
* The other edges are left to range_droop, whose power-down front end meets
* all twelve droops. The first droop comes 10 us after the ramp, once the
* POR's held node has settled, and the second about 9 us after the first
* ends, because a droop leaves the held node short for several us.
.param vtop = 1.98
.param vlow = 1.71
vrail nrail 0 pwl(0 0 10u {vtop}
+ 20u {vtop} 20.002u {vlow} 20.102u {vlow} 20.104u {vtop}
+ 29.2u {vtop} 29.202u {vlow} 34.202u {vlow} 34.204u {vtop})

* power-down from the start, released as each droop ends and requested again 6.2 us later
vpd npd 0 pwl(0 1.8
+ 20.104u 1.8 20.106u 0 26.304u 0 26.306u 1.8
+ 34.204u 1.8 34.206u 0)
.include benches/range_droop.spice

.control
set num_threads=1
save v(vdd) v(pd) v(bod) v(xdut.por_ok) v(xdut.xseq.unknown)
* cap the step at the logic's output delay
tran 50n 40.5u 0 10n
let bod_over = v(bod) - 0.5 * v(vdd)
let pd_over = v(pd) - 0.5 * v(vdd)
let por_ok_ratio = v(xdut.por_ok) / (v(vdd) + 1e-3)

* POR released and bod high in power-down before the first droop
let armed = -1
let bod_pd = -1
meas tran armed find por_ok_ratio at=19.9u
meas tran bod_pd min bod_over from=18u to=20u
if armed < 0.9 or bod_pd < 0
  echo "range_droop_pd: not in power-down with the POR released before the first droop (por_ok $&armed of the rail)"
  quit 1
end

* wake from the end of each droop
compose starts values 20u 29.2u
compose ends values 20.104u 34.204u
set cases = ( "2ns_100ns" "2ns_5us" )
let wake_max = -1
let k = 0
while k < 2
  let case_index = k + 1
  set index = "$&case_index"
  set case = "$cases[$index]"
  let tstart = starts[k]
  let tfrom = ends[k] - 0.1u
  let tlast = ends[k] + 6.2u
  let por_ok_low = 9
  meas tran por_ok_low min por_ok_ratio from=$&tstart to=$&tlast
  let tpd = -1
  let twake = -1
  meas tran tpd when pd_over=0 fall=1 from=$&tfrom
  meas tran twake when bod_over=0 fall=1 from=$&tpd
  if tpd < 0 or twake < tpd or twake > tlast
    echo "range_droop_pd: FAIL $case no wake before pd rose again (por_ok down to $&por_ok_low of the rail)"
    let wake = 99
  else
    let wake = (twake - tpd) * 1e6
    echo "range_droop_pd: $case wake $&wake us (por_ok down to $&por_ok_low of the rail)"
  end
  echo "wake_{$case}_us = $&wake"
  if wake > wake_max
    let wake_max = wake
  end
  let k = k + 1
end

* no unknown sequencer output with its rail up
let unknown = 9
meas tran unknown max v(xdut.xseq.unknown)
if unknown > 0.5
  echo "range_droop_pd: the sequencer's outputs were unknown with its rail up"
  quit 1
end
echo "wake_us = $&wake_max"
.endc
.end
