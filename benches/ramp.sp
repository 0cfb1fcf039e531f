ramp: por_n on a 10 us rail ramp against the rising trip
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

* 10 us ramp to vdd, then down to 1.55 V and a slow 2 mV/us ramp through the rising trip
* The sag waits until 26 us, because the macro is released late at ss_cold.
* The slow part spans 1.625 V to 1.675 V, which holds the rising trip of all three corners.
.func rail(t) {pwl(t, 0,0, 10u,vdd, 26u,vdd, 29u,1.55, 32u,1.55, 34u,1.625, 59u,1.675)}
brail nrail 0 v = rail(time)
rrail nrail vdd 1
bccd nccd 0 v = rail(time)
rccd nccd vccd 1
bbench vb 0 v = rail(time)

vpd npd 0 0
xpd npd pd vb 0 bench_drive
xclk clk vb 0 bench_clock
xref vref 0 bench_reference level={vref}

xdut vdd vccd 0 vref clk pd por_n bod llano_watch_cosim
xload_bod bod vb 0 bench_load
xload_por_n por_n vb 0 bench_load

.control
set num_threads=1
save v(vdd) v(por_n) v(xdut.xseq.unknown)
* cap the step at the logic's output delay
tran 50n 59u 0 10n
let over = v(por_n) - 0.5 * v(vdd)

* rising trip from the slow ramp
let vrise = -1
meas tran vrise find v(vdd) when over=0 rise=1 from=34u
if vrise < 0
  echo "ramp: por_n never rose on the slow ramp"
  quit 1
end

* first rise of por_n after the rail passes 0.8 V on the fast ramp
let t08 = -1
let vfirst = -1
meas tran t08 when v(vdd)=0.8 rise=1
meas tran vfirst find v(vdd) when over=0 rise=1 from=$&t08
if t08 < 0 or vfirst < 0
  echo "ramp: por_n never rose on the 10 us ramp"
  quit 1
end
let margin_mv = (vfirst - vrise) * 1000

* por_n must already be low at 0.8 V: above 0.3 of the rail the next stage reads it high
let p08 = 9
meas tran p08 find v(por_n) at=$&t08
if p08 > 0.24
  echo "ramp: por_n at $&p08 V with the rail at 0.8 V"
  let margin_mv = (0.8 - vrise) * 1000
end

* no unknown sequencer output with its rail up
let unknown = 0
meas tran unknown max v(xdut.xseq.unknown)
if unknown > 0.5
  echo "ramp: the sequencer's outputs were unknown with its rail up"
  quit 1
end
echo "rise_v = $&vrise"
echo "first_v = $&vfirst"
echo "margin_mv = $&margin_mv"
.endc
.end
