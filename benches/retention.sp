retention: rail at which the sequencer's flop cells lose their state
.include benches/fixtures.spice

* Each flop type holds a 1 and a 0 with its data input at the other value
* and its clock low, while the rail dips to vlow for 5 us and comes back.
.param vlow = 0.5
.func rail(t) {pwl(t, 0,0, 2u,vdd, 5u,vdd, 6u,vlow, 11u,vlow, 12u,vdd, 15u,vdd)}
brail vb 0 v = rail(time)

* Write at 3 us, then turn each data input over at 4 us
vclk nclk 0 pwl(0 0 2.95u 0 2.96u 1.8 3.2u 1.8 3.21u 0)
vone none 0 pwl(0 1.8 4u 1.8 4.01u 0)
vzero nzero 0 pwl(0 0 4u 0 4.01u 1.8)
vhigh nhigh 0 1.8
xclk nclk clk vb 0 bench_drive
xone none one vb 0 bench_drive
xzero nzero zero vb 0 bench_drive
xhigh nhigh high vb 0 bench_drive

* flops
xreset_one clk one high 0 0 vb vb q1 sky130_fd_sc_hd__dfrtp_1
xreset_zero clk zero high 0 0 vb vb q2 sky130_fd_sc_hd__dfrtp_1
xset_one clk one high 0 0 vb vb q3 sky130_fd_sc_hd__dfstp_1
xset_zero clk zero high 0 0 vb vb q4 sky130_fd_sc_hd__dfstp_1
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f

.control
set num_threads=1
save vb q1 q2 q3 q4
let lost = -1
let runs = 0
foreach level 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.7 0.8 1.0
  alterparam vlow = $level
  reset
  tran 10n 15u
  let runs = runs + 1

  * check the state written and the state after the dip
  let before = 0
  let after = 0
  let written = 0
  meas tran v1 find v(q1) at=4.5u
  meas tran v2 find v(q2) at=4.5u
  meas tran v3 find v(q3) at=4.5u
  meas tran v4 find v(q4) at=4.5u
  meas tran vtop find v(vb) at=4.5u
  if v1 > 0.5 * vtop and v2 < 0.5 * vtop and v3 > 0.5 * vtop and v4 < 0.5 * vtop
    let written = 1
  end
  meas tran w1 find v(q1) at=14.9u
  meas tran w2 find v(q2) at=14.9u
  meas tran w3 find v(q3) at=14.9u
  meas tran w4 find v(q4) at=14.9u
  let same = (w1 gt 0.5 * vtop) + (w2 lt 0.5 * vtop) + (w3 gt 0.5 * vtop) + (w4 lt 0.5 * vtop)

  * A simulation without noise brings a state back even from 0 V, held as charge
  * on nodes that nothing drives, so a state counts as held only while the cell
  * still drives its output to within 2% of its rail.
  meas tran d1 find v(q1) at=10.9u
  meas tran d2 find v(q2) at=10.9u
  meas tran d3 find v(q3) at=10.9u
  meas tran d4 find v(q4) at=10.9u
  meas tran dip find v(vb) at=10.9u
  let held = (abs(d1 - dip) lt 0.02 * dip) + (abs(d2) lt 0.02 * dip) + (abs(d3 - dip) lt 0.02 * dip) + (abs(d4) lt 0.02 * dip)
  if dip lt 0.01
    let held = 0
  end
  let low1 = d1 / (dip + 1e-6)
  let low3 = d3 / (dip + 1e-6)
  let high2 = d2 / (dip + 1e-6)
  let high4 = d4 / (dip + 1e-6)
  echo "retention: dip to $level V, outputs of the ones at $&low1 and $&low3, of the zeros at $&high2 and $&high4 of the rail"
  if written < 1
    echo "retention: FAIL the flops were not written before the dip to $level V"
    quit 1
  end
  echo "retention: dip to $level V, $&same of 4 states back, $&held of 4 held"
  if same < 4 or held < 4
    let lost = $level
  end
  destroy all
end

* report the highest dip that lost a state
echo "lost_v = $&lost"
echo "runs = $&runs"
.endc
.end
