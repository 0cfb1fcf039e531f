* Sag scenario of the sag decks
* Solve with KLU, which leaves every time point where it was and cuts the CPU
* time of the 6200 equations by a quarter to a third.
.options klu

* Bypass settled devices: with the flops in Icarus only the clock chain moves
* at each edge. Trapezoidal integration is not used, because before the 10 ns
* step cap its rejected steps took the solver back behind Icarus, which
* cannot step back.
.options bypass=1

* Start the sag as soon as the macro is in RUN at every corner, because the
* return through the low rail is the slowest part of any whole-macro run.
* The deck that includes this file sets the sag's level, vlow.
.param tsag = 24u
.param tdown = {tsag + 2u}
.param tup = {tdown + 5u}
.param tknee = {tup + (1.3 - vlow) / 10k}
.param ttop = {tknee + (vdd - 1.3) / 20k}
.param tend = {ttop + 6u}
.csparam tsag = {tsag}
.csparam tup = {tup}
.csparam ttop = {ttop}
.csparam tend = {tend}
.func rail(t) {pwl(t, 0,0, 10u,vdd, tsag,vdd, tdown,vlow, tup,vlow, tknee,1.3, ttop,vdd, tend,vdd)}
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
tran 50n $&tend 0 10n
let ratio = v(por_n) / (v(vdd) + 1e-3)
let over = v(por_n) - 0.5 * v(vdd)
let errors = 0

* the macro must be in RUN, with por_n high, when the sag starts
let ready = -9
meas tran ready find ratio at=$&tsag
if ready < 0.7
  echo "sag: FAIL por_n not high before the sag (por_n/vdd = $&ready)"
  let errors = errors + 1
end

* por_n low from the start of the sag until the rail passes 1.64 V on the
* return, allowing the 1 us bod delay after the falling rail crosses 1.60 V
let t160 = -1
let t164 = -1
meas tran t160 when v(vdd)=1.6 fall=1 from=$&tsag
meas tran t164 when v(vdd)=1.64 rise=1 from=$&tup
let tlow = t160 + 1u
let held = 9
meas tran held max ratio from=$&tlow to=$&t164
if held > 0.3
  echo "sag: FAIL por_n rose below 1.64 V on the return (por_n/vdd up to $&held)"
  let errors = errors + 1
else
  echo "sag: pass por_n low until 1.64 V"
end

* por_n high again within 5 us of the rail reaching vdd
let tback = ttop + 5u
let back = -9
meas tran back find ratio at=$&tback
if back < 0.7
  echo "sag: FAIL por_n not high 5 us after the rail reached vdd (por_n/vdd = $&back)"
  let errors = errors + 1
else
  echo "sag: pass por_n high after the return"
end

* rail at which por_n rose
let vrise = -1
meas tran vrise find v(vdd) when over=0 rise=1 from=$&tup
echo "por_rise_v = $&vrise"

* no unknown sequencer output with its rail up
let unknown = 0
meas tran unknown max v(xdut.xseq.unknown)
if unknown > 0.5
  echo "sag: FAIL the sequencer's outputs were unknown with its rail up"
  let errors = errors + 1
end
echo "errors = $&errors"
.endc
