* Held-rail scenario of the held-rail decks
* The deck that includes this file places xdut and sets cosim to 1 for the
* co-simulated sequencer, whose unknown flag it then checks, and tmax, the
* largest time step.
.options klu

* rail ramps to vhold in 10 us and holds for 30 us
* The row sets vhold to each held level, one run a level.
.param vhold = 1.0
.func rail(t) {pwl(t, 0,0, 10u,vhold, 40u,vhold)}
brail nrail 0 v = rail(time)
rrail nrail vdd 1
bccd nccd 0 v = rail(time)
rccd nccd vccd 1
bbench vb 0 v = rail(time)

vpd npd 0 0
xpd npd pd vb 0 bench_drive
xclk clk vb 0 bench_clock
xref vref 0 bench_reference level={vref}

xload_bod bod vb 0 bench_load
xload_por_n por_n vb 0 bench_load

* Start the POR capacitor at the held rail, as the slowest ramps leave it,
* because a 10 us ramp alone leaves it short of the release, under the
* charging pfet's drop. The rail is still at 0 V at the start, so the
* discharge pfet takes the capacitor down to about 0.65 V (tt) to 0.71 V
* (ss_cold) at once. That charge still releases the POR on the ramp, and the
* deck checks that por_ok is released and stays released.
.ic v(xdut.xafe.xpor.ramp) = {vhold}

.control
set num_threads=1
save v(vdd) v(por_n) v(bod) v(xdut.por_ok) v(xdut.en) v(xdut.mask)
if cosim > 0
  save v(xdut.xseq.unknown)
end
tran 50n 40u 0 $&tmax
let errors = 0
let por_n_ratio = v(por_n) / (v(vdd) + 1e-3)
let bod_ratio = v(bod) / (v(vdd) + 1e-3)
let ok_ratio = v(xdut.por_ok) / (v(vdd) + 1e-3)
let en_over = v(xdut.en) - 0.5 * v(vdd)
let mask_over = v(xdut.mask) - 0.5 * v(vdd)
let ok_over = v(xdut.por_ok) - 0.5 * v(vdd)

* window from half the held rail to the end
let level = 0
meas tran level find v(vdd) at=35u
let half = 0.5 * level
let tstart = -1
meas tran tstart when v(vdd)=$&half rise=1

* por_ok released, and still released at the end
let por_ok_us = -1
let por_ok_rail = -1
let tok = -1
let ok_end = 0
meas tran tok when ok_over=0 rise=last
meas tran ok_end find ok_ratio at=39u
if tok > 0 and ok_end > 0.9
  let por_ok_us = tok * 1e6
  meas tran por_ok_rail find v(vdd) at=$&tok
else
  echo "held_rail: FAIL por_ok not released (por_ok/vdd $&ok_end at 39 us)"
  let errors = errors + 1
end

* count the rises of en and the falls of mask
let en_rises = 0
let en_first_us = -1
let k = 1
while k <= 40
  let edge = -1
  meas tran edge when en_over=0 rise=$&k from=$&tstart
  if edge < 0
    break
  end
  if k = 1
    let en_first_us = edge * 1e6
  end
  let en_rises = k
  let k = k + 1
end
let mask_falls = 0
let mask_first_us = -1
let k = 1
while k <= 40
  let edge = -1
  meas tran edge when mask_over=0 fall=$&k from=$&tstart
  if edge < 0
    break
  end
  if k = 1
    let mask_first_us = edge * 1e6
  end
  let mask_falls = k
  let k = k + 1
end

* por_n from half the held rail
let por_n_max = 9
meas tran por_n_max max por_n_ratio from=$&tstart to=40u
if por_n_max > 0.1
  echo "held_rail: FAIL por_n rose to $&por_n_max of the rail"
  let errors = errors + 1
end

* bod once it is first driven to 0.95 of the rail
* The mask's pin cell and the deglitch's gates pull bod to the rail from
* about 0.56 V (ff_hot) to 0.9 V (ss_cold) of rail, so a fixed rail level
* would open the window too early at one corner or too late at another.
let tbod = -1
let bod_start = 0
let bod_rail = -1
let bod_min = -9
meas tran bod_start find bod_ratio at=$&tstart
if bod_start > 0.95
  let tbod = tstart
else
  meas tran tbod when bod_ratio=0.95 rise=1 from=$&tstart
end
if tbod > 0
  meas tran bod_rail find v(vdd) at=$&tbod
  meas tran bod_min min bod_ratio from=$&tbod to=40u
  if bod_min < 0.9
    echo "held_rail: FAIL bod fell to $&bod_min of the rail"
    let errors = errors + 1
  end
else
  echo "held_rail: FAIL bod never reached 0.95 of the rail"
  let errors = errors + 1
end

* no unknown sequencer output with its rail up
let unknown = 0
if cosim > 0
  meas tran unknown max v(xdut.xseq.unknown)
end
if unknown > 0.5
  echo "held_rail: FAIL the sequencer's outputs were unknown with its rail up"
  let errors = errors + 1
end
echo "held_rail: rail $&level V, por_ok at $&por_ok_us us ($&por_ok_rail V), en rises $&en_rises (first at $&en_first_us us), mask falls $&mask_falls (first at $&mask_first_us us)"
echo "por_ok_us = $&por_ok_us"
echo "por_ok_rail = $&por_ok_rail"
echo "en_rises = $&en_rises"
echo "mask_falls = $&mask_falls"
echo "por_n_max = $&por_n_max"
echo "bod_rail = $&bod_rail"
echo "bod_min = $&bod_min"
echo "errors = $&errors"
.endc
