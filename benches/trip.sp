trip: falling and rising trip points of the front end
.include spice/llano_core.spice
.include spice/llano_afe.spice
.include benches/fixtures.spice

* rail and its bench copy: settle at 1.70 V, then 1 mV/us from 1.69 V down to 1.57 V and back
* The sweep turns at 1.57 V and 1.69 V, outside the trips of all corners and mismatch samples.
vrail nrail 0 pwl(0 0 10u 1.70 30u 1.70 31u 1.69 151u 1.57 271u 1.69)
rrail nrail vdd 1
vbench vb 0 pwl(0 0 10u 1.70 30u 1.70 31u 1.69 151u 1.57 271u 1.69)
xref vref 0 bench_reference level={vref}

* enable at 12 us, unmask at 20 us
ven nen 0 pwl(0 0 12u 0 12.1u 1.70)
vmask nmask 0 pwl(0 1.70 20u 1.70 20.1u 0)
xen nen en vb 0 bench_drive
xmask nmask mask vb 0 bench_drive

xdut vdd 0 vref en mask bias_ok ref_ok por_ok bod por_n llano_afe
xload_bod bod vb 0 bench_load
xload_por_n por_n vb 0 bench_load

* The front end holds no flops, so the deck overrides the configuration's Gear integration.
.options method=trap

.control
set num_threads=1
save v(vdd) v(bod)
tran 50n 271u

* check that the front end came up healthy before the sweep
meas tran bod_start find v(bod) at=29u
if bod_start > 0.5
  echo "trip: bod still asserted at 1.70 V before the sweep"
  quit 1
end

* find both trips on bod at half of a 1.6 V rail
meas tran vfall find v(vdd) when v(bod)=0.8 rise=1 from=31u
meas tran vrise find v(vdd) when v(bod)=0.8 fall=1 from=151u
let fall_v = vfall
let hyst_mv = (vrise - vfall) * 1000
echo "fall_v = $&fall_v"
echo "rise_v = $&vrise"
echo "hyst_mv = $&hyst_mv"
.endc
.end
