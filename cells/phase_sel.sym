v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
L 4 -120 -100 -100 -100 {}
T {ph[7:0]} -95 -106 0 0 0.15 0.15 {}
L 4 -120 -80 -100 -80 {}
T {sel[3:0]} -95 -86 0 0 0.15 0.15 {}
L 4 -120 -60 -100 -60 {}
T {en} -95 -66 0 0 0.15 0.15 {}
L 4 100 -100 120 -100 {}
T {outp} 95 -106 0 1 0.15 0.15 {}
L 4 100 -80 120 -80 {}
T {outn} 95 -86 0 1 0.15 0.15 {}
L 4 -120 -40 -100 -40 {}
T {vbn} -95 -46 0 0 0.15 0.15 {}
L 4 -120 -20 -100 -20 {}
T {vbp} -95 -26 0 0 0.15 0.15 {}
L 4 -40 120 -40 140 {}
T {vdd} -37 104 0 0 0.15 0.15 {}
L 4 40 120 40 140 {}
T {vss} 43 104 0 0 0.15 0.15 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=ph[7:0] dir=in}
B 5 -122.5 -82.5 -117.5 -77.5 {name=sel[3:0] dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=en dir=in}
B 5 117.5 -102.5 122.5 -97.5 {name=outp dir=out}
B 5 117.5 -82.5 122.5 -77.5 {name=outn dir=out}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vbn dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=vbp dir=in}
B 5 -42.5 137.5 -37.5 142.5 {name=vdd dir=inout}
B 5 37.5 137.5 42.5 142.5 {name=vss dir=inout}
T {@symname} -40 -150 0 0 0.2 0.2 {}
T {@name} -40 150 0 0 0.2 0.2 {}
