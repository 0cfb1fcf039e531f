por: POR release on a 1 ms ramp and re-arm after a dip to 0.4 V
.include benches/fixtures.spice

* 1 ms ramp to vdd, then a dip to 0.4 V for 8 us at 1.2 ms, back on a 10 us ramp
vrail nrail 0 pwl(0 0 1m {vdd} 1.2m {vdd} 1.2001m 0.4 1.2081m 0.4 1.2181m {vdd} 1.25m {vdd})
rrail nrail vdd 1

xdut vdd 0 por_ok llano_por
cload por_ok 0 30f

.control
set num_threads=1
save v(vdd) v(por_ok)
tran 100n 1.25m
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

* the dip must pull por_ok low, and it must come back
let dipped = 9
let back = -9
meas tran dipped min ratio from=1.2081m to=1.2181m
meas tran back find ratio at=1.249m
if dipped > 0.3 or back < 0.7
  echo "por: FAIL no reset from the dip to 0.4 V (low $&dipped, back $&back)"
  let errors = errors + 1
else
  echo "por: pass reset from the dip to 0.4 V"
end
echo "release_v = $&vrel"
echo "errors = $&errors"
.endc
.end
