* Model bench: POR release on a 1 ms ramp, re-arm on a 10 mV/us fall, delay after a step

* 1 ms ramp, fall to 0 V at 10 mV/us, 20 us at 0 V, then a 100 ns step to vdd
* Each crossing is looked for only where both nodes are well off 0 V, where
* noise on two nodes near ground could cross.
.param tlive = {0.3m / vdd}
.param tfall = 1.1m
.param tzero = {tfall + vdd / 10k}
.param tstep = {tzero + 20u}
.param tstep1 = {tstep + 100n}
.param tend = {tstep + 20u}
.csparam tlive = {tlive}
.csparam tfall = {tfall}
.csparam tzero = {tzero}
.csparam tstep = {tstep}
.csparam tstep1 = {tstep1}
.csparam tend = {tend}
.func rail(t) {pwl(t, 0,0, 1m,vdd, tfall,vdd, tzero,0, tstep,0, tstep1,vdd, tend,vdd)}
brail nrail 0 v = rail(time)
rrail nrail vdd 1

* The POR alone, its lockout input rearm tied to vss
xdut vdd 0 0 por_ok llano_por
cload por_ok 0 30f

.control
set num_threads=1
save v(vdd) v(por_ok)
tran 20n $&tend
let over = v(por_ok) - 0.5 * v(vdd)
let release_v = -1
let rearm_v = -1
let tout = -1
meas tran release_v find v(vdd) when over=0 rise=1 from=$&tlive to=$&tfall
meas tran rearm_v find v(vdd) when over=0 fall=1 from=$&tfall to=$&tzero
let tmid = tstep + 50n
meas tran tout when over=0 rise=1 from=$&tstep1
if release_v < 0 or rearm_v < 0 or tout < 0
  echo "model: POR measure failed"
  quit 1
end
let step_delay_ns = (tout - tmid) * 1e9
echo "release_v = $&release_v"
echo "rearm_v = $&rearm_v"
echo "step_delay_ns = $&step_delay_ns"
quit 0
.endc
