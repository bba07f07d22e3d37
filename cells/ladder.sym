v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 60 -30 60 30 {}
L 4 60 30 -60 30 {}
L 4 -60 30 -60 -30 {}
L 4 60 -10 80 -10 {}
T {refp} 57 -16 0 1 0.15 0.15 {}
B 5 77.5 -12.5 82.5 -7.5 {name=refp dir=out}
L 4 60 10 80 10 {}
T {refn} 57 4 0 1 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=refn dir=out}
L 4 -80 -10 -60 -10 {}
T {level[3:0]} -57 -16 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=level[3:0] dir=in}
L 4 -80 10 -60 10 {}
T {en} -57 4 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=en dir=in}
L 4 0 -50 0 -30 {}
T {vdd} 3 -27 0 0 0.15 0.15 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
L 4 0 30 0 50 {}
T {vss} 3 15 0 0 0.15 0.15 {}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {@symname} -60 55 0 0 0.2 0.2 {}
T {@name} -60 -70 0 0 0.2 0.2 {}
