v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -40 100 -40 {}
L 4 100 -40 100 40 {}
L 4 100 40 -100 40 {}
L 4 -100 40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 100 -20 120 -20 {}
L 4 100 0 120 0 {}
L 4 -60 40 -60 60 {}
L 4 -20 40 -20 60 {}
L 4 20 40 20 60 {}
L 4 -60 -60 -60 -40 {}
L 4 60 40 60 60 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=inp dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=inn dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=vcm dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=outp dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=outn dir=out}
B 5 -62.5 57.5 -57.5 62.5 {name=boost[1:0] dir=in}
B 5 -22.5 57.5 -17.5 62.5 {name=zero dir=in}
B 5 17.5 57.5 22.5 62.5 {name=ibias dir=in}
B 5 -62.5 -62.5 -57.5 -57.5 {name=vdd dir=inout}
B 5 57.5 57.5 62.5 62.5 {name=vss dir=inout}
T {inp} -95 -26 0 0 0.15 0.15 {}
T {inn} -95 -6 0 0 0.15 0.15 {}
T {vcm} -95 14 0 0 0.15 0.15 {}
T {outp} 95 -26 0 1 0.15 0.15 {}
T {outn} 95 -6 0 1 0.15 0.15 {}
T {boost[1:0]} -56 24 0 0 0.15 0.15 {}
T {zero} -16 24 0 0 0.15 0.15 {}
T {ibias} 24 24 0 0 0.15 0.15 {}
T {vdd} -56 -36 0 0 0.15 0.15 {}
T {vss} 64 24 0 0 0.15 0.15 {}
T {@symname} -70 0 0 0 0.2 0.2 {}
T {@name} 105 -60 0 0 0.2 0.2 {}
