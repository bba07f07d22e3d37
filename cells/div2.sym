v {xschem version=3.4.7 file_version=1.2}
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
L 4 -100 -30 -80 -30 {}
T {clk} -75 -36 0 0 0.15 0.15 {}
L 4 -100 -10 -80 -10 {}
T {rst} -75 -16 0 0 0.15 0.15 {}
L 4 80 -30 100 -30 {}
T {q} 75 -36 0 1 0.15 0.15 {}
L 4 80 -10 100 -10 {}
T {qb} 75 -16 0 1 0.15 0.15 {}
L 4 80 10 100 10 {}
T {qh} 75 4 0 1 0.15 0.15 {}
L 4 -20 -70 -20 -50 {}
L 4 -20 50 -20 70 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=clk dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=rst dir=in}
B 5 97.5 -32.5 102.5 -27.5 {name=q dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=qb dir=out}
B 5 97.5 7.5 102.5 12.5 {name=qh dir=out}
B 5 -22.5 -72.5 -17.5 -67.5 {name=vdd dir=inout}
B 5 -22.5 67.5 -17.5 72.5 {name=vss dir=inout}
T {@symname} -70 30 0 0 0.2 0.2 {}
T {@name} 85 -70 0 0 0.2 0.2 {}
