* behavioural stand-ins for the cells of bench/slicer_trim.spice, with known offsets
* the test sets off_d0 .. off_mon, lsb, ctle_gain, ctle_zero and ctle_data (volts)

.model sample sw vt=0.9 vh=0.01 ron=1 roff=1e12

* every output of the bias stand-in carries its slicer's offset as a voltage
.subckt bias ibias_in o6 o5 o4 o3 o2 o1 o0 en vdd vss
rin ibias_in vss 1k
v6 o6 vss {off_mon}
v5 o5 vss {off_e1}
v4 o4 vss {off_e0}
v3 o3 vss {off_d1}
v2 o2 vss {off_d0}
r1 o1 vss 1k
r0 o0 vss 1k
.ends

.subckt rx_term padp padn vcm vdd vss
vcm vcm vss {2*vdd/3}
rp padp vcm 50
rn padn vcm 50
.ends

.subckt ctle inp inn vcm outp outn boost1 boost0 zero ibias vdd vss
bd d vss v=(v(zero) > 0.9 ? ctle_zero : ctle_gain * (v(inp) - v(inn)) + ctle_data)
bp outp vss v={vdd - 0.45} + v(d) / 2
bn outn vss v={vdd - 0.45} - v(d) / 2
.ends

.subckt ladder refp refn l3 l2 l1 l0 en vdd vss
vp refp vss {vdd - 0.6}
vn refn vss {vdd - 0.6}
.ends

* decision: the input difference is held at the rising clock edge until the next one
.subckt decide diff clk outp outn trim6 trim5 trim4 trim3 trim2 trim1 trim0 offset vdd vss
sm diff master vdd clk sample
cm master vss 10f
bm held vss v=v(master)
ss held slave clk vss sample
cs slave vss 10f
bc code vss v=(v(trim0) > 0.9) + 2 * (v(trim1) > 0.9) + 4 * (v(trim2) > 0.9) + 8 * (v(trim3) > 0.9) + 16 * (v(trim4) > 0.9) + 32 * (v(trim5) > 0.9) - 64 * (v(trim6) > 0.9)
bo outp vss v=(v(slave) > v(offset) + lsb * v(code) ? v(vdd) : 0)
bb outn vss v=v(vdd) - v(outp)
.ends

.subckt slicer inp inn clk outp outn trim6 trim5 trim4 trim3 trim2 trim1 trim0 ibias vdd vss
bd diff vss v=v(inp) - v(inn)
x diff clk outp outn trim6 trim5 trim4 trim3 trim2 trim1 trim0 ibias vdd vss decide
.ends

.subckt mon_slicer inp inn refp refn clk en outp outn trim6 trim5 trim4 trim3 trim2 trim1 trim0 ibias vdd vss
bd diff vss v=v(inp) - v(inn) - v(refp) + v(refn)
x diff clk outp outn trim6 trim5 trim4 trim3 trim2 trim1 trim0 ibias vdd vss decide
.ends

* the kit's devices in the demux input become small capacitors
.subckt sky130_fd_pr__nfet_01v8 d g s b l=0.15 w=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
cd d 0 1f
cs s 0 1f
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b l=0.15 w=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
cd d 0 1f
cs s 0 1f
.ends
