failsafe: rail_ok without bias and on a low rail
.include spice/llano_core.spice
.include spice/llano_afe.spice
.include benches/fixtures.spice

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
.model swforce sw vt=0.5 vh=0.1 ron=10 roff=1e12
vforce nforce 0 pwl(0 1 41u 1 41.1u 0)
sforce xdut.xcore.pbias vdd nforce 0 swforce

.control
set num_threads=1
save v(vdd) v(xdut.rail_ok) v(bod) v(en)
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
echo "errors = $&errors"
.endc
.end
