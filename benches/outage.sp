outage: re-arm after outages to 0 V
.include spice/llano_core.spice
.include spice/llano_afe.spice
.include spice/llano_watch_cosim.spice
.include benches/fixtures.spice

xdut vdd vccd 0 vref clk pd por_n bod llano_watch_cosim
.csparam cosim = 1
.csparam tmax = 10n

* Bypass settled devices: with the flops in Icarus only the clock chain moves
* at each edge. Trapezoidal integration is not used, because before the 10 ns
* step cap its rejected steps took the solver back behind Icarus, which
* cannot step back.
.options bypass=1
.include benches/outage.spice
.end
