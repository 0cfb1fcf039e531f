* Model bench: POR release on a 1 ms ramp, collapse on a 10 mV/us fall, delay after a step

* 1 ms ramp and a fall to 0 V at 10 mV/us on one POR; a 100 ns step to vdd
* at 1 us on a second POR with a rail of its own
* Each crossing is looked for only where both nodes are well off 0 V, where
* noise on two nodes near ground could cross.
.param tlive = {0.3m / vdd}
.param tfall = 1.1m
.param tzero = {tfall + vdd / 10k}
.param tlast = {tzero - 10u}
.param tend = {tzero + 1u}
.param tstep = 1u
.param tstep1 = {tstep + 100n}
.csparam tlive = {tlive}
.csparam tfall = {tfall}
.csparam tzero = {tzero}
.csparam tlast = {tlast}
.csparam tend = {tend}
.csparam tstep = {tstep}
.csparam tstep1 = {tstep1}
.func rail(t) {pwl(t, 0,0, 1m,vdd, tfall,vdd, tzero,0, tend,0)}
.func stepped(t) {pwl(t, 0,0, tstep,0, tstep1,vdd, tend,vdd)}
brail nrail 0 v = rail(time)
rrail nrail vdd 1
bstep nstep 0 v = stepped(time)
rstep nstep vstep 1

* Both PORs alone, their lockout input rearm tied to vss
* The step is taken on a POR of its own because at ff_hot the first one still
* holds about 0.35 V on its ramp node 20 us after the fall reaches 0 V.
xdut vdd 0 0 por_ok llano_por
cload por_ok 0 30f
xstep vstep 0 0 step_ok llano_por
cstep step_ok 0 30f

.control
set num_threads=1
save v(vdd) v(por_ok) v(vstep) v(step_ok)
tran 20n $&tend
let over = v(por_ok) - 0.5 * v(vdd)
let stepover = v(step_ok) - 0.5 * v(vstep)
let release_v = -1
let collapse_v = -1
let tout = -1
meas tran release_v find v(vdd) when over=0 rise=1 from=$&tlive to=$&tfall
meas tran collapse_v find v(vdd) when over=0 fall=1 from=$&tfall to=$&tzero

* Take 0 V where por_ok stays over half the rail all the way down
* At ff_hot hold leaks down faster than the 10 mV/us fall, so the collapse
* detector never fires and por_ok follows the rail to 0 V. A por_ok still over
* half of a 0.1 V rail tells that case apart from a failed run.
if collapse_v < 0
  let held = -1
  meas tran held find over at=$&tlast
  if held > 0
    echo "model: por_ok held over half the rail down to 0.1 V, collapse level 0 V"
    let collapse_v = 0
  end
end

* step delay from the middle of the step
let tmid = tstep + 50n
meas tran tout when stepover=0 rise=1 from=$&tstep1
if release_v < 0 or collapse_v < 0 or tout < 0
  echo "model: POR measure failed"
  quit 1
end
let step_delay_ns = (tout - tmid) * 1e9
echo "release_v = $&release_v"
echo "collapse_v = $&collapse_v"
echo "step_delay_ns = $&step_delay_ns"
quit 0
.endc
