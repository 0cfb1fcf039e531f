range_droop_run: whole macro in RUN through droops inside the operating range
.include spice/llano_core.spice
.include spice/llano_afe.spice
.include spice/llano_watch_cosim.spice
.include benches/fixtures.spice

* rail at the top of the range, with droops to the bottom from 20 us
* The droops have edges of 2 ns by default, and the row runs each edge once.
* The first droop comes 10 us after the ramp, once the POR's held node has
* settled, and each droop starts about 8 us after the last one ends, because
* a droop pulls the held node down and leaves the next one short of it for
* several us. Either way a droop can miss a re-arm that it would cause alone
* (the earlier POR with a dip detector, ff_hot, front end alone: held 4 us
* after the ramp and 0.6 us after another droop, re-armed 6 us after the ramp
* and 5 us after another droop).
.param vtop = 1.98
.param vlow = 1.71
.param edge = 2n
.csparam edge = {edge}
vrail nrail 0 pwl(0 0 10u {vtop}
+ 20u {vtop} {20u + edge} {vlow} {20.02u + edge} {vlow} {20.02u + 2 * edge} {vtop}
+ 28u {vtop} {28u + edge} {vlow} {28.1u + edge} {vlow} {28.1u + 2 * edge} {vtop}
+ 36.5u {vtop} {36.5u + edge} {vlow} {37u + edge} {vlow} {37u + 2 * edge} {vtop}
+ 45u {vtop} {45u + edge} {vlow} {50u + edge} {vlow} {50u + 2 * edge} {vtop})
vpd npd 0 0
.include benches/range_droop.spice

.control
set num_threads=1
save v(vdd) v(por_n) v(bod) v(xdut.xseq.unknown)
* cap the step at the logic's output delay
tran 50n 52u 0 10n
let errors = 0
let por_n_ratio = v(por_n) / (v(vdd) + 1e-3)
let bod_ratio = v(bod) / (v(vdd) + 1e-3)

* the macro must be in RUN when the first droop starts
let ready = -9
let bod_ready = 9
meas tran ready find por_n_ratio at=19.9u
meas tran bod_ready find bod_ratio at=19.9u
if ready < 0.9 or bod_ready > 0.1
  echo "range_droop_run: FAIL not in RUN before the first droop (por_n $&ready, bod $&bod_ready of the rail)"
  let errors = errors + 1
end

* each droop, from its start to the next one's
set holds = ( "20ns" "100ns" "500ns" "5us" )
compose starts values 20u 28u 36.5u 45u 52u
let edge_ns = edge * 1e9
let por_n_min = 9
let bod_max = -9
let k = 0
while k < 4
  let hold_index = k + 1
  set index = "$&hold_index"
  set hold = "$holds[$index]"
  let tstart = starts[k]
  let tend = starts[k + 1]
  let por_n_low = 9
  let bod_high = 9
  meas tran por_n_low min por_n_ratio from=$&tstart to=$&tend
  meas tran bod_high max bod_ratio from=$&tstart to=$&tend
  if por_n_low < por_n_min
    let por_n_min = por_n_low
  end
  if bod_high > bod_max
    let bod_max = bod_high
  end
  if por_n_low < 0.9 or bod_high > 0.1
    echo "range_droop_run: FAIL $&edge_ns ns edges held $hold (por_n down to $&por_n_low, bod up to $&bod_high of the rail)"
    let errors = errors + 1
  else
    echo "range_droop_run: pass $&edge_ns ns edges held $hold (por_n down to $&por_n_low, bod up to $&bod_high of the rail)"
  end
  let k = k + 1
end

* no unknown sequencer output with its rail up
let unknown = 9
meas tran unknown max v(xdut.xseq.unknown)
if unknown > 0.5
  echo "range_droop_run: FAIL the sequencer's outputs were unknown with its rail up"
  let errors = errors + 1
end
echo "por_n_min = $&por_n_min"
echo "bod_max = $&bod_max"
echo "errors = $&errors"
.endc
.end
