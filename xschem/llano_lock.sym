v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 140 {}
T {@symname} -90 -50 0 0 0.3 0.3 {}
T {@name} -90 -70 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vdd dir=inout}
T {vdd} -95 -8 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vss dir=inout}
T {vss} -95 12 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=en dir=in}
T {en} -95 32 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=pbias dir=in}
T {pbias} -95 52 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=vrefd dir=in}
T {vrefd} -95 72 0 0 0.2 0.2 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=bias_in dir=in}
T {bias_in} -95 92 0 0 0.2 0.2 {}
L 4 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=rail_in dir=in}
T {rail_in} -95 112 0 0 0.2 0.2 {}
L 4 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=bias_ok dir=out}
T {bias_ok} 95 -8 0 1 0.2 0.2 {}
L 4 100 40 120 40 {}
B 5 117.5 37.5 122.5 42.5 {name=rail_ok dir=out}
T {rail_ok} 95 32 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=rearm dir=out}
T {rearm} 95 12 0 1 0.2 0.2 {}
