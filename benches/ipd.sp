ipd: power-down current of each block and each supply pin
.include spice/llano_core.spice
.include benches/fixtures.spice

* rail, sequencer supply and bench supply: ramp to vdd in 10 us and hold in power-down
vrail nrail 0 pwl(0 0 10u {vdd})
rrail nrail vdd 1
vccd nccd 0 pwl(0 0 10u {vdd})
rccd nccd vccd 1
vbench vb 0 pwl(0 0 10u {vdd})
xref vref 0 bench_reference level={vref}

* pd high throughout; the clock is stopped, so vccd carries the sequencer's leakage alone
vpd npd 0 1.8
xpd npd pd vb 0 bench_drive
vclk nclk 0 0
xclk nclk clk vb 0 bench_drive

* front end as llano_afe wires it, each block on its own zero-volt sense of the rail
vscore vdd vcore 0
vsladder vdd vladder 0
vspor vdd vpor 0
vsdgl vdd vdgl 0
vslock vdd vlock 0
xcore vcore 0 en vdiv vrefd rail_raw bias_raw pbias llano_core
xlock vlock 0 en pbias vrefd bias_raw rail_raw bias_ok rail_ok rearm llano_lock
xladder vladder 0 vref en hys hys_n vdiv vrefd ref_ok llano_ladder
xpor vpor 0 rearm por_ok llano_por
xdgl vdgl 0 rail_ok ref_ok mask por_ok hys hys_n bod por_n llano_dgl
xseq vccd 0 clk por_ok pd bias_ok ref_ok en mask llano_seq
xload_bod bod vb 0 bench_load
xload_por_n por_n vb 0 bench_load

.control
set num_threads=1
save v(en) v(mask) i(vscore) i(vsladder) i(vspor) i(vsdgl) i(vslock) i(vrail) i(vccd) i(v.xref.vsrc)
tran 100n 200u

* the sequencer must hold the front end off
meas tran en_max max v(en) from=20u to=200u
meas tran mask_min min v(mask) from=20u to=200u
if en_max > 0.5 or mask_min < 1.2
  echo "ipd: the sequencer left power-down"
  quit 1
end

* window of the power bench, 16 to 24 us after the ramp, as it reads the rail
meas tran early avg i(vrail) from=26u to=34u
let vdd_early_na = -early * 1e9
echo "vdd_early_na = $&vdd_early_na"

* settled currents, blocks and pins
meas tran core avg i(vscore) from=150u to=200u
meas tran ladder avg i(vsladder) from=150u to=200u
meas tran por avg i(vspor) from=150u to=200u
meas tran dgl avg i(vsdgl) from=150u to=200u
meas tran lock avg i(vslock) from=150u to=200u
meas tran rail avg i(vrail) from=150u to=200u
meas tran seq avg i(vccd) from=150u to=200u
meas tran ref avg i(v.xref.vsrc) from=150u to=200u
let core_na = core * 1e9
let ladder_na = ladder * 1e9
let por_na = por * 1e9
let dgl_na = dgl * 1e9
let lock_na = lock * 1e9
let vdd_na = -rail * 1e9
let vccd_na = -seq * 1e9
let vref_na = -ref * 1e9
echo "core_na = $&core_na"
echo "ladder_na = $&ladder_na"
echo "por_na = $&por_na"
echo "dgl_na = $&dgl_na"
echo "lock_na = $&lock_na"
echo "vdd_na = $&vdd_na"
echo "vccd_na = $&vccd_na"
echo "vref_na = $&vref_na"
.endc
.end
