step: bod delay after a 1.70 V to 1.55 V rail step
.include spice/llano_core.spice
.include spice/llano_afe.spice
.include benches/fixtures.spice

* rail and its bench copy: 1.70 V, then a step to 1.55 V with a 100 ns edge at 40 us
vrail nrail 0 pwl(0 0 10u 1.70 40u 1.70 40.1u 1.55 50u 1.55)
rrail nrail vdd 1
vbench vb 0 pwl(0 0 10u 1.70 40u 1.70 40.1u 1.55 50u 1.55)
xref vref 0 bench_reference level={vref}

* enable at 12 us, unmask at 20 us
ven nen 0 pwl(0 0 12u 0 12.1u 1.70)
vmask nmask 0 pwl(0 1.70 20u 1.70 20.1u 0)
xen nen en vb 0 bench_drive
xmask nmask mask vb 0 bench_drive

xdut vdd 0 vref en mask bias_ok ref_ok por_ok bod por_n llano_afe
xload_bod bod vb 0 bench_load
xload_por_n por_n vb 0 bench_load

.control
set num_threads=1
save v(vdd) v(bod)
tran 5n 50u

* bod must be low before the step, or the delay means nothing
meas tran bod_before max v(bod) from=38u to=40u
if bod_before > 0.5
  echo "step: bod asserted before the step"
  quit 1
end

* time from the start of the edge to bod at half the 1.55 V rail
meas tran tbod when v(bod)=0.775 rise=1 from=40u
let bod_delay_us = (tbod - 40u) * 1e6
echo "bod_delay_us = $&bod_delay_us"
.endc
.end
