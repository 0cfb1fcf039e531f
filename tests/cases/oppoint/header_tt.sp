.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
