por_rates: lockout and collapse levels against fall rate
.include spice/llano_core.spice
.include spice/llano_afe.spice
.include benches/fixtures.spice

* Falls of 1, 10, 100 and 1000 mV/us to 0.5 V after a 1 ms ramp, each on its own rail
.param tf1 = {(vdd - 0.5) / 1k}
.param tf2 = {(vdd - 0.5) / 10k}
.param tf3 = {(vdd - 0.5) / 100k}
.param tf4 = {(vdd - 0.5) / 1meg}
vf1 f1 0 pwl(0 0 1m {vdd} 1.1m {vdd} {1.1m + tf1} 0.5 {1.11m + tf1} {vdd})
vf2 f2 0 pwl(0 0 1m {vdd} 1.1m {vdd} {1.1m + tf2} 0.5 {1.11m + tf2} {vdd})
vf3 f3 0 pwl(0 0 1m {vdd} 1.1m {vdd} {1.1m + tf3} 0.5 {1.11m + tf3} {vdd})
vf4 f4 0 pwl(0 0 1m {vdd} 1.1m {vdd} {1.1m + tf4} 0.5 {1.11m + tf4} {vdd})
xref vref 0 bench_reference level={vref}

* Front end armed as in RUN: en follows por_ok after 0.2 us, mask low
.subckt armed rail vref
rdelay por_ok ndelay 1meg
cdelay ndelay 0 200f
xen ndelay en rail 0 bench_drive
vmask nmask 0 0
xmask nmask mask rail 0 bench_drive
xafe rail 0 vref en mask bias_ok ref_ok por_ok bod por_n llano_afe
xload_bod bod rail 0 bench_load
xload_por_n por_n rail 0 bench_load
.ends armed
xa1 f1 vref armed
xa2 f2 vref armed
xa3 f3 vref armed
xa4 f4 vref armed

* POR alone, lockout input low, as in power-down
xc1 f1 0 0 pc1 llano_por
xc2 f2 0 0 pc2 llano_por
xc3 f3 0 0 pc3 llano_por
xc4 f4 0 0 pc4 llano_por
cc1 pc1 0 30f
cc2 pc2 0 30f
cc3 pc3 0 30f
cc4 pc4 0 30f

* Outages to 0 V with 10 ns edges, 10, 50 and 200 ns at 0 V, POR alone
vo1 no1 0 pwl(0 0 1m {vdd} 1.2m {vdd} 1.20001m 0 1.20002m 0 1.20003m {vdd})
vo2 no2 0 pwl(0 0 1m {vdd} 1.2m {vdd} 1.20001m 0 1.20006m 0 1.20007m {vdd})
vo3 no3 0 pwl(0 0 1m {vdd} 1.2m {vdd} 1.20001m 0 1.20021m 0 1.20022m {vdd})
xo1 no1 0 0 po1 llano_por
xo2 no2 0 0 po2 llano_por
xo3 no3 0 0 po3 llano_por
co1 po1 0 30f
co2 po2 0 30f
co3 po3 0 30f

.control
set num_threads=1
save v(f1) v(f2) v(f3) v(f4) v(xa1.por_ok) v(xa2.por_ok) v(xa3.por_ok) v(xa4.por_ok) v(xa1.bias_ok) v(pc1) v(pc2) v(pc3) v(pc4) v(no1) v(no2) v(no3) v(po1) v(po2) v(po3)
tran 50n 2.2m
let errors = 0

* release on the 1 ms ramp
let release_v = -1
let over0 = v(xa1.por_ok) - 0.5 * v(f1)
meas tran release_v find v(f1) when over0=0 rise=1
let top = release_v - 0.1

