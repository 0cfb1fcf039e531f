held_rail_routed: por_n and bod with the rail held under the trip, sequencer on transistors
.include spice/llano_core.spice
.include spice/llano_afe.spice
.include spice/llano_watch.spice
.include benches/fixtures.spice

xdut vdd vccd 0 vref clk pd por_n bod llano_watch
.csparam cosim = 0
.csparam tmax = 50n

* Count a latch node's charge in the truncation error
* The default chgtol of 10 fC exceeds the charge on the storage node of a kit
* latch, and this view holds the routed flops on transistors.
.options chgtol=1e-15
.include benches/held_rail.spice
.end
