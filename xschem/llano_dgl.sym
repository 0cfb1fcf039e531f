v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 100 60 120 60 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=rail_ok dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=ref_ok dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=mask dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=por_ok dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=hys dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=hys_n dir=out}
B 5 117.5 17.5 122.5 22.5 {name=bod dir=out}
B 5 117.5 57.5 122.5 62.5 {name=por_n dir=out}
T {vdd} 5 -95 0 0 0.2 0.2 {}
T {vss} 5 80 0 0 0.2 0.2 {}
T {rail_ok} -95 -65 0 0 0.2 0.2 {}
T {ref_ok} -95 -25 0 0 0.2 0.2 {}
T {mask} -95 15 0 0 0.2 0.2 {}
T {por_ok} -95 55 0 0 0.2 0.2 {}
T {hys} 95 -65 0 1 0.2 0.2 {}
T {hys_n} 95 -25 0 1 0.2 0.2 {}
T {bod} 95 15 0 1 0.2 0.2 {}
T {por_n} 95 55 0 1 0.2 0.2 {}
T {@symname} -60 -40 0 0 0.3 0.3 {}
T {@name} 105 -120 0 0 0.2 0.2 {}
