por_rates: POR re-arm rail against fall rate, and short droops
.include benches/fixtures.spice

* falls of 1, 10, 100 and 1000 mV/us to 0.5 V after a 1 ms ramp, each POR on its own rail
.param tf1 = {(vdd - 0.5) / 1k}
.param tf2 = {(vdd - 0.5) / 10k}
.param tf3 = {(vdd - 0.5) / 100k}
.param tf4 = {(vdd - 0.5) / 1meg}
vf1 nf1 0 pwl(0 0 1m {vdd} 1.1m {vdd} {1.1m + tf1} 0.5 {1.11m + tf1} {vdd})
vf2 nf2 0 pwl(0 0 1m {vdd} 1.1m {vdd} {1.1m + tf2} 0.5 {1.11m + tf2} {vdd})
vf3 nf3 0 pwl(0 0 1m {vdd} 1.1m {vdd} {1.1m + tf3} 0.5 {1.11m + tf3} {vdd})
vf4 nf4 0 pwl(0 0 1m {vdd} 1.1m {vdd} {1.1m + tf4} 0.5 {1.11m + tf4} {vdd})

* droops from vdd with 20 ns edges: to 1.6 V for 20 ns, 1.5 V for 100 ns, 1.3 V for 1 us
vd1 nd1 0 pwl(0 0 1m {vdd} 1.2m {vdd} 1.20002m 1.6 1.20004m 1.6 1.20006m {vdd})
vd2 nd2 0 pwl(0 0 1m {vdd} 1.2m {vdd} 1.20002m 1.5 1.20012m 1.5 1.20014m {vdd})
vd3 nd3 0 pwl(0 0 1m {vdd} 1.2m {vdd} 1.20002m 1.3 1.20102m 1.3 1.20104m {vdd})

* outages to 0 V with 10 ns edges: 10 ns, 50 ns and 200 ns at 0 V
vo1 no1 0 pwl(0 0 1m {vdd} 1.2m {vdd} 1.20001m 0 1.20002m 0 1.20003m {vdd})
vo2 no2 0 pwl(0 0 1m {vdd} 1.2m {vdd} 1.20001m 0 1.20006m 0 1.20007m {vdd})
vo3 no3 0 pwl(0 0 1m {vdd} 1.2m {vdd} 1.20001m 0 1.20021m 0 1.20022m {vdd})

rf1 nf1 f1 1
rf2 nf2 f2 1
rf3 nf3 f3 1
rf4 nf4 f4 1
rd1 nd1 d1 1
rd2 nd2 d2 1
rd3 nd3 d3 1
ro1 no1 o1 1
ro2 no2 o2 1
ro3 no3 o3 1
* Each POR alone, its lockout input rearm tied to vss
xf1 f1 0 0 pf1 llano_por
xf2 f2 0 0 pf2 llano_por
xf3 f3 0 0 pf3 llano_por
xf4 f4 0 0 pf4 llano_por
xd1 d1 0 0 pd1 llano_por
xd2 d2 0 0 pd2 llano_por
xd3 d3 0 0 pd3 llano_por
xo1 o1 0 0 po1 llano_por
xo2 o2 0 0 po2 llano_por
xo3 o3 0 0 po3 llano_por
cf1 pf1 0 30f
cf2 pf2 0 30f
cf3 pf3 0 30f
cf4 pf4 0 30f
cd1 pd1 0 30f
cd2 pd2 0 30f
cd3 pd3 0 30f
co1 po1 0 30f
co2 po2 0 30f
co3 po3 0 30f

.control
set num_threads=1
save v(f1) v(f2) v(f3) v(f4) v(d1) v(d2) v(d3) v(pf1) v(pf2) v(pf3) v(pf4) v(pd1) v(pd2) v(pd3) v(o1) v(o2) v(o3) v(po1) v(po2) v(po3)
tran 20n 2.9m
let errors = 0

