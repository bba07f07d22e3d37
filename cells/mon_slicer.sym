v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 60 -90 60 90 {}
L 4 60 90 -60 90 {}
L 4 -60 90 -60 -90 {}
L 4 -80 -70 -60 -70 {}
T {inp} -57 -76 0 0 0.15 0.15 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=inp dir=in}
L 4 -80 -50 -60 -50 {}
T {inn} -57 -56 0 0 0.15 0.15 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=inn dir=in}
L 4 -80 -30 -60 -30 {}
T {refp} -57 -36 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=refp dir=in}
L 4 -80 -10 -60 -10 {}
T {refn} -57 -16 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=refn dir=in}
L 4 -80 10 -60 10 {}
T {clk} -57 4 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=clk dir=in}
L 4 -80 30 -60 30 {}
T {en} -57 24 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=en dir=in}
L 4 60 -70 80 -70 {}
T {outp} 57 -76 0 1 0.15 0.15 {}
B 5 77.5 -72.5 82.5 -67.5 {name=outp dir=out}
L 4 60 -50 80 -50 {}
T {outn} 57 -56 0 1 0.15 0.15 {}
B 5 77.5 -52.5 82.5 -47.5 {name=outn dir=out}
L 4 -80 50 -60 50 {}
T {trim[6:0]} -57 44 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=trim[6:0] dir=in}
L 4 -80 70 -60 70 {}
T {ibias} -57 64 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=ibias dir=in}
L 4 0 -110 0 -90 {}
T {vdd} 3 -87 0 0 0.15 0.15 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd dir=inout}
L 4 0 90 0 110 {}
T {vss} 3 75 0 0 0.15 0.15 {}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
T {@symname} -60 115 0 0 0.2 0.2 {}
T {@name} -60 -130 0 0 0.2 0.2 {}
