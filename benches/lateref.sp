lateref: por_n while the reference arrives late
.include spice/llano_core.spice
.include spice/llano_afe.spice
.include spice/llano_watch_cosim.spice
.include benches/fixtures.spice

* Solve with KLU, which leaves every time point where it was and cuts the CPU
* time of the 6200 equations by a quarter to a third.
.options klu

* Bypass settled devices: with the flops in Icarus only the clock chain moves
* at each edge. Trapezoidal integration is not used, because before the 10 ns
* step cap its rejected steps took the solver back behind Icarus, which
* cannot step back.
.options bypass=1

* rail ramps to vhold in 10 us; the reference steps from 0 V at 30 us
* The row sets vhold to vdd, 1.50 V and 1.635 V, one run each.
.param vhold = {vdd}
vrail nrail 0 pwl(0 0 10u {vhold})
rrail nrail vdd 1
vccd nccd 0 pwl(0 0 10u {vhold})
rccd nccd vccd 1
vbench vb 0 pwl(0 0 10u {vhold})
vrefsrc nref 0 pwl(0 0 30u 0 30.1u {vref})
rref nref vref 1k

vpd npd 0 0
xpd npd pd vb 0 bench_drive
xclk clk vb 0 bench_clock

xdut vdd vccd 0 vref clk pd por_n bod llano_watch_cosim
xload_bod bod vb 0 bench_load
xload_por_n por_n vb 0 bench_load

.control
set num_threads=1
save v(vdd) v(por_n) v(xdut.xseq.unknown)
* cap the step at the logic's output delay
tran 50n 42u 0 10n
let ratio = v(por_n) / (v(vdd) + 1e-3)
let errors = 0
let t08 = -1
meas tran t08 when v(vdd)=0.8 rise=1
let level = 0
meas tran level find v(vdd) at=20u

* rail at vdd: low until the reference has settled, released after it
if level > 1.68
  let held = 9
  let released = -9
  meas tran held max ratio from=$&t08 to=30.5u
  meas tran released find ratio at=41u
  if held > 0.3 or released < 0.7
    echo "lateref: FAIL at vdd (held $&held, released $&released)"
    let errors = errors + 1
  else
    echo "lateref: pass at vdd"
  end

* rail held below the rising trip: never released
else
  let held = 9
  meas tran held max ratio from=$&t08 to=42u
  if held > 0.3
    echo "lateref: FAIL at $&level V (por_n/vdd up to $&held)"
    let errors = errors + 1
  else
    echo "lateref: pass at $&level V"
  end
end

* no unknown sequencer output with its rail up
let unknown = 0
meas tran unknown max v(xdut.xseq.unknown)
if unknown > 0.5
  echo "lateref: FAIL the sequencer's outputs were unknown with its rail up"
  let errors = errors + 1
end
echo "errors = $&errors"
.endc
.end
