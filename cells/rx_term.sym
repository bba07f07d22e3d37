v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -30 80 -30 {}
L 4 80 -30 80 30 {}
L 4 80 30 -80 30 {}
L 4 -80 30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 80 -10 100 -10 {}
L 4 -40 -50 -40 -30 {}
L 4 -40 30 -40 50 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=padp dir=inout}
B 5 -102.5 7.5 -97.5 12.5 {name=padn dir=inout}
B 5 97.5 -12.5 102.5 -7.5 {name=vcm dir=out}
B 5 -42.5 -52.5 -37.5 -47.5 {name=vdd dir=inout}
B 5 -42.5 47.5 -37.5 52.5 {name=vss dir=inout}
T {padp} -75 -16 0 0 0.15 0.15 {}
T {padn} -75 4 0 0 0.15 0.15 {}
T {vcm} 75 -16 0 1 0.15 0.15 {}
T {vdd} -36 -26 0 0 0.15 0.15 {}
T {vss} -36 14 0 0 0.15 0.15 {}
T {@symname} -50 -10 0 0 0.2 0.2 {}
T {@name} 85 -50 0 0 0.2 0.2 {}
