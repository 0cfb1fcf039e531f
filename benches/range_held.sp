range_held: front end in RUN on a rail held inside the operating range
.include spice/llano_core.spice
.include spice/llano_afe.spice
.include benches/fixtures.spice

* rail ramps to the held level in 10 us and stays there
.param vhold = {vdd}
vrail nrail 0 pwl(0 0 10u {vhold})
rrail nrail vdd 1
vbench vb 0 pwl(0 0 10u {vhold})
xref vref 0 bench_reference level={vref}

* enable at 12 us and unmask at 20 us, as the sequencer does after its settle count
ven nen 0 pwl(0 0 12u 0 12.1u {vhold})
vmask nmask 0 pwl(0 {vhold} 20u {vhold} 20.1u 0)
xen nen en vb 0 bench_drive
xmask nmask mask vb 0 bench_drive
xdut vdd 0 vref en mask bias_ok ref_ok por_ok bod por_n llano_afe
xload_bod bod vb 0 bench_load
xload_por_n por_n vb 0 bench_load

* The front end holds no flops, so the deck overrides the configuration's Gear integration.
.options method=trap

.control
set num_threads=1
save v(vdd) v(bias_ok) v(bod) v(por_ok)
tran 50n 40u
let bias_ok_ratio = v(bias_ok) / v(vdd)
let bod_ratio = v(bod) / v(vdd)
let por_ok_ratio = v(por_ok) / v(vdd)

* headroom flag, output and POR over the last 15 us
let bias_low = -1
let bod_high = 9
let por_low = -1
meas tran bias_low min bias_ok_ratio from=25u to=40u
meas tran bod_high max bod_ratio from=25u to=40u
meas tran por_low min por_ok_ratio from=25u to=40u
let errors = 0
if bias_low < 0.9
  echo "range_held: FAIL bias_ok down to $&bias_low of the rail"
  let errors = errors + 1
end
if bod_high > 0.1
  echo "range_held: FAIL bod up to $&bod_high of the rail"
  let errors = errors + 1
end
if por_low < 0.9
  echo "range_held: FAIL por_ok down to $&por_low of the rail"
  let errors = errors + 1
end
if errors = 0
  echo "range_held: pass (bias_ok at least $&bias_low, bod at most $&bod_high, por_ok at least $&por_low of the rail)"
end
echo "errors = $&errors"
.endc
.end
