offset: comparator offset referred to the rail
.include spice/llano_core.spice
.include benches/fixtures.spice

vrail nrail 0 pwl(0 0 10u {vdd})
rrail nrail vdd 1
vbench vb 0 pwl(0 0 10u {vdd})
ven nen 0 1.8
xen nen en vb 0 bench_drive

* inputs through the falling tap's and the reference tap's Thevenin resistances
* inp sweeps 0.59 V to 0.61 V and back at 0.2 mV/us
vinp ninp 0 pwl(0 0.59 20u 0.59 120u 0.61 220u 0.59)
rinp ninp inp 139k
vinm ninm 0 0.60
rinm ninm inm 300k

xdut vdd 0 en inp inm rail_ok bias_ok pbias llano_core
cload rail_ok 0 10f

.control
set num_threads=1
save v(vdd) v(ninp) v(rail_ok)
tran 50n 220u
let over = v(rail_ok) - 0.5 * v(vdd)
let vup = -1
let vdown = -1
meas tran vup find v(ninp) when over=0 rise=1 from=20u
meas tran vdown find v(ninp) when over=0 fall=1 from=120u
if vup < 0 or vdown < 0
  echo "offset: the comparator did not switch both ways"
  quit 1
end

* average of both crossings cancels the delay; the falling tap divides by 60/162
let input_mv = ((vup + vdown) / 2 - 0.6) * 1000
let rail_mv = input_mv * 162 / 60
echo "input_mv = $&input_mv"
echo "rail_mv = $&rail_mv"
.endc
.end
