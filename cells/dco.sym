v {xschem version=3.4.7 file_version=1.2}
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
L 4 100 -80 120 -80 {}
T {ph[7:0]} 95 -86 0 1 0.15 0.15 {}
L 4 -120 -80 -100 -80 {}
T {band[3:0]} -95 -86 0 0 0.15 0.15 {}
L 4 -120 -60 -100 -60 {}
T {fine[7:0]} -95 -66 0 0 0.15 0.15 {}
L 4 -120 -40 -100 -40 {}
T {en} -95 -46 0 0 0.15 0.15 {}
L 4 -120 -20 -100 -20 {}
T {ibias} -95 -26 0 0 0.15 0.15 {}
L 4 100 -60 120 -60 {}
T {vbn} 95 -66 0 1 0.15 0.15 {}
L 4 100 -40 120 -40 {}
T {vbp} 95 -46 0 1 0.15 0.15 {}
L 4 -40 100 -40 120 {}
T {vdd} -37 84 0 0 0.15 0.15 {}
L 4 40 100 40 120 {}
T {vss} 43 84 0 0 0.15 0.15 {}
B 5 117.5 -82.5 122.5 -77.5 {name=ph[7:0] dir=out}
B 5 -122.5 -82.5 -117.5 -77.5 {name=band[3:0] dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=fine[7:0] dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=en dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=ibias dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=vbn dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=vbp dir=out}
B 5 -42.5 117.5 -37.5 122.5 {name=vdd dir=inout}
B 5 37.5 117.5 42.5 122.5 {name=vss dir=inout}
T {@symname} -40 -130 0 0 0.2 0.2 {}
T {@name} -40 130 0 0 0.2 0.2 {}