* lockout rail at each rate, armed front end
let lock_1_v = -1
let lock_10_v = -1
let lock_100_v = -1
let lock_1000_v = -1
let over1 = v(xa1.por_ok) - 0.5 * v(f1)
let over2 = v(xa2.por_ok) - 0.5 * v(f2)
let over3 = v(xa3.por_ok) - 0.5 * v(f3)
let over4 = v(xa4.por_ok) - 0.5 * v(f4)
meas tran lock_1_v find v(f1) when over1=0 fall=1 from=1.1m
meas tran lock_10_v find v(f2) when over2=0 fall=1 from=1.1m
meas tran lock_100_v find v(f3) when over3=0 fall=1 from=1.1m
meas tran lock_1000_v find v(f4) when over4=0 fall=1 from=1.1m
if lock_1_v < 1.0 or lock_1_v > top
  echo "por_rates: miss lockout at 1 mV/us: $&lock_1_v V (window 1.0 to $&top V)"
  let errors = errors + 1
else
  echo "por_rates: pass lockout at 1 mV/us: $&lock_1_v V"
end
if lock_10_v < 1.0 or lock_10_v > top
  echo "por_rates: miss lockout at 10 mV/us: $&lock_10_v V (window 1.0 to $&top V)"
  let errors = errors + 1
else
  echo "por_rates: pass lockout at 10 mV/us: $&lock_10_v V"
end
if lock_100_v < 1.0 or lock_100_v > top
  echo "por_rates: miss lockout at 100 mV/us: $&lock_100_v V (window 1.0 to $&top V)"
  let errors = errors + 1
else
  echo "por_rates: pass lockout at 100 mV/us: $&lock_100_v V"
end
if lock_1000_v < 1.0 or lock_1000_v > top
  echo "por_rates: miss lockout at 1000 mV/us: $&lock_1000_v V (window 1.0 to $&top V)"
  let errors = errors + 1
else
  echo "por_rates: pass lockout at 1000 mV/us: $&lock_1000_v V"
end

* headroom rail on the slowest fall
let head_v = -1
let overh = v(xa1.bias_ok) - 0.5 * v(f1)
meas tran head_v find v(f1) when overh=0 fall=1 from=1.1m

* collapse rail at each rate, POR alone
let collapse_1_v = -1
let collapse_10_v = -1
let collapse_100_v = -1
let collapse_1000_v = -1
let overc1 = v(pc1) - 0.5 * v(f1)
let overc2 = v(pc2) - 0.5 * v(f2)
let overc3 = v(pc3) - 0.5 * v(f3)
let overc4 = v(pc4) - 0.5 * v(f4)
meas tran collapse_1_v find v(f1) when overc1=0 fall=1 from=1.1m
meas tran collapse_10_v find v(f2) when overc2=0 fall=1 from=1.1m
meas tran collapse_100_v find v(f3) when overc3=0 fall=1 from=1.1m
meas tran collapse_1000_v find v(f4) when overc4=0 fall=1 from=1.1m

* por_ok over the rail 0.5 us after each outage; under 0.3 means the POR re-armed
let outage_10n_ratio = 9
let outage_50n_ratio = 9
let outage_200n_ratio = 9
let ratio4 = v(po1) / (v(no1) + 1e-3)
let ratio5 = v(po2) / (v(no2) + 1e-3)
let ratio6 = v(po3) / (v(no3) + 1e-3)
meas tran outage_10n_ratio find ratio4 at=1.20053m
meas tran outage_50n_ratio find ratio5 at=1.20057m
meas tran outage_200n_ratio find ratio6 at=1.20072m

echo "release_v = $&release_v"
echo "head_v = $&head_v"
echo "lock_1_v = $&lock_1_v"
echo "lock_10_v = $&lock_10_v"
echo "lock_100_v = $&lock_100_v"
echo "lock_1000_v = $&lock_1000_v"
echo "collapse_1_v = $&collapse_1_v"
echo "collapse_10_v = $&collapse_10_v"
echo "collapse_100_v = $&collapse_100_v"
echo "collapse_1000_v = $&collapse_1000_v"
echo "outage_10n_ratio = $&outage_10n_ratio"
echo "outage_50n_ratio = $&outage_50n_ratio"
echo "outage_200n_ratio = $&outage_200n_ratio"
echo "errors = $&errors"
.endc
.end
