v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -380 0 0 {name=p1 lab=ph[7:0]}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=sel[3:0]}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=en}
C {opin.sym} -400 -320 0 0 {name=p4 lab=outp}
C {opin.sym} -400 -300 0 0 {name=p5 lab=outn}
C {ipin.sym} -400 -280 0 0 {name=p6 lab=vbn}
C {ipin.sym} -400 -260 0 0 {name=p7 lab=vbp}
C {iopin.sym} -400 -240 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -220 0 0 {name=p9 lab=vss}
T {tap decode} 0 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Menn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=Menp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 30 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 280 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=Ms3n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=s3b}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=sel[3]}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=Ms3p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 30 0 1 {name=l13 lab=s3b}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=sel[3]}
C {lab_pin.sym} 800 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=Ms2n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=s2b}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=sel[2]}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=Ms2p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l21 lab=s2b}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=sel[2]}
C {lab_pin.sym} 1320 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=Mtap0n0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l25 lab=tap0}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=enb}
C {lab_pin.sym} 1580 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1580 0 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=Mtap0n1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 1 {name=l29 lab=tap0}
C {lab_pin.sym} 1800 0 0 0 {name=l30 lab=sel[3]}
C {lab_pin.sym} 1840 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1840 0 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 0 0 0 {name=Mtap0n2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l33 lab=tap0}
C {lab_pin.sym} 2060 0 0 0 {name=l34 lab=sel[2]}
C {lab_pin.sym} 2100 30 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 2100 0 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2340 0 0 0 {name=Mtap0pa L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 30 0 1 {name=l37 lab=tap0_x}
C {lab_pin.sym} 2320 0 0 0 {name=l38 lab=enb}
C {lab_pin.sym} 2360 -30 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 2360 0 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=Mtap0pb L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 30 0 1 {name=l41 lab=tap0_z}
C {lab_pin.sym} 2580 0 0 0 {name=l42 lab=sel[3]}
C {lab_pin.sym} 2620 -30 0 1 {name=l43 lab=tap0_x}
C {lab_pin.sym} 2620 0 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2860 0 0 0 {name=Mtap0pc L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 30 0 1 {name=l45 lab=tap0}
C {lab_pin.sym} 2840 0 0 0 {name=l46 lab=sel[2]}
C {lab_pin.sym} 2880 -30 0 1 {name=l47 lab=tap0_z}
C {lab_pin.sym} 2880 0 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=Mtap1n0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l49 lab=tap1}
C {lab_pin.sym} -20 160 0 0 {name=l50 lab=enb}
C {lab_pin.sym} 20 190 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 160 0 0 {name=Mtap1n1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 130 0 1 {name=l53 lab=tap1}
C {lab_pin.sym} 240 160 0 0 {name=l54 lab=sel[3]}
C {lab_pin.sym} 280 190 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 280 160 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 160 0 0 {name=Mtap1n2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 130 0 1 {name=l57 lab=tap1}
C {lab_pin.sym} 500 160 0 0 {name=l58 lab=s2b}
C {lab_pin.sym} 540 190 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 540 160 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 160 0 0 {name=Mtap1pa L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 190 0 1 {name=l61 lab=tap1_x}
C {lab_pin.sym} 760 160 0 0 {name=l62 lab=enb}
C {lab_pin.sym} 800 130 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 800 160 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 160 0 0 {name=Mtap1pb L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 190 0 1 {name=l65 lab=tap1_z}
C {lab_pin.sym} 1020 160 0 0 {name=l66 lab=sel[3]}
C {lab_pin.sym} 1060 130 0 1 {name=l67 lab=tap1_x}
C {lab_pin.sym} 1060 160 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 160 0 0 {name=Mtap1pc L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 190 0 1 {name=l69 lab=tap1}
C {lab_pin.sym} 1280 160 0 0 {name=l70 lab=s2b}
C {lab_pin.sym} 1320 130 0 1 {name=l71 lab=tap1_z}
C {lab_pin.sym} 1320 160 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 160 0 0 {name=Mtap2n0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 130 0 1 {name=l73 lab=tap2}
C {lab_pin.sym} 1540 160 0 0 {name=l74 lab=enb}
C {lab_pin.sym} 1580 190 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1580 160 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 160 0 0 {name=Mtap2n1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 130 0 1 {name=l77 lab=tap2}
C {lab_pin.sym} 1800 160 0 0 {name=l78 lab=s3b}
C {lab_pin.sym} 1840 190 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1840 160 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 160 0 0 {name=Mtap2n2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 130 0 1 {name=l81 lab=tap2}
C {lab_pin.sym} 2060 160 0 0 {name=l82 lab=sel[2]}
C {lab_pin.sym} 2100 190 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2100 160 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2340 160 0 0 {name=Mtap2pa L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 190 0 1 {name=l85 lab=tap2_x}
C {lab_pin.sym} 2320 160 0 0 {name=l86 lab=enb}
C {lab_pin.sym} 2360 130 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 2360 160 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 160 0 0 {name=Mtap2pb L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 190 0 1 {name=l89 lab=tap2_z}
C {lab_pin.sym} 2580 160 0 0 {name=l90 lab=s3b}
C {lab_pin.sym} 2620 130 0 1 {name=l91 lab=tap2_x}
C {lab_pin.sym} 2620 160 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2860 160 0 0 {name=Mtap2pc L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 190 0 1 {name=l93 lab=tap2}
C {lab_pin.sym} 2840 160 0 0 {name=l94 lab=sel[2]}
C {lab_pin.sym} 2880 130 0 1 {name=l95 lab=tap2_z}
C {lab_pin.sym} 2880 160 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=Mtap3n0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l97 lab=tap3}
C {lab_pin.sym} -20 320 0 0 {name=l98 lab=enb}
C {lab_pin.sym} 20 350 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 20 320 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 320 0 0 {name=Mtap3n1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 290 0 1 {name=l101 lab=tap3}
C {lab_pin.sym} 240 320 0 0 {name=l102 lab=s3b}
C {lab_pin.sym} 280 350 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 280 320 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 320 0 0 {name=Mtap3n2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 290 0 1 {name=l105 lab=tap3}
C {lab_pin.sym} 500 320 0 0 {name=l106 lab=s2b}
C {lab_pin.sym} 540 350 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 540 320 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 320 0 0 {name=Mtap3pa L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 350 0 1 {name=l109 lab=tap3_x}
C {lab_pin.sym} 760 320 0 0 {name=l110 lab=enb}
C {lab_pin.sym} 800 290 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 800 320 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 320 0 0 {name=Mtap3pb L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 350 0 1 {name=l113 lab=tap3_z}
C {lab_pin.sym} 1020 320 0 0 {name=l114 lab=s3b}
C {lab_pin.sym} 1060 290 0 1 {name=l115 lab=tap3_x}
C {lab_pin.sym} 1060 320 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 320 0 0 {name=Mtap3pc L=0.15 W=2.52 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 350 0 1 {name=l117 lab=tap3}
C {lab_pin.sym} 1280 320 0 0 {name=l118 lab=s2b}
C {lab_pin.sym} 1320 290 0 1 {name=l119 lab=tap3_z}
C {lab_pin.sym} 1320 320 0 1 {name=l120 lab=vdd}
T {load decode} 0 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=Mld1bna L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l121 lab=ld1b}
C {lab_pin.sym} -20 640 0 0 {name=l122 lab=sel[1]}
C {lab_pin.sym} 20 670 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 20 640 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 640 0 0 {name=Mld1bnb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 610 0 1 {name=l125 lab=ld1b}
C {lab_pin.sym} 240 640 0 0 {name=l126 lab=sel[0]}
C {lab_pin.sym} 280 670 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 280 640 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 640 0 0 {name=Mld1bpa L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 670 0 1 {name=l129 lab=ld1b_x}
C {lab_pin.sym} 500 640 0 0 {name=l130 lab=sel[1]}
C {lab_pin.sym} 540 610 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 540 640 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 640 0 0 {name=Mld1bpb L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 670 0 1 {name=l133 lab=ld1b}
C {lab_pin.sym} 760 640 0 0 {name=l134 lab=sel[0]}
C {lab_pin.sym} 800 610 0 1 {name=l135 lab=ld1b_x}
C {lab_pin.sym} 800 640 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 640 0 0 {name=Mld1n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 610 0 1 {name=l137 lab=ld1}
C {lab_pin.sym} 1020 640 0 0 {name=l138 lab=ld1b}
C {lab_pin.sym} 1060 670 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1060 640 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 640 0 0 {name=Mld1p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 670 0 1 {name=l141 lab=ld1}
C {lab_pin.sym} 1280 640 0 0 {name=l142 lab=ld1b}
C {lab_pin.sym} 1320 610 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 1320 640 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 640 0 0 {name=Mld3bna L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 610 0 1 {name=l145 lab=ld3b}
C {lab_pin.sym} 1540 640 0 0 {name=l146 lab=sel[1]}
C {lab_pin.sym} 1580 670 0 1 {name=l147 lab=ld3b_x}
C {lab_pin.sym} 1580 640 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 640 0 0 {name=Mld3bnb L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 610 0 1 {name=l149 lab=ld3b_x}
C {lab_pin.sym} 1800 640 0 0 {name=l150 lab=sel[0]}
C {lab_pin.sym} 1840 670 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1840 640 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2080 640 0 0 {name=Mld3bpa L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 670 0 1 {name=l153 lab=ld3b}
C {lab_pin.sym} 2060 640 0 0 {name=l154 lab=sel[1]}
C {lab_pin.sym} 2100 610 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 2100 640 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2340 640 0 0 {name=Mld3bpb L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 670 0 1 {name=l157 lab=ld3b}
C {lab_pin.sym} 2320 640 0 0 {name=l158 lab=sel[0]}
C {lab_pin.sym} 2360 610 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 2360 640 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 640 0 0 {name=Mld3n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 610 0 1 {name=l161 lab=ld3}
C {lab_pin.sym} 2580 640 0 0 {name=l162 lab=ld3b}
C {lab_pin.sym} 2620 670 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 2620 640 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2860 640 0 0 {name=Mld3p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 670 0 1 {name=l165 lab=ld3}
C {lab_pin.sym} 2840 640 0 0 {name=l166 lab=ld3b}
C {lab_pin.sym} 2880 610 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 2880 640 0 1 {name=l168 lab=vdd}
T {tap mux} 0 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 960 0 0 {name=Mm0a L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l169 lab=mn}
C {lab_pin.sym} -20 960 0 0 {name=l170 lab=ph[0]}
C {lab_pin.sym} 20 990 0 1 {name=l171 lab=msrc0}
C {lab_pin.sym} 20 960 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 960 0 0 {name=Mm0b L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 930 0 1 {name=l173 lab=mp}
C {lab_pin.sym} 240 960 0 0 {name=l174 lab=ph[4]}
C {lab_pin.sym} 280 990 0 1 {name=l175 lab=msrc0}
C {lab_pin.sym} 280 960 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 960 0 0 {name=Mm0sw L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 930 0 1 {name=l177 lab=msrc0}
C {lab_pin.sym} 500 960 0 0 {name=l178 lab=tap0}
C {lab_pin.sym} 540 990 0 1 {name=l179 lab=mtail}
C {lab_pin.sym} 540 960 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 960 0 0 {name=Mm1a L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 930 0 1 {name=l181 lab=mn}
C {lab_pin.sym} 760 960 0 0 {name=l182 lab=ph[1]}
C {lab_pin.sym} 800 990 0 1 {name=l183 lab=msrc1}
C {lab_pin.sym} 800 960 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 960 0 0 {name=Mm1b L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 930 0 1 {name=l185 lab=mp}
C {lab_pin.sym} 1020 960 0 0 {name=l186 lab=ph[5]}
C {lab_pin.sym} 1060 990 0 1 {name=l187 lab=msrc1}
C {lab_pin.sym} 1060 960 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 960 0 0 {name=Mm1sw L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 930 0 1 {name=l189 lab=msrc1}
C {lab_pin.sym} 1280 960 0 0 {name=l190 lab=tap1}
C {lab_pin.sym} 1320 990 0 1 {name=l191 lab=mtail}
C {lab_pin.sym} 1320 960 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 960 0 0 {name=Mm2a L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 930 0 1 {name=l193 lab=mn}
C {lab_pin.sym} 1540 960 0 0 {name=l194 lab=ph[2]}
C {lab_pin.sym} 1580 990 0 1 {name=l195 lab=msrc2}
C {lab_pin.sym} 1580 960 0 1 {name=l196 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 960 0 0 {name=Mm2b L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1840 930 0 1 {name=l197 lab=mp}
C {lab_pin.sym} 1800 960 0 0 {name=l198 lab=ph[6]}
C {lab_pin.sym} 1840 990 0 1 {name=l199 lab=msrc2}
C {lab_pin.sym} 1840 960 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 960 0 0 {name=Mm2sw L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 930 0 1 {name=l201 lab=msrc2}
C {lab_pin.sym} 2060 960 0 0 {name=l202 lab=tap2}
C {lab_pin.sym} 2100 990 0 1 {name=l203 lab=mtail}
C {lab_pin.sym} 2100 960 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 960 0 0 {name=Mm3a L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2360 930 0 1 {name=l205 lab=mn}
C {lab_pin.sym} 2320 960 0 0 {name=l206 lab=ph[3]}
C {lab_pin.sym} 2360 990 0 1 {name=l207 lab=msrc3}
C {lab_pin.sym} 2360 960 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 960 0 0 {name=Mm3b L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 930 0 1 {name=l209 lab=mp}
C {lab_pin.sym} 2580 960 0 0 {name=l210 lab=ph[7]}
C {lab_pin.sym} 2620 990 0 1 {name=l211 lab=msrc3}
C {lab_pin.sym} 2620 960 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2860 960 0 0 {name=Mm3sw L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 930 0 1 {name=l213 lab=msrc3}
C {lab_pin.sym} 2840 960 0 0 {name=l214 lab=tap3}
C {lab_pin.sym} 2880 990 0 1 {name=l215 lab=mtail}
C {lab_pin.sym} 2880 960 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=Mmt L=0.5 W=2.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l217 lab=mtail}
C {lab_pin.sym} -20 1120 0 0 {name=l218 lab=vbn}
C {lab_pin.sym} 20 1150 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 20 1120 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 1120 0 0 {name=Mmla L=0.15 W=1.0 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1150 0 1 {name=l221 lab=mn}
C {lab_pin.sym} 240 1120 0 0 {name=l222 lab=vbp}
C {lab_pin.sym} 280 1090 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 280 1120 0 1 {name=l224 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 1120 0 0 {name=Mmlb L=0.15 W=1.0 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1150 0 1 {name=l225 lab=mp}
C {lab_pin.sym} 500 1120 0 0 {name=l226 lab=vbp}
C {lab_pin.sym} 540 1090 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 540 1120 0 1 {name=l228 lab=vdd}
C {capa.sym} 780 1120 0 0 {name=cw_mp value=5f}
C {lab_pin.sym} 780 1090 0 0 {name=l229 lab=mp}
C {lab_pin.sym} 780 1150 0 0 {name=l230 lab=vss}
C {capa.sym} 1040 1120 0 0 {name=cw_mn value=5f}
C {lab_pin.sym} 1040 1090 0 0 {name=l231 lab=mn}
C {lab_pin.sym} 1040 1150 0 0 {name=l232 lab=vss}
C {capa.sym} 1300 1120 0 0 {name=cw_mtail value=2f}
C {lab_pin.sym} 1300 1090 0 0 {name=l233 lab=mtail}
C {lab_pin.sym} 1300 1150 0 0 {name=l234 lab=vss}
T {replica stage} 0 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1440 0 0 {name=Mra L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l235 lab=outn}
C {lab_pin.sym} -20 1440 0 0 {name=l236 lab=mp}
C {lab_pin.sym} 20 1470 0 1 {name=l237 lab=rsrc}
C {lab_pin.sym} 20 1440 0 1 {name=l238 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1440 0 0 {name=Mrb L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 1410 0 1 {name=l239 lab=outp}
C {lab_pin.sym} 240 1440 0 0 {name=l240 lab=mn}
C {lab_pin.sym} 280 1470 0 1 {name=l241 lab=rsrc}
C {lab_pin.sym} 280 1440 0 1 {name=l242 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 1440 0 0 {name=Mrsw L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1410 0 1 {name=l243 lab=rsrc}
C {lab_pin.sym} 500 1440 0 0 {name=l244 lab=en}
C {lab_pin.sym} 540 1470 0 1 {name=l245 lab=rtail}
C {lab_pin.sym} 540 1440 0 1 {name=l246 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 1440 0 0 {name=Mrt L=0.5 W=2.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1410 0 1 {name=l247 lab=rtail}
C {lab_pin.sym} 760 1440 0 0 {name=l248 lab=vbn}
C {lab_pin.sym} 800 1470 0 1 {name=l249 lab=vss}
C {lab_pin.sym} 800 1440 0 1 {name=l250 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1440 0 0 {name=Mrla L=0.15 W=1.0 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1470 0 1 {name=l251 lab=outn}
C {lab_pin.sym} 1020 1440 0 0 {name=l252 lab=vbp}
C {lab_pin.sym} 1060 1410 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 1060 1440 0 1 {name=l254 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1440 0 0 {name=Mrlb L=0.15 W=1.0 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1470 0 1 {name=l255 lab=outp}
C {lab_pin.sym} 1280 1440 0 0 {name=l256 lab=vbp}
C {lab_pin.sym} 1320 1410 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 1320 1440 0 1 {name=l258 lab=vdd}
C {capa.sym} 1560 1440 0 0 {name=cw_outp value=3f}
C {lab_pin.sym} 1560 1410 0 0 {name=l259 lab=outp}
C {lab_pin.sym} 1560 1470 0 0 {name=l260 lab=vss}
C {capa.sym} 1820 1440 0 0 {name=cw_outn value=3f}
C {lab_pin.sym} 1820 1410 0 0 {name=l261 lab=outn}
C {lab_pin.sym} 1820 1470 0 0 {name=l262 lab=vss}
C {capa.sym} 2080 1440 0 0 {name=cw_rsrc value=2f}
C {lab_pin.sym} 2080 1410 0 0 {name=l263 lab=rsrc}
C {lab_pin.sym} 2080 1470 0 0 {name=l264 lab=vss}
T {switched loads} 0 1680 0 0 0.2 0.2 {}
T {2 um lvt: light, equal load on every ring tap} 0 900 0 0 0.2 0.2 {}
T {w 4, one finger: a ring stage's pair, and the ff lvt bin} 0 1395 0 0 0.2 0.2 {}
T {tail unit of the ring, biased by the dco's vbn} 780 1395 0 0 0.2 0.2 {}
T {5.4, 5.85, 6.95 um squares on 0.45, 0.53, 0.75 um switches: their resistance weakens the loads at ss} 0 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1760 0 0 {name=Cl1p model=cap_mim_m3_1 W=5.4 L=5.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1730 0 0 {name=l265 lab=outp}
C {lab_pin.sym} 0 1790 0 0 {name=l266 lab=cb1p}
C {sky130_fd_pr/nfet_01v8.sym} 260 1760 0 0 {name=Ml1p L=0.15 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1730 0 1 {name=l267 lab=cb1p}
C {lab_pin.sym} 240 1760 0 0 {name=l268 lab=ld1}
C {lab_pin.sym} 280 1790 0 1 {name=l269 lab=vss}
C {lab_pin.sym} 280 1760 0 1 {name=l270 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1760 0 0 {name=Cl1n model=cap_mim_m3_1 W=5.4 L=5.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 1730 0 0 {name=l271 lab=outn}
C {lab_pin.sym} 520 1790 0 0 {name=l272 lab=cb1n}
C {sky130_fd_pr/nfet_01v8.sym} 780 1760 0 0 {name=Ml1n L=0.15 W=0.45 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1730 0 1 {name=l273 lab=cb1n}
C {lab_pin.sym} 760 1760 0 0 {name=l274 lab=ld1}
C {lab_pin.sym} 800 1790 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 800 1760 0 1 {name=l276 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1760 0 0 {name=Cl2p model=cap_mim_m3_1 W=5.85 L=5.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 1730 0 0 {name=l277 lab=outp}
C {lab_pin.sym} 1040 1790 0 0 {name=l278 lab=cb2p}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1760 0 0 {name=Ml2p L=0.15 W=0.53 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1730 0 1 {name=l279 lab=cb2p}
C {lab_pin.sym} 1280 1760 0 0 {name=l280 lab=sel[1]}
C {lab_pin.sym} 1320 1790 0 1 {name=l281 lab=vss}
C {lab_pin.sym} 1320 1760 0 1 {name=l282 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1760 0 0 {name=Cl2n model=cap_mim_m3_1 W=5.85 L=5.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1560 1730 0 0 {name=l283 lab=outn}
C {lab_pin.sym} 1560 1790 0 0 {name=l284 lab=cb2n}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1760 0 0 {name=Ml2n L=0.15 W=0.53 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 1730 0 1 {name=l285 lab=cb2n}
C {lab_pin.sym} 1800 1760 0 0 {name=l286 lab=sel[1]}
C {lab_pin.sym} 1840 1790 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 1840 1760 0 1 {name=l288 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 1760 0 0 {name=Cl3p model=cap_mim_m3_1 W=6.95 L=6.95 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 1730 0 0 {name=l289 lab=outp}
C {lab_pin.sym} 2080 1790 0 0 {name=l290 lab=cb3p}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1760 0 0 {name=Ml3p L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 1730 0 1 {name=l291 lab=cb3p}
C {lab_pin.sym} 2320 1760 0 0 {name=l292 lab=ld3}
C {lab_pin.sym} 2360 1790 0 1 {name=l293 lab=vss}
C {lab_pin.sym} 2360 1760 0 1 {name=l294 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 1760 0 0 {name=Cl3n model=cap_mim_m3_1 W=6.95 L=6.95 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 1730 0 0 {name=l295 lab=outn}
C {lab_pin.sym} 2600 1790 0 0 {name=l296 lab=cb3n}
C {sky130_fd_pr/nfet_01v8.sym} 2860 1760 0 0 {name=Ml3n L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 1730 0 1 {name=l297 lab=cb3n}
C {lab_pin.sym} 2840 1760 0 0 {name=l298 lab=ld3}
C {lab_pin.sym} 2880 1790 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 2880 1760 0 1 {name=l300 lab=vss}
