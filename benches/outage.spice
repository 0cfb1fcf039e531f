* Outage scenario of the outage decks
* The deck that includes this file places xdut and sets cosim to 1 for the
* co-simulated sequencer, whose unknown flag it then checks, and tmax, the
* largest time step.
* Solve with KLU, which leaves every time point where it was and cuts the CPU
* time of the 6200 equations by a quarter to a third.
.options klu

* Count a latch node's charge in the truncation error
* The default chgtol of 10 fC exceeds the charge on a kit latch's storage
* node. The co-simulated deck has only the clock gate's latch on transistors;
* the routed deck that shares this file keeps the same option, with which
* both views were compared, although the macro and power decks need
* reltol = 1e-4 for the routed flops.
.options chgtol=1e-15

* outages at 30 us (1 us) and 60 us (8 us), each back on a 10 us ramp
.func rail(t) {pwl(t, 0,0, 10u,vdd, 30u,vdd, 30.1u,0, 31.1u,0, 41.1u,vdd,
+ 60u,vdd, 60.1u,0, 68.1u,0, 78.1u,vdd, 98u,vdd)}
brail nrail 0 v = rail(time)
rrail nrail vdd 1
bccd nccd 0 v = rail(time)
rccd nccd vccd 1
bbench vb 0 v = rail(time)

vpd npd 0 0
xpd npd pd vb 0 bench_drive
xclk clk vb 0 bench_clock
xref vref 0 bench_reference level={vref}

xload_bod bod vb 0 bench_load
xload_por_n por_n vb 0 bench_load

.control
set num_threads=1
save v(vdd) v(por_n) v(xdut.por_ok)
if cosim > 0
  save v(xdut.xseq.unknown)
end
tran 50n 98u 0 $&tmax
let ratio = v(por_n) / (v(vdd) + 1e-3)
let pok = v(xdut.por_ok) / (v(vdd) + 1e-3)
let errors = 0

* 1 us outage: por_n low on the way back up, released at the end
let t1 = -1
let t2 = -1
meas tran t1 when v(vdd)=0.8 rise=2
meas tran t2 when v(vdd)=1.6 rise=2
let held = 9
let released = -9
let rearm_1us = 9
meas tran held max ratio from=$&t1 to=$&t2
meas tran released find ratio at=59u
meas tran rearm_1us min pok from=$&t1 to=$&t2
if held > 0.3 or released < 0.7
  echo "outage: FAIL after 1 us (held $&held, released $&released)"
  let errors = errors + 1
else
  echo "outage: pass after 1 us"
end

* 8 us outage: the POR must re-arm
meas tran t1 when v(vdd)=0.8 rise=3
meas tran t2 when v(vdd)=1.6 rise=3
let held = 9
let released = -9
let rearm_8us = 9
meas tran held max ratio from=$&t1 to=$&t2
meas tran released find ratio at=97u
meas tran rearm_8us min pok from=$&t1 to=$&t2
if held > 0.3 or released < 0.7 or rearm_8us > 0.3
  echo "outage: FAIL after 8 us (held $&held, released $&released, por_ok/vdd down to $&rearm_8us)"
  let errors = errors + 1
else
  echo "outage: pass after 8 us"
end

* no unknown sequencer output with its rail up
let unknown = 0
if cosim > 0
  meas tran unknown max v(xdut.xseq.unknown)
end
if unknown > 0.5
  echo "outage: FAIL the sequencer's outputs were unknown with its rail up"
  let errors = errors + 1
end
echo "por_ok_min_1us = $&rearm_1us"
echo "por_ok_min_8us = $&rearm_8us"
echo "errors = $&errors"
.endc
