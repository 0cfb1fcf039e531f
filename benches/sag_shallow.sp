sag_shallow: whole macro through a sag to 1.2 V and a slow return
.include spice/llano_core.spice
.include spice/llano_afe.spice
.include spice/llano_watch_cosim.spice
.include benches/fixtures.spice

.param vlow = 1.2
.include benches/sag.spice
.end
