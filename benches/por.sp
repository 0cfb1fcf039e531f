por: POR release, lockout level and reset after dips to 0.4 V and 0.8 V
.include spice/llano_core.spice
.include spice/llano_afe.spice
.include benches/fixtures.spice

* 1 ms ramp to vdd, then a slow fall at 10 mV/us to 0.5 V and a 10 us ramp back,
* a dip to 0.4 V for 8 us and a sag to 0.8 V for 20 us, each back on a 10 us ramp
.param tfall = 1.1m
.param tlow = {tfall + (vdd - 0.5) / 10k}
.param tback = {tlow + 10u}
.param tdip = {tback + 60u}
.param tdip1 = {tdip + 0.1u}
.param tdip2 = {tdip1 + 8u}
.param tdip3 = {tdip2 + 10u}
.param tsag = {tdip3 + 60u}
.param tsag1 = {tsag + 2u}
.param tsag2 = {tsag1 + 20u}
.param tsag3 = {tsag2 + 10u}
.param tend = {tsag3 + 60u}
.csparam tfall = {tfall}
.csparam tlow = {tlow}
.csparam tdip1 = {tdip1}
.csparam tdip2 = {tdip2}
.csparam tsag = {tsag}
.csparam tsag1 = {tsag1}
.csparam tsag2 = {tsag2}
.csparam tend = {tend}
.func rail(t) {pwl(t, 0,0, 1m,vdd, tfall,vdd, tlow,0.5, tback,vdd, tdip,vdd, tdip1,0.4, tdip2,0.4,
+ tdip3,vdd, tsag,vdd, tsag1,0.8, tsag2,0.8, tsag3,vdd, tend,vdd)}
brail nrail 0 v = rail(time)
rrail nrail vdd 1
bbench vb 0 v = rail(time)
xref vref 0 bench_reference level={vref}

* Front end with the sequencer stood in for: en follows por_ok after 0.2 us,
* as the reset synchroniser does, so the lockout arms once bias_ok rises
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
let ratio = v(por_ok) / (v(vdd) + 1e-3)
let errors = 0

* release rail on the slow ramp
let vrel = -1
meas tran vrel find v(vdd) when over=0 rise=1
if vrel < 1.1
  echo "por: FAIL released at $&vrel V on the 1 ms ramp"
  let errors = errors + 1
else
  echo "por: pass released at $&vrel V on the 1 ms ramp"
end

* lockout rail on the slow fall, at least 1.0 V and 0.1 V under the release
let vrearm = -1
meas tran vrearm find v(vdd) when over=0 fall=1 from=$&tfall to=$&tlow
let vtop = vrel - 0.1
if vrearm < 1.0 or vrearm > vtop
  echo "por: FAIL re-armed at $&vrearm V on the slow fall (window 1.0 to $&vtop V)"
  let errors = errors + 1
else
  echo "por: pass re-armed at $&vrearm V on the slow fall"
end

* headroom: bias_ok falls on the slow fall above the lockout
let bover = v(bias_ok) - 0.5 * v(vdd)
let vhead = -1
meas tran vhead find v(vdd) when bover=0 fall=1 from=$&tfall to=$&tlow
if vhead < vrearm or vhead < 0
  echo "por: FAIL bias_ok fell at $&vhead V, under the lockout"
  let errors = errors + 1
else
  echo "por: pass bias_ok fell at $&vhead V on the slow fall"
end

* the dip to 0.4 V must pull por_ok low, and it must come back
let dipped = 9
let back = -9
let tbefore = tsag - 1u
meas tran dipped min ratio from=$&tdip1 to=$&tdip2
meas tran back find ratio at=$&tbefore
if dipped > 0.3 or back < 0.7
  echo "por: FAIL no reset from the dip to 0.4 V (low $&dipped, back $&back)"
  let errors = errors + 1
else
  echo "por: pass reset from the dip to 0.4 V"
end

* the sag that stays at 0.8 V must hold por_ok low to its end
let sagged = 9
let after = -9
let tsettle = tsag1 + 1u
meas tran sagged max ratio from=$&tsettle to=$&tsag2
let tlast = tend - 1u
meas tran after find ratio at=$&tlast
if sagged > 0.3 or after < 0.7
  echo "por: FAIL no reset from the sag to 0.8 V (high $&sagged, back $&after)"
  let errors = errors + 1
else
  echo "por: pass reset from the sag to 0.8 V"
end
echo "release_v = $&vrel"
echo "rearm_v = $&vrearm"
echo "headroom_v = $&vhead"
echo "errors = $&errors"
.endc
.end