* re-arm rail at each fall rate
let rearm_1_v = -1
let rearm_10_v = -1
let rearm_100_v = -1
let rearm_1000_v = -1
let over1 = v(pf1) - 0.5 * v(f1)
let over2 = v(pf2) - 0.5 * v(f2)
let over3 = v(pf3) - 0.5 * v(f3)
let over4 = v(pf4) - 0.5 * v(f4)
meas tran rearm_1_v find v(f1) when over1=0 fall=1 from=1.1m
meas tran rearm_10_v find v(f2) when over2=0 fall=1 from=1.1m
meas tran rearm_100_v find v(f3) when over3=0 fall=1 from=1.1m
meas tran rearm_1000_v find v(f4) when over4=0 fall=1 from=1.1m
if rearm_1_v < 0 or rearm_10_v < 0 or rearm_100_v < 0 or rearm_1000_v < 0
  echo "por_rates: FAIL a fall did not re-arm the POR above 0.5 V"
  let errors = errors + 1
end
echo "por_rates: re-arm at 1, 10, 100, 1000 mV/us: $&rearm_1_v $&rearm_10_v $&rearm_100_v $&rearm_1000_v V"

* lowest por_ok over the rail after each droop; under 0.3 means the POR re-armed
let droop_1v6_ratio = 9
let droop_1v5_ratio = 9
let droop_1v3_ratio = 9
let ratio1 = v(pd1) / (v(d1) + 1e-3)
let ratio2 = v(pd2) / (v(d2) + 1e-3)
let ratio3 = v(pd3) / (v(d3) + 1e-3)
meas tran droop_1v6_ratio min ratio1 from=1.2m to=1.5m
meas tran droop_1v5_ratio min ratio2 from=1.2m to=1.5m
meas tran droop_1v3_ratio min ratio3 from=1.2m to=1.5m
if droop_1v6_ratio > 1.5 or droop_1v5_ratio > 1.5 or droop_1v3_ratio > 1.5
  echo "por_rates: FAIL a droop measure found no data"
  let errors = errors + 1
end
echo "por_rates: por_ok over the rail after droops to 1.6, 1.5, 1.3 V: $&droop_1v6_ratio $&droop_1v5_ratio $&droop_1v3_ratio"

* por_ok over the rail 0.5 us after each outage; under 0.3 means the POR re-armed
let outage_10n_ratio = 9
let outage_50n_ratio = 9
let outage_200n_ratio = 9
let ratio4 = v(po1) / (v(o1) + 1e-3)
let ratio5 = v(po2) / (v(o2) + 1e-3)
let ratio6 = v(po3) / (v(o3) + 1e-3)
meas tran outage_10n_ratio find ratio4 at=1.20053m
meas tran outage_50n_ratio find ratio5 at=1.20057m
meas tran outage_200n_ratio find ratio6 at=1.20072m
if outage_10n_ratio > 1.5 or outage_50n_ratio > 1.5 or outage_200n_ratio > 1.5
  echo "por_rates: FAIL an outage measure found no data"
  let errors = errors + 1
end
echo "por_rates: por_ok over the rail after outages of 10, 50, 200 ns: $&outage_10n_ratio $&outage_50n_ratio $&outage_200n_ratio"

echo "rearm_1_v = $&rearm_1_v"
echo "rearm_10_v = $&rearm_10_v"
echo "rearm_100_v = $&rearm_100_v"
echo "rearm_1000_v = $&rearm_1000_v"
echo "droop_1v6_ratio = $&droop_1v6_ratio"
echo "droop_1v5_ratio = $&droop_1v5_ratio"
echo "droop_1v3_ratio = $&droop_1v3_ratio"
echo "outage_10n_ratio = $&outage_10n_ratio"
echo "outage_50n_ratio = $&outage_50n_ratio"
echo "outage_200n_ratio = $&outage_200n_ratio"
echo "errors = $&errors"
.endc
.end
