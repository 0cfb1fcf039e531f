plot_sag: whole macro through the sag to 1.2 V, waveforms for the datasheet
.include spice/llano_core.spice
.include spice/llano_afe.spice
.include spice/llano_watch_cosim.spice
.include benches/fixtures.spice

* add bod to the vectors that the sag scenario saves
.control
save v(bod)
.endc

* Take the scenario and its checks from the sag decks, which run the transient.
.param vlow = 1.2
.include benches/sag.spice

.control
set wr_singlescale
set wr_vecnames
wrdata sag.txt v(vdd) v(por_n) v(bod)

* print the bod delay from the rail falling through 1.60 V, and where bod fell on the return
let bod_over = v(bod) - 0.5 * v(vdd)
let t1v6 = -1
let tbod = -1
let rail_bod_fall = -1
meas tran t1v6 when v(vdd)=1.6 fall=1 from=$&tsag
meas tran tbod when bod_over=0 rise=1 from=$&tsag
meas tran rail_bod_fall find v(vdd) when bod_over=0 fall=1 from=$&tup
if t1v6 < 0 or tbod < 0 or rail_bod_fall < 0
  echo "plot_sag: bod did not follow the sag"
  quit 1
end
let bod_delay_us = (tbod - t1v6) * 1e6
echo "bod_delay_us = $&bod_delay_us"
echo "bod_fall_v = $&rail_bod_fall"
.endc
.end
