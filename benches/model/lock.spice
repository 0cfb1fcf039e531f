* Model bench: lockout and headroom levels of the armed front end on a 10 mV/us fall

* 1 ms ramp to vdd, then a fall at 10 mV/us to 0.5 V
.param tfall = 1.1m
.param tlow = {tfall + (vdd - 0.5) / 10k}
.param tend = {tlow + 5u}
.param tarmed = {tfall - 1u}
.csparam tfall = {tfall}
.csparam tlow = {tlow}
.csparam tend = {tend}
.csparam tarmed = {tarmed}
.func rail(t) {pwl(t, 0,0, 1m,vdd, tfall,vdd, tlow,0.5, tend,0.5)}
brail nrail 0 v = rail(time)
rrail nrail vdd 1
bbench vb 0 v = rail(time)
xref vref 0 bench_reference level={vref}

* Front end armed as in RUN: en follows por_ok after 0.2 us, as the reset
* synchroniser does, and the mask stays low
vmask nmask 0 0
rdelay por_ok ndelay 1meg
cdelay ndelay 0 200f
xen ndelay en vb 0 bench_drive
xmask nmask mask vb 0 bench_drive
xdut vdd 0 vref en mask bias_ok ref_ok por_ok bod por_n llano_afe
xload_bod bod vb 0 bench_load
xload_por_n por_n vb 0 bench_load

.control
set num_threads=1
save v(vdd) v(por_ok) v(bias_ok)
tran 100n $&tend
let over = v(por_ok) - 0.5 * v(vdd)
let bover = v(bias_ok) - 0.5 * v(vdd)

* check that the POR has released and bias_ok is up before the fall
let por_armed = -1
let bias_armed = -1
meas tran por_armed find over at=$&tarmed
meas tran bias_armed find bover at=$&tarmed
if por_armed < 0 or bias_armed < 0
  echo "model: the front end is not armed before the fall (por_ok $&por_armed, bias_ok $&bias_armed over half the rail)"
  quit 1
end

* find both crossings on the fall
let lockout_v = -1
let headroom_v = -1
meas tran lockout_v find v(vdd) when over=0 fall=1 from=$&tfall to=$&tlow
meas tran headroom_v find v(vdd) when bover=0 fall=1 from=$&tfall to=$&tlow
if lockout_v < 0 or headroom_v < 0
  echo "model: lockout measure failed"
  quit 1
end
echo "lockout_v = $&lockout_v"
echo "headroom_v = $&headroom_v"
quit 0
.endc
