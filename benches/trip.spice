* Trip sweep of the front end
* rail and its bench copy: hold 1.98 V and then 1.71 V, the ends of the operating range,
* then 1 mV/us from 1.69 V down to 1.57 V and back
* The sweep turns at 1.57 V and 1.69 V, outside the trips of all corners and mismatch samples.
vrail nrail 0 pwl(0 0 10u 1.98 30u 1.98 32u 1.71 42u 1.71 43u 1.69 163u 1.57 283u 1.69)
rrail nrail vdd 1
vbench vb 0 pwl(0 0 10u 1.98 30u 1.98 32u 1.71 42u 1.71 43u 1.69 163u 1.57 283u 1.69)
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
