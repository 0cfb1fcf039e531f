* Model bench: comparator offset and delays, bias start-up

* rail near the trip; enable at 2 us
vrail vdd 0 pwl(0 0 1u 1.62)
ven en 0 pwl(0 0 2u 0 2.001u 1.62)

* inputs: inm at 0.600 V; inp 3 mV over it, swept through it at 0.1 mV/us both ways,
* then stepped 20 mV either side with 100 ns edges
vinm inm 0 0.6
vinp inp 0 pwl(0 0.603 10u 0.603 70u 0.597 130u 0.603 140u 0.62 150u 0.62 150.1u 0.58 160u 0.58 160.1u 0.62 170u 0.62)

xdut vdd 0 en inp inm rail_ok bias_ok pbias llano_core
crail_ok rail_ok 0 10f
cbias_ok bias_ok 0 30f

.options method=trap

.control
set num_threads=1
save v(vdd) v(en) v(inp) v(rail_ok) v(bias_ok)
tran 20n 170u
let half = 0.81
let diff = v(inp) - 0.6

* bias start-up from enable
let ten = -1
let tbias = -1
meas tran ten when v(en)=half rise=1
meas tran tbias when v(bias_ok)=half rise=1
let bias_start_ns = (tbias - ten) * 1e9

* offset: mean of the two crossings of the slow sweep
let down = 9
let up = 9
meas tran down find diff when v(rail_ok)=half fall=1 from=10u to=70u
meas tran up find diff when v(rail_ok)=half rise=1 from=70u to=130u
let offset_v = (down + up) / 2

* delays from the input crossing to rail_ok at half the rail
let tin_fall = -1
let tout_fall = -1
let tin_rise = -1
let tout_rise = -1
meas tran tin_fall when diff=0 fall=1 from=150u
meas tran tout_fall when v(rail_ok)=half fall=1 from=150u
meas tran tin_rise when diff=0 rise=1 from=160u
meas tran tout_rise when v(rail_ok)=half rise=1 from=160u
let cmp_fall_ns = (tout_fall - tin_fall) * 1e9
let cmp_rise_ns = (tout_rise - tin_rise) * 1e9
if ten < 0 or tbias < 0 or down > 1 or up > 1 or tin_fall < 0 or tout_fall < 0 or tin_rise < 0 or tout_rise < 0
  echo "model: core measure failed"
  quit 1
end
echo "offset_v = $&offset_v"
echo "sweep_down_v = $&down"
echo "sweep_up_v = $&up"
echo "cmp_fall_ns = $&cmp_fall_ns"
echo "cmp_rise_ns = $&cmp_rise_ns"
echo "bias_start_ns = $&bias_start_ns"
quit 0
.endc
