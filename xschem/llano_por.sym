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
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=rearm dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=por_ok dir=out}
T {vdd} 5 -45 0 0 0.2 0.2 {}
T {vss} 5 30 0 0 0.2 0.2 {}
T {rearm} -75 -5 0 0 0.2 0.2 {}
T {por_ok} 75 -5 0 1 0.2 0.2 {}
T {@symname} -70 -20 0 0 0.3 0.3 {}
T {@name} 85 -70 0 0 0.2 0.2 {}
