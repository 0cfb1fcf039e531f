trip: falling and rising trip points of the front end
.include spice/llano_core.spice
.include spice/llano_afe.spice
.include benches/fixtures.spice
.include benches/trip.spice

.control
set num_threads=1
save v(vdd) v(bod) v(por_n)
tran 50n 283u
let bod_ratio = v(bod) / v(vdd)
let por_n_ratio = v(por_n) / v(vdd)

* check bod low and por_n high on the held ends of the operating range, 1.98 V and 1.71 V
let held_errors = 0
let bod_top = 9
let bod_bottom = 9
let por_n_top = -1
let por_n_bottom = -1
meas tran bod_top max bod_ratio from=25u to=30u
meas tran bod_bottom max bod_ratio from=37u to=42u
meas tran por_n_top min por_n_ratio from=25u to=30u
meas tran por_n_bottom min por_n_ratio from=37u to=42u
if bod_top > 0.1 or por_n_top < 0.9
  echo "trip: FAIL on a 1.98 V rail before the sweep (bod up to $&bod_top, por_n down to $&por_n_top of the rail)"
  let held_errors = held_errors + 1
end
if bod_bottom > 0.1 or por_n_bottom < 0.9
  echo "trip: FAIL on a 1.71 V rail before the sweep (bod up to $&bod_bottom, por_n down to $&por_n_bottom of the rail)"
  let held_errors = held_errors + 1
end
echo "held_errors = $&held_errors"

* find both trips on bod at half of a 1.6 V rail
* A chip that holds bod high never crosses, so the sweep prints no trip for it.
let vfall = -1
let vrise = -1
meas tran vfall find v(vdd) when v(bod)=0.8 rise=1 from=43u
meas tran vrise find v(vdd) when v(bod)=0.8 fall=1 from=163u
if vfall < 0 or vrise < 0
  echo "trip: FAIL no trip on the sweep (falling $&vfall V, rising $&vrise V)"
else
  let fall_v = vfall
  let hyst_mv = (vrise - vfall) * 1000
  echo "fall_v = $&fall_v"
  echo "rise_v = $&vrise"
  echo "hyst_mv = $&hyst_mv"
end
.endc
.end
