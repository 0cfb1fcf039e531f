startup: bias start-up after a rail ramp and after enable
.include spice/llano_core.spice
.include benches/fixtures.spice

* rail: 10 us ramp with en high, en low at 25 us, en high again at 40 us
* The dc values set the operating point of the started loop; the transient starts from the ramp.
vrail nrail 0 dc {vdd} pwl(0 0 10u {vdd})
rrail nrail vdd 1
vbench vb 0 dc {vdd} pwl(0 0 10u {vdd})
ven nen 0 dc 1.8 pwl(0 1.8 25u 1.8 25.1u 0 40u 0 40.1u 1.8)
xen nen en vb 0 bench_drive

* inputs through the ladder's source resistance, rail_ok low so both stages conduct
vinp ninp 0 0.55
rinp ninp inp 150k
vinm ninm 0 0.60
rinm ninm inm 300k

xdut vdd 0 en inp inm rail_ok bias_ok pbias llano_core
cload rail_ok 0 10f
cbias bias_ok 0 30f

* Gear integration: trapezoidal rings on the supply current through the 1 Ohm source and would cross the 10% band.
.option method=gear

.control
set num_threads=1

* core current of the started loop; design value 8 uA at tt
op
let iop = -i(vrail)
let iop_ua = iop * 1e6
set iop_keep = "$&iop"
echo "iop_ua = $&iop_ua"
set design_ok = 1
if iop_ua < 4 or iop_ua > 12
  echo "startup: operating point $&iop_ua uA is off the 8 uA design value"
  set design_ok = 0
end

save v(vdd) i(vrail)
tran 20n 60u
let icore = -i(vrail)
let ia = 0
let ib = 0
meas tran ia avg icore from=23u to=24u
meas tran ib avg icore from=58u to=59u
let dev_a = abs(icore - ia) / ia - 0.1
let dev_b = abs(icore - ib) / ib - 0.1

* last time each case leaves the 10% band
let ta = 0
let tb = 0
meas tran ta when dev_a=0 cross=LAST from=1u to=24u
meas tran tb when dev_b=0 cross=LAST from=40u to=59u
let settle_a = (ta - 10u) * 1e6
let settle_b = (tb - 40u) * 1e6
if settle_a < 0
  let settle_a = 0
end
if settle_b < 0
  let settle_b = 0
end
let settle_us = settle_a
if settle_b > settle_a
  let settle_us = settle_b
end

* both finals must be the started loop's current, or the loop never started
let ra = ia / $iop_keep
let rb = ib / $iop_keep
echo "ratio_ramp = $&ra"
echo "ratio_enable = $&rb"
if ra < 0.9 or ra > 1.1 or rb < 0.9 or rb > 1.1 or $design_ok < 1
  echo "startup: a final current is not the started loop's"
  let settle_us = 99
end
echo "settle_ramp_us = $&settle_a"
echo "settle_enable_us = $&settle_b"
echo "settle_us = $&settle_us"
.endc
.end
