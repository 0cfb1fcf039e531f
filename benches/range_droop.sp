range_droop: POR held through droops inside the operating range, front end alone
.include spice/llano_core.spice
.include spice/llano_afe.spice
.include benches/fixtures.spice

* rail at the top of the range, with a droop to the bottom every 20 us from 20 us
* Each edge (2, 5, 20 ns) is held 20 ns, 100 ns, 500 ns and 5 us, in that order.
* The pitch lets the POR's held node, which a droop pulls down, settle again
* before the next droop, and lets a POR that re-armed release again.
.param vtop = 1.98
.param vlow = 1.71
vrail nrail 0 pwl(0 0 10u {vtop}
+ 20u {vtop} 20.002u {vlow} 20.022u {vlow} 20.024u {vtop}
+ 40u {vtop} 40.002u {vlow} 40.102u {vlow} 40.104u {vtop}
+ 60u {vtop} 60.002u {vlow} 60.502u {vlow} 60.504u {vtop}
+ 80u {vtop} 80.002u {vlow} 85.002u {vlow} 85.004u {vtop}
+ 100u {vtop} 100.005u {vlow} 100.025u {vlow} 100.030u {vtop}
+ 120u {vtop} 120.005u {vlow} 120.105u {vlow} 120.110u {vtop}
+ 140u {vtop} 140.005u {vlow} 140.505u {vlow} 140.510u {vtop}
+ 160u {vtop} 160.005u {vlow} 165.005u {vlow} 165.010u {vtop}
+ 180u {vtop} 180.020u {vlow} 180.040u {vlow} 180.060u {vtop}
+ 200u {vtop} 200.020u {vlow} 200.120u {vlow} 200.140u {vtop}
+ 220u {vtop} 220.020u {vlow} 220.520u {vlow} 220.540u {vtop}
+ 240u {vtop} 240.020u {vlow} 245.020u {vlow} 245.040u {vtop})
rrail nrail vdd 1
bbench vb 0 v = v(nrail)

* front end in RUN: en follows por_ok after 0.2 us, mask falls 2 us after it
* The delays stand in for the sequencer's reset synchroniser and settle count.
xdut vdd 0 vref en mask bias_ok ref_ok por_ok bod por_n llano_afe
xref vref 0 bench_reference level={vref}
rdelay por_ok ndelay 1meg
cdelay ndelay 0 200f
xen ndelay en vb 0 bench_drive
rsettle por_ok nsettle 1meg
csettle nsettle 0 2p
xsettle nsettle 0 0 vb vb nmask sky130_fd_sc_hd__inv_1
xmask nmask mask vb 0 bench_drive
xload_bod bod vb 0 bench_load
xload_por_n por_n vb 0 bench_load

* front end in power-down: en low, mask high
xdut_pd vdd 0 vref_pd en_pd mask_pd bias_ok_pd ref_ok_pd por_ok_pd bod_pd por_n_pd llano_afe
xen_pd 0 en_pd vb 0 bench_drive
xmask_pd vb mask_pd vb 0 bench_drive
xref_pd vref_pd 0 bench_reference level={vref}
xload_bod_pd bod_pd vb 0 bench_load
xload_por_n_pd por_n_pd vb 0 bench_load

.control
set num_threads=1
save v(vdd) v(por_ok) v(por_ok_pd) v(bod) v(bias_ok) v(en) v(mask) v(xdut.xpor.ramp)
tran 20n 260u
let errors = 0
let por_ok_ratio = v(por_ok) / (v(vdd) + 1e-3)
let por_ok_pd_ratio = v(por_ok_pd) / (v(vdd) + 1e-3)
let bod_ratio = v(bod) / (v(vdd) + 1e-3)
let bias_ok_ratio = v(bias_ok) / (v(vdd) + 1e-3)
let en_ratio = v(en) / (v(vdd) + 1e-3)
let mask_ratio = v(mask) / (v(vdd) + 1e-3)

* both PORs released and the front end in RUN before the first droop
let armed = -1
let armed_pd = -1
let enabled = -1
let masked = 9
let bod_start = 9
meas tran armed find por_ok_ratio at=19.9u
meas tran armed_pd find por_ok_pd_ratio at=19.9u
meas tran enabled find en_ratio at=19.9u
meas tran masked find mask_ratio at=19.9u
meas tran bod_start find bod_ratio at=19.9u
if armed < 0.9 or armed_pd < 0.9 or enabled < 0.9 or masked > 0.1 or bod_start > 0.1
  echo "range_droop: FAIL not in RUN before the first droop (por_ok $&armed, $&armed_pd, en $&enabled, mask $&masked, bod $&bod_start of the rail)"
  let errors = errors + 1
end

* each droop, from its start to the next one's
set edges = ( "2ns" "5ns" "20ns" )
set holds = ( "20ns" "100ns" "500ns" "5us" )
let k = 0
while k < 12
  let edge_index = floor(k / 4) + 1
  let hold_index = k - 4 * floor(k / 4) + 1
  set index = "$&edge_index"
  set edge = "$edges[$index]"
  set index = "$&hold_index"
  set hold = "$holds[$index]"
  let tstart = 20u + k * 20u
  let tbefore = tstart - 0.1u
  let tend = tstart + 20u - 0.1u
  let run_low = 9
  let pd_low = 9
  let bod_high = 9
  let bias_low = -9
  let ramp_before = -1
  let ramp_low = -1
  meas tran run_low min por_ok_ratio from=$&tstart to=$&tend
  meas tran pd_low min por_ok_pd_ratio from=$&tstart to=$&tend
  meas tran bod_high max bod_ratio from=$&tstart to=$&tend
  meas tran bias_low min bias_ok_ratio from=$&tstart to=$&tend
  meas tran ramp_before find v(xdut.xpor.ramp) at=$&tbefore
  meas tran ramp_low min v(xdut.xpor.ramp) from=$&tstart to=$&tend
  let ramp_kept = ramp_low / ramp_before
  let lowest = run_low
  if pd_low < lowest
    let lowest = pd_low
  end
  if run_low < 0.9 or pd_low < 0.9 or bod_high > 0.1 or bias_low < 0.9
    echo "range_droop: FAIL $edge edges held $hold (por_ok down to $&run_low in RUN and $&pd_low in power-down, bod up to $&bod_high, bias_ok down to $&bias_low of the rail)"
    let errors = errors + 1
  else
    echo "range_droop: pass $edge edges held $hold (por_ok down to $&lowest of the rail, POR capacitor in RUN kept $&ramp_kept of $&ramp_before V)"
  end
  echo "por_ok_{$edge}_$hold = $&lowest"
  let k = k + 1
end

echo "errors = $&errors"
.endc
.end
