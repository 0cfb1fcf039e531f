* Outage scenario of the outage decks
* The deck that includes this file places xdut and sets cosim to 1 for the
* co-simulated sequencer, whose unknown flag it then checks, and tmax, the
* largest time step.
* Solve with KLU, which leaves every time point where it was and cuts the CPU
* time of the 6200 equations by a quarter to a third.
.options klu

* outages from RUN, each back on a 10 us ramp
* 1 us at 30 us and 8 us at 60 us, falling in 100 ns
* 1 us at 98 us, falling in 5 ns
.func rail(t) {pwl(t, 0,0, 10u,vdd,
+ 30u,vdd, 30.1u,0, 31.1u,0, 41.1u,vdd,
+ 60u,vdd, 60.1u,0, 68.1u,0, 78.1u,vdd,
+ 98u,vdd, 98.005u,0, 99.005u,0, 109.005u,vdd, 128u,vdd)}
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
save v(vdd) v(por_n) v(xdut.por_ok) v(xdut.en) v(xdut.mask)
if cosim > 0
  save v(xdut.xseq.unknown)
end
tran 50n 128u 0 $&tmax
let ratio = v(por_n) / (v(vdd) + 1e-3)
let pok = v(xdut.por_ok) / (v(vdd) + 1e-3)
let en_over = v(xdut.en) - 0.5 * v(vdd)
let mask_over = v(xdut.mask) - 0.5 * v(vdd)
let pok_over = v(xdut.por_ok) - 0.5 * v(vdd)
let errors = 0

* in RUN before the first outage
let before = -9
meas tran before find ratio at=29u
if before < 0.7
  echo "outage: FAIL por_n not released before the first outage ($&before)"
  let errors = errors + 1
end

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

* 1 us outage falling in 5 ns: the same, and released at the end
meas tran t1 when v(vdd)=0.8 rise=4
meas tran t2 when v(vdd)=1.6 rise=4
let held = 9
let released = -9
let rearm_fast = 9
meas tran held max ratio from=$&t1 to=$&t2
meas tran released find ratio at=127u
meas tran rearm_fast min pok from=$&t1 to=$&t2
if held > 0.3 or released < 0.7 or rearm_fast > 0.3
  echo "outage: FAIL after 1 us falling in 5 ns (held $&held, released $&released, por_ok/vdd down to $&rearm_fast)"
  let errors = errors + 1
else
  echo "outage: pass after 1 us falling in 5 ns"
end

* Wake from OFF after each outage
* From a 1.0 V rail on the return until por_ok releases, the sequencer must
* sit in OFF, and then en rises and por_n follows within 5 us of the release.
* The OFF window opens at 1.0 V because the mask's pin cell pulls the mask
* to the rail only from about 0.9 V at ss_cold. The wake is timed from the
* release, as a wake from power-down is timed from pd, because the POR's own
* delay after the rail is back is not the sequencer's.
let wake_1us = -1
let wake_8us = -1
let wake_fast = -1
let k = 2
foreach outage 1us 8us fast
  let t1 = -1
  let ton = -1
  let tpok = -1
  let ten = -1
  let tpor_n = -1
  meas tran t1 when v(vdd)=0.8 rise=$&k
  meas tran ton when v(vdd)=1.0 rise=$&k
  meas tran tpok when pok_over=0 rise=1 from=$&t1
  if tpok < 0
    echo "outage: FAIL por_ok did not re-arm in the $outage outage"
    let errors = errors + 1
  else
    let en_max = 9
    let mask_min = -9
    if tpok > ton
      meas tran en_max max en_over from=$&ton to=$&tpok
      meas tran mask_min min mask_over from=$&ton to=$&tpok
    else
      meas tran en_max find en_over at=$&tpok
      meas tran mask_min find mask_over at=$&tpok
    end
    meas tran ten when en_over=0 rise=1 from=$&tpok
    meas tran tpor_n when ratio=0.5 rise=1 from=$&tpok
    if en_max > 0 or mask_min < 0
      echo "outage: FAIL the sequencer was not in OFF before por_ok released in the $outage outage"
      let errors = errors + 1
    end
    if ten < 0 or tpor_n < 0
      echo "outage: FAIL no wake after the $outage outage (en at $&ten s, por_n at $&tpor_n s)"
      let errors = errors + 1
    else
      let wake = (tpor_n - tpok) * 1e6
      let wake_{$outage} = wake
      if wake > 5
        echo "outage: FAIL por_n back $&wake us after por_ok in the $outage outage"
        let errors = errors + 1
      end
    end
  end
  let k = k + 1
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
echo "por_ok_min_fast = $&rearm_fast"
echo "wake_1us_us = $&wake_1us"
echo "wake_8us_us = $&wake_8us"
echo "wake_fast_us = $&wake_fast"
echo "errors = $&errors"
.endc
