v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=clk}
C {opin.sym} -400 -340 0 0 {name=p4 lab=outp}
C {opin.sym} -400 -320 0 0 {name=p5 lab=outn}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=trim[6:0]}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=ibias}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MT L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=cs}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {tail, sized for 1 ns at ss} -60 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 L=0.15 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=xp}
C {lab_pin.sym} 220 30 0 1 {name=l6 lab=cs}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
T {input pair: offset vs input load} 140 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=xn}
C {lab_pin.sym} 420 30 0 1 {name=l10 lab=cs}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=inn}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MT2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=ct}
C {lab_pin.sym} 620 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=clk}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=vss}
T {own tail: trim gain holds over input cm} 540 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MA1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=xp}
C {lab_pin.sym} 820 30 0 1 {name=l18 lab=ct}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=tp}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=vss}
T {trim pair} 740 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MA2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 lab=xn}
C {lab_pin.sym} 1020 30 0 1 {name=l22 lab=ct}
C {lab_pin.sym} 980 0 0 0 {name=l23 lab=tn}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M3 L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 lab=sn}
C {lab_pin.sym} 1220 30 0 1 {name=l26 lab=xp}
C {lab_pin.sym} 1180 0 0 0 {name=l27 lab=sp}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M4 L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l29 lab=sp}
C {lab_pin.sym} 1420 30 0 1 {name=l30 lab=xn}
C {lab_pin.sym} 1380 0 0 0 {name=l31 lab=sn}
C {lab_pin.sym} 1420 0 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M5 L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 20 230 0 1 {name=l34 lab=sn}
C {lab_pin.sym} -20 200 0 0 {name=l35 lab=sp}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M6 L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 220 230 0 1 {name=l38 lab=sp}
C {lab_pin.sym} 180 200 0 0 {name=l39 lab=sn}
C {lab_pin.sym} 220 200 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 420 230 0 1 {name=l42 lab=sn}
C {lab_pin.sym} 380 200 0 0 {name=l43 lab=clk}
C {lab_pin.sym} 420 200 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 620 230 0 1 {name=l46 lab=sp}
C {lab_pin.sym} 580 200 0 0 {name=l47 lab=clk}
C {lab_pin.sym} 620 200 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 820 230 0 1 {name=l50 lab=xp}
C {lab_pin.sym} 780 200 0 0 {name=l51 lab=clk}
C {lab_pin.sym} 820 200 0 1 {name=l52 lab=vdd}
T {precharge: no memory between cycles} 740 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1020 230 0 1 {name=l54 lab=xn}
C {lab_pin.sym} 980 200 0 0 {name=l55 lab=clk}
C {lab_pin.sym} 1020 200 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MD1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l57 lab=dn}
C {lab_pin.sym} 1220 230 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l59 lab=sn}
C {lab_pin.sym} 1220 200 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=MD2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1420 230 0 1 {name=l62 lab=dn}
C {lab_pin.sym} 1380 200 0 0 {name=l63 lab=sn}
C {lab_pin.sym} 1420 200 0 1 {name=l64 lab=vdd}
T {buffers keep the latch load off sn, sp} 1340 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MD3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l65 lab=dp}
C {lab_pin.sym} 20 430 0 1 {name=l66 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l67 lab=sp}
C {lab_pin.sym} 20 400 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MD4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 220 430 0 1 {name=l70 lab=dp}
C {lab_pin.sym} 180 400 0 0 {name=l71 lab=sp}
C {lab_pin.sym} 220 400 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MLP1 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l73 lab=qp}
C {lab_pin.sym} 420 430 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 380 400 0 0 {name=l75 lab=dp}
C {lab_pin.sym} 420 400 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MLP2 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l77 lab=qp}
C {lab_pin.sym} 620 430 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l79 lab=qn}
C {lab_pin.sym} 620 400 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MLP5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 820 430 0 1 {name=l82 lab=lp2}
C {lab_pin.sym} 780 400 0 0 {name=l83 lab=dp}
C {lab_pin.sym} 820 400 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MLP6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l85 lab=lp2}
C {lab_pin.sym} 1020 430 0 1 {name=l86 lab=qp}
C {lab_pin.sym} 980 400 0 0 {name=l87 lab=qn}
C {lab_pin.sym} 1020 400 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MLN1 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l89 lab=qn}
C {lab_pin.sym} 1220 430 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l91 lab=dn}
C {lab_pin.sym} 1220 400 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MLN2 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l93 lab=qn}
C {lab_pin.sym} 1420 430 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 1380 400 0 0 {name=l95 lab=qp}
C {lab_pin.sym} 1420 400 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MLN5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l98 lab=ln2}
C {lab_pin.sym} -20 600 0 0 {name=l99 lab=dn}
C {lab_pin.sym} 20 600 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MLN6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l101 lab=ln2}
C {lab_pin.sym} 220 630 0 1 {name=l102 lab=qn}
C {lab_pin.sym} 180 600 0 0 {name=l103 lab=qp}
C {lab_pin.sym} 220 600 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MO1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l105 lab=outp}
C {lab_pin.sym} 420 630 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 380 600 0 0 {name=l107 lab=qn}
C {lab_pin.sym} 420 600 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MO2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 620 630 0 1 {name=l110 lab=outp}
C {lab_pin.sym} 580 600 0 0 {name=l111 lab=qn}
C {lab_pin.sym} 620 600 0 1 {name=l112 lab=vdd}
T {drives the demux input} 540 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MO3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l113 lab=outn}
C {lab_pin.sym} 820 630 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 780 600 0 0 {name=l115 lab=qp}
C {lab_pin.sym} 820 600 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MO4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 1020 630 0 1 {name=l118 lab=outn}
C {lab_pin.sym} 980 600 0 0 {name=l119 lab=qp}
C {lab_pin.sym} 1020 600 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MB1 L=8 W=0.5 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l121 lab=ibias}
C {lab_pin.sym} 1220 630 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 1180 600 0 0 {name=l123 lab=ibias}
C {lab_pin.sym} 1220 600 0 1 {name=l124 lab=vss}
T {64 units carry 20 uA} 1140 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=MS0 L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l125 lab=d0}
C {lab_pin.sym} 1420 630 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 1380 600 0 0 {name=l127 lab=ibias}
C {lab_pin.sym} 1420 600 0 1 {name=l128 lab=vss}
T {long l: unit match} 1340 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MI0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l129 lab=tb0}
C {lab_pin.sym} 20 830 0 1 {name=l130 lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l131 lab=trim[0]}
C {lab_pin.sym} 20 800 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MJ0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 220 830 0 1 {name=l134 lab=tb0}
C {lab_pin.sym} 180 800 0 0 {name=l135 lab=trim[0]}
C {lab_pin.sym} 220 800 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MP0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l137 lab=tp}
C {lab_pin.sym} 420 830 0 1 {name=l138 lab=d0}
C {lab_pin.sym} 380 800 0 0 {name=l139 lab=trim[0]}
C {lab_pin.sym} 420 800 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MN0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l141 lab=tn}
C {lab_pin.sym} 620 830 0 1 {name=l142 lab=d0}
C {lab_pin.sym} 580 800 0 0 {name=l143 lab=tb0}
C {lab_pin.sym} 620 800 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MS1 L=8 W=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l145 lab=d1}
C {lab_pin.sym} 820 830 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 780 800 0 0 {name=l147 lab=ibias}
C {lab_pin.sym} 820 800 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MI1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l149 lab=tb1}
C {lab_pin.sym} 1020 830 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 980 800 0 0 {name=l151 lab=trim[1]}
C {lab_pin.sym} 1020 800 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=MJ1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 1220 830 0 1 {name=l154 lab=tb1}
C {lab_pin.sym} 1180 800 0 0 {name=l155 lab=trim[1]}
C {lab_pin.sym} 1220 800 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l157 lab=tp}
C {lab_pin.sym} 1420 830 0 1 {name=l158 lab=d1}
C {lab_pin.sym} 1380 800 0 0 {name=l159 lab=trim[1]}
C {lab_pin.sym} 1420 800 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l161 lab=tn}
C {lab_pin.sym} 20 1030 0 1 {name=l162 lab=d1}
C {lab_pin.sym} -20 1000 0 0 {name=l163 lab=tb1}
C {lab_pin.sym} 20 1000 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MS2 L=8 W=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l165 lab=d2}
C {lab_pin.sym} 220 1030 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 180 1000 0 0 {name=l167 lab=ibias}
C {lab_pin.sym} 220 1000 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MI2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l169 lab=tb2}
C {lab_pin.sym} 420 1030 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 380 1000 0 0 {name=l171 lab=trim[2]}
C {lab_pin.sym} 420 1000 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MJ2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 620 1030 0 1 {name=l174 lab=tb2}
C {lab_pin.sym} 580 1000 0 0 {name=l175 lab=trim[2]}
C {lab_pin.sym} 620 1000 0 1 {name=l176 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l177 lab=tp}
C {lab_pin.sym} 820 1030 0 1 {name=l178 lab=d2}
C {lab_pin.sym} 780 1000 0 0 {name=l179 lab=trim[2]}
C {lab_pin.sym} 820 1000 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l181 lab=tn}
C {lab_pin.sym} 1020 1030 0 1 {name=l182 lab=d2}
C {lab_pin.sym} 980 1000 0 0 {name=l183 lab=tb2}
C {lab_pin.sym} 1020 1000 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MS3 L=8 W=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l185 lab=d3}
C {lab_pin.sym} 1220 1030 0 1 {name=l186 lab=vss}
C {lab_pin.sym} 1180 1000 0 0 {name=l187 lab=ibias}
C {lab_pin.sym} 1220 1000 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1000 0 0 {name=MI3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 970 0 1 {name=l189 lab=tb3}
C {lab_pin.sym} 1420 1030 0 1 {name=l190 lab=vss}
C {lab_pin.sym} 1380 1000 0 0 {name=l191 lab=trim[3]}
C {lab_pin.sym} 1420 1000 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MJ3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 20 1230 0 1 {name=l194 lab=tb3}
C {lab_pin.sym} -20 1200 0 0 {name=l195 lab=trim[3]}
C {lab_pin.sym} 20 1200 0 1 {name=l196 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=MP3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l197 lab=tp}
C {lab_pin.sym} 220 1230 0 1 {name=l198 lab=d3}
C {lab_pin.sym} 180 1200 0 0 {name=l199 lab=trim[3]}
C {lab_pin.sym} 220 1200 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l201 lab=tn}
C {lab_pin.sym} 420 1230 0 1 {name=l202 lab=d3}
C {lab_pin.sym} 380 1200 0 0 {name=l203 lab=tb3}
C {lab_pin.sym} 420 1200 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MS4 L=8 W=0.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l205 lab=d4}
C {lab_pin.sym} 620 1230 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 580 1200 0 0 {name=l207 lab=ibias}
C {lab_pin.sym} 620 1200 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MI4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l209 lab=tb4}
C {lab_pin.sym} 820 1230 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 780 1200 0 0 {name=l211 lab=trim[4]}
C {lab_pin.sym} 820 1200 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=MJ4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 1020 1230 0 1 {name=l214 lab=tb4}
C {lab_pin.sym} 980 1200 0 0 {name=l215 lab=trim[4]}
C {lab_pin.sym} 1020 1200 0 1 {name=l216 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MP4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l217 lab=tp}
C {lab_pin.sym} 1220 1230 0 1 {name=l218 lab=d4}
C {lab_pin.sym} 1180 1200 0 0 {name=l219 lab=trim[4]}
C {lab_pin.sym} 1220 1200 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1200 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 1 {name=l221 lab=tn}
C {lab_pin.sym} 1420 1230 0 1 {name=l222 lab=d4}
C {lab_pin.sym} 1380 1200 0 0 {name=l223 lab=tb4}
C {lab_pin.sym} 1420 1200 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MS5 L=8 W=0.5 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l225 lab=d5}
C {lab_pin.sym} 20 1430 0 1 {name=l226 lab=vss}
C {lab_pin.sym} -20 1400 0 0 {name=l227 lab=ibias}
C {lab_pin.sym} 20 1400 0 1 {name=l228 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=MI5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l229 lab=tb5}
C {lab_pin.sym} 220 1430 0 1 {name=l230 lab=vss}
C {lab_pin.sym} 180 1400 0 0 {name=l231 lab=trim[5]}
C {lab_pin.sym} 220 1400 0 1 {name=l232 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1400 0 0 {name=MJ5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 420 1430 0 1 {name=l234 lab=tb5}
C {lab_pin.sym} 380 1400 0 0 {name=l235 lab=trim[5]}
C {lab_pin.sym} 420 1400 0 1 {name=l236 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1400 0 0 {name=MP5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l237 lab=tp}
C {lab_pin.sym} 620 1430 0 1 {name=l238 lab=d5}
C {lab_pin.sym} 580 1400 0 0 {name=l239 lab=trim[5]}
C {lab_pin.sym} 620 1400 0 1 {name=l240 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1400 0 0 {name=MN5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=l241 lab=tn}
C {lab_pin.sym} 820 1430 0 1 {name=l242 lab=d5}
C {lab_pin.sym} 780 1400 0 0 {name=l243 lab=tb5}
C {lab_pin.sym} 820 1400 0 1 {name=l244 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1400 0 0 {name=MS6 L=8 W=0.5 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 1 {name=l245 lab=d6}
C {lab_pin.sym} 1020 1430 0 1 {name=l246 lab=vss}
C {lab_pin.sym} 980 1400 0 0 {name=l247 lab=ibias}
C {lab_pin.sym} 1020 1400 0 1 {name=l248 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=MI6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l249 lab=tb6}
C {lab_pin.sym} 1220 1430 0 1 {name=l250 lab=vss}
C {lab_pin.sym} 1180 1400 0 0 {name=l251 lab=trim[6]}
C {lab_pin.sym} 1220 1400 0 1 {name=l252 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1400 0 0 {name=MJ6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1370 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 1420 1430 0 1 {name=l254 lab=tb6}
C {lab_pin.sym} 1380 1400 0 0 {name=l255 lab=trim[6]}
C {lab_pin.sym} 1420 1400 0 1 {name=l256 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MP6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l257 lab=tp}
C {lab_pin.sym} 20 1630 0 1 {name=l258 lab=d6}
C {lab_pin.sym} -20 1600 0 0 {name=l259 lab=tb6}
C {lab_pin.sym} 20 1600 0 1 {name=l260 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1600 0 0 {name=MN6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1570 0 1 {name=l261 lab=tn}
C {lab_pin.sym} 220 1630 0 1 {name=l262 lab=d6}
C {lab_pin.sym} 180 1600 0 0 {name=l263 lab=trim[6]}
C {lab_pin.sym} 220 1600 0 1 {name=l264 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=MS7 L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l265 lab=tn}
C {lab_pin.sym} 420 1630 0 1 {name=l266 lab=vss}
C {lab_pin.sym} 380 1600 0 0 {name=l267 lab=ibias}
C {lab_pin.sym} 420 1600 0 1 {name=l268 lab=vss}
T {cancels the half step at code 0} 340 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1600 0 0 {name=RC L=7.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 1570 0 0 {name=l269 lab=vdd}
C {lab_pin.sym} 600 1630 0 0 {name=l270 lab=tc}
C {lab_pin.sym} 580 1600 0 0 {name=l271 lab=vss}
T {trim pair cm 0.45 v below vdd, as the ctle output} 540 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 1600 0 0 {name=RP L=4.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 1570 0 0 {name=l272 lab=tc}
C {lab_pin.sym} 800 1630 0 0 {name=l273 lab=tp}
C {lab_pin.sym} 780 1600 0 0 {name=l274 lab=vss}
T {i x r tracks over corners} 740 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 1600 0 0 {name=RN L=4.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1570 0 0 {name=l275 lab=tc}
C {lab_pin.sym} 1000 1630 0 0 {name=l276 lab=tn}
C {lab_pin.sym} 980 1600 0 0 {name=l277 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1600 0 0 {name=CP model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1570 0 0 {name=l278 lab=tp}
C {lab_pin.sym} 1200 1630 0 0 {name=l279 lab=vss}
T {holds trim against kickback} 1140 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1600 0 0 {name=CN model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 1570 0 0 {name=l280 lab=tn}
C {lab_pin.sym} 1400 1630 0 0 {name=l281 lab=vss}
C {capa.sym} 0 1800 0 0 {name=cw_xp value=1f}
C {lab_pin.sym} 0 1770 0 0 {name=l282 lab=xp}
C {lab_pin.sym} 0 1830 0 0 {name=l283 lab=vss}
C {capa.sym} 200 1800 0 0 {name=cw_xn value=1f}
C {lab_pin.sym} 200 1770 0 0 {name=l284 lab=xn}
C {lab_pin.sym} 200 1830 0 0 {name=l285 lab=vss}
C {capa.sym} 400 1800 0 0 {name=cw_sn value=2f}
C {lab_pin.sym} 400 1770 0 0 {name=l286 lab=sn}
C {lab_pin.sym} 400 1830 0 0 {name=l287 lab=vss}
C {capa.sym} 600 1800 0 0 {name=cw_sp value=2f}
C {lab_pin.sym} 600 1770 0 0 {name=l288 lab=sp}
C {lab_pin.sym} 600 1830 0 0 {name=l289 lab=vss}
C {capa.sym} 800 1800 0 0 {name=cw_cs value=1f}
C {lab_pin.sym} 800 1770 0 0 {name=l290 lab=cs}
C {lab_pin.sym} 800 1830 0 0 {name=l291 lab=vss}
C {capa.sym} 1000 1800 0 0 {name=cw_ct value=1f}
C {lab_pin.sym} 1000 1770 0 0 {name=l292 lab=ct}
C {lab_pin.sym} 1000 1830 0 0 {name=l293 lab=vss}
C {capa.sym} 1200 1800 0 0 {name=cw_qp value=1f}
C {lab_pin.sym} 1200 1770 0 0 {name=l294 lab=qp}
C {lab_pin.sym} 1200 1830 0 0 {name=l295 lab=vss}
C {capa.sym} 1400 1800 0 0 {name=cw_qn value=1f}
C {lab_pin.sym} 1400 1770 0 0 {name=l296 lab=qn}
C {lab_pin.sym} 1400 1830 0 0 {name=l297 lab=vss}
C {capa.sym} 0 2000 0 0 {name=cw_dp value=1f}
C {lab_pin.sym} 0 1970 0 0 {name=l298 lab=dp}
C {lab_pin.sym} 0 2030 0 0 {name=l299 lab=vss}
C {capa.sym} 200 2000 0 0 {name=cw_dn value=1f}
C {lab_pin.sym} 200 1970 0 0 {name=l300 lab=dn}
C {lab_pin.sym} 200 2030 0 0 {name=l301 lab=vss}
C {capa.sym} 400 2000 0 0 {name=cw_outp value=3f}
C {lab_pin.sym} 400 1970 0 0 {name=l302 lab=outp}
C {lab_pin.sym} 400 2030 0 0 {name=l303 lab=vss}
C {capa.sym} 600 2000 0 0 {name=cw_outn value=3f}
C {lab_pin.sym} 600 1970 0 0 {name=l304 lab=outn}
C {lab_pin.sym} 600 2030 0 0 {name=l305 lab=vss}
C {capa.sym} 800 2000 0 0 {name=cw_tp value=2f}
C {lab_pin.sym} 800 1970 0 0 {name=l306 lab=tp}
C {lab_pin.sym} 800 2030 0 0 {name=l307 lab=vss}
C {capa.sym} 1000 2000 0 0 {name=cw_tn value=2f}
C {lab_pin.sym} 1000 1970 0 0 {name=l308 lab=tn}
C {lab_pin.sym} 1000 2030 0 0 {name=l309 lab=vss}
C {capa.sym} 1200 2000 0 0 {name=cw_clk value=3f}
C {lab_pin.sym} 1200 1970 0 0 {name=l310 lab=clk}
C {lab_pin.sym} 1200 2030 0 0 {name=l311 lab=vss}
