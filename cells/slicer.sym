v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
T {inp} -57 -46 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inp dir=in}
L 4 -80 -20 -60 -20 {}
T {inn} -57 -26 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inn dir=in}
L 4 -80 0 -60 0 {}
T {clk} -57 -6 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=clk dir=in}
L 4 60 -40 80 -40 {}
T {outp} 57 -46 0 1 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=outp dir=out}
L 4 60 -20 80 -20 {}
T {outn} 57 -26 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=outn dir=out}
L 4 -80 20 -60 20 {}
T {trim[6:0]} -57 14 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=trim[6:0] dir=in}
L 4 -80 40 -60 40 {}
T {ibias} -57 34 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=ibias dir=in}
L 4 0 -80 0 -60 {}
T {vdd} 3 -57 0 0 0.15 0.15 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 60 0 80 {}
T {vss} 3 45 0 0 0.15 0.15 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} -60 85 0 0 0.2 0.2 {}
T {@name} -60 -100 0 0 0.2 0.2 {}
