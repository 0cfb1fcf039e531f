cosim_restart: co-simulated sequencer restarting with and without its state
.include spice/llano_watch_cosim.spice
.include benches/fixtures.spice

* rail up at 2 us, down to 0.7 V from 5 us to 6.1 us, then out to 0 V from 9 us to 10.1 us
* rst_n follows the rail after 3 us, so neither return brings a reset.
.func rail(t) {pwl(t, 0,0, 2u,vdd, 5u,vdd, 5.1u,0.7, 6.1u,0.7, 6.2u,vdd, 9u,vdd, 9.1u,0, 10.1u,0, 11.1u,vdd, 15u,vdd)}
bccd nccd 0 v = rail(time)
rccd nccd vccd 1
bbench vb 0 v = rail(time)

vrst nrst 0 pwl(0 0 3u 0 3.01u 1.8)
vhigh nhigh 0 1.8
vpd npd 0 0
xrst nrst rst_n vb 0 bench_drive
xbias nhigh bias_ok vb 0 bench_drive
xref nhigh ref_ok vb 0 bench_drive
xpd npd pd vb 0 bench_drive
xclk clk vb 0 bench_clock

xdut vccd 0 clk rst_n pd bias_ok ref_ok en mask llano_seq_cosim
cen en 0 30f
cmask mask 0 30f

.control
set num_threads=1
save v(vccd) v(en) v(mask) v(xdut.unknown)
* cap the step at the logic's output delay
tran 20n 15u 0 10n
let errors = 0

* known after the reset and after the shallow dip, unknown after the outage
let before = 9
let after_dip = 9
let after_outage = -9
meas tran before max v(xdut.unknown) from=3.5u to=5u
meas tran after_dip max v(xdut.unknown) from=6.5u to=9u
meas tran after_outage max v(xdut.unknown) from=11.5u to=15u
if before > 0.5
  echo "cosim_restart: FAIL unknown outputs after the reset"
  let errors = errors + 1
end
if after_dip > 0.5
  echo "cosim_restart: FAIL unknown outputs after a dip to 0.7 V, above the flops' retention level"
  let errors = errors + 1
end
if after_outage < 0.5
  echo "cosim_restart: FAIL known outputs after an outage to 0 V without a reset"
  let errors = errors + 1
end
echo "errors = $&errors"
.endc
.end
