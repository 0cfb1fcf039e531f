failsafe: rail_ok without bias, on a low rail and at enable on held rails
.include spice/llano_core.spice
.include spice/llano_afe.spice
.include benches/fixtures.spice

* KLU for the seven front ends
.options klu

* rail: at vdd with the bias forced off until 40 us, then 0.8 V and a slow ramp to 1.6 V at 10 mV/us
.func rail(t) {pwl(t, 0,0, 10u,vdd, 40u,vdd, 42u,0.8, 45u,0.8, 125u,1.6)}
brail nrail 0 v = rail(time)
rrail nrail vdd 1
bbench vb 0 v = rail(time)
xref vref 0 bench_reference level={vref}

* unmasked throughout; en follows por_ok, because the sequencer is held in
* reset, with en low, until the POR releases
* Delay en by 0.2 us, as the sequencer's reset synchroniser does. With en
* inside 20 ns of the por_ok edge, rail_ok pulses for 0.1 us at ff_hot.
vmask nmask 0 0
rdelay por_ok ndelay 1meg
cdelay ndelay 0 200f
xen ndelay en vb 0 bench_drive
xmask nmask mask vb 0 bench_drive

xdut vdd 0 vref en mask bias_ok ref_ok por_ok bod por_n llano_afe
xload_bod bod vb 0 bench_load
xload_por_n por_n vb 0 bench_load

* Force the bias off: a bench switch ties the bias gate line to the rail until 41 us.
* A switch on a node that the netlist does not hold would force nothing, so
* the deck also checks that bias_ok stays low while it is closed.
.model swforce sw vt=0.5 vh=0.1 ron=10 roff=1e12
vforce nforce 0 pwl(0 1 41u 1 41.1u 0)
sforce xdut.pbias vdd nforce 0 swforce

* Held rail: a front end of its own on a rail that ramps to level in 10 us
* and holds. en rises at 20 us with the mask low, so the reference tap
* settles from vref, where it rests while en is low, towards 0.6 V.
.subckt held_front_end vdd level=1.0
vrail nrail 0 pwl(0 0 10u {level})
rrail nrail vdd 1
vbench vb 0 pwl(0 0 10u {level})
xref vref 0 bench_reference level={vref}
ven nen 0 pwl(0 0 20u 0 20.001u {level})
vmask nmask 0 0
xen nen en vb 0 bench_drive
xmask nmask mask vb 0 bench_drive
xdut vdd 0 vref en mask bias_ok ref_ok por_ok bod por_n llano_afe
xload_bod bod vb 0 bench_load
xload_por_n por_n vb 0 bench_load
.ends held_front_end

xheld_0v9 vdd_0v9 held_front_end level=0.9
xheld_1v0 vdd_1v0 held_front_end level=1.0
xheld_1v1 vdd_1v1 held_front_end level=1.1
xheld_1v2 vdd_1v2 held_front_end level=1.2
xheld_1v35 vdd_1v35 held_front_end level=1.35
xheld_1v5 vdd_1v5 held_front_end level=1.5

.control
set num_threads=1
save v(vdd) v(xdut.rail_ok) v(bod) v(en) v(bias_ok)
foreach level 0v9 1v0 1v1 1v2 1v35 1v5
  save v(vdd_$level) v(xheld_{$level}.xdut.rail_ok) v(xheld_{$level}.xdut.vrefd) v(xheld_{$level}.en)
end
tran 50n 125u
let over = v(xdut.rail_ok) - 0.5 * v(vdd)
let errors = 0

* bias forced off: rail_ok low from enable on
let ten = -1
meas tran ten when v(en)=0.8 rise=1
if ten < 0 or ten > 38u
  echo "failsafe: en never rose before the ramp"
  quit 1
end
let bias_ok_max = 9
meas tran bias_ok_max max v(bias_ok) from=$&ten to=40u
if bias_ok_max > 0.5
  echo "failsafe: FAIL bias_ok rose to $&bias_ok_max V, so the bias was not forced off"
  let errors = errors + 1
end
let forced = 9
meas tran forced max over from=$&ten to=40u
if forced > 0
  echo "failsafe: FAIL rail_ok rose with the bias forced off"
  let errors = errors + 1
else
  echo "failsafe: pass bias forced off"
end

* bias free on the slow ramp below the trip
let ramped = 9
meas tran ramped max over from=45u to=125u
if ramped > 0
  echo "failsafe: FAIL rail_ok rose on the ramp from 0.8 V to 1.6 V"
  let errors = errors + 1
else
  echo "failsafe: pass slow ramp from 0.8 V"
end

* en rising on each held rail
foreach level 0v9 1v0 1v1 1v2 1v35 1v5
  let rail_held = 0
  let en_end = 0
  let vrefd_start = 0
  let rail_ok_max = 9
  meas tran rail_held find v(vdd_$level) at=19u
  meas tran en_end find v(xheld_{$level}.en) at=124u
  meas tran vrefd_start find v(xheld_{$level}.xdut.vrefd) at=19.9u
  let ratio = v(xheld_{$level}.xdut.rail_ok) / (v(vdd_$level) + 1e-3)
  meas tran rail_ok_max max ratio from=10u to=125u
  if en_end < 0.9 * rail_held
    echo "failsafe: en never rose on the $level rail"
    quit 1
  end
  if rail_ok_max > 0.5
    echo "failsafe: FAIL rail_ok rose to $&rail_ok_max of the $level rail at enable"
    let errors = errors + 1
  else
    echo "failsafe: pass enable on the $level rail (vrefd from $&vrefd_start V)"
  end
  echo "rail_ok_max_$level = $&rail_ok_max"
end
echo "errors = $&errors"
.endc
.end
