v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=refp}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=refn}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=clk}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=en}
C {opin.sym} -400 -280 0 0 {name=p7 lab=outp}
C {opin.sym} -400 -260 0 0 {name=p8 lab=outn}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=trim[6:0]}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=ibias}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MG1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ckb}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=g1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MG2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=g1}
C {lab_pin.sym} 220 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=en}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MG3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l10 lab=ckb}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=clk}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MG4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 620 30 0 1 {name=l14 lab=ckb}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=en}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MG5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=ck}
C {lab_pin.sym} 820 30 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=ckb}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MG6 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1020 30 0 1 {name=l22 lab=ck}
C {lab_pin.sym} 980 0 0 0 {name=l23 lab=ckb}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=vdd}
T {drives tail and precharge} 940 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MG7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 lab=enb}
C {lab_pin.sym} 1220 30 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l27 lab=en}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MG8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1420 30 0 1 {name=l30 lab=enb}
C {lab_pin.sym} 1380 0 0 0 {name=l31 lab=en}
C {lab_pin.sym} 1420 0 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MT L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l33 lab=cs}
C {lab_pin.sym} 20 230 0 1 {name=l34 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l35 lab=ck}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=vss}
T {tail, sized for 1 ns at ss} -60 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M1 L=0.15 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l37 lab=xp}
C {lab_pin.sym} 220 230 0 1 {name=l38 lab=cs}
C {lab_pin.sym} 180 200 0 0 {name=l39 lab=inp}
C {lab_pin.sym} 220 200 0 1 {name=l40 lab=vss}
T {input pair: offset vs input load} 140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M2 L=0.15 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l41 lab=xn}
C {lab_pin.sym} 420 230 0 1 {name=l42 lab=cs}
C {lab_pin.sym} 380 200 0 0 {name=l43 lab=inn}
C {lab_pin.sym} 420 200 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MTR L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l45 lab=cr}
C {lab_pin.sym} 620 230 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l47 lab=ck}
C {lab_pin.sym} 620 200 0 1 {name=l48 lab=vss}
T {own tail: level gain holds over cm} 540 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M1R L=0.15 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l49 lab=xp}
C {lab_pin.sym} 820 230 0 1 {name=l50 lab=cr}
C {lab_pin.sym} 780 200 0 0 {name=l51 lab=refn}
C {lab_pin.sym} 820 200 0 1 {name=l52 lab=vss}
T {reference pair, equal to input} 740 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M2R L=0.15 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l53 lab=xn}
C {lab_pin.sym} 1020 230 0 1 {name=l54 lab=cr}
C {lab_pin.sym} 980 200 0 0 {name=l55 lab=refp}
C {lab_pin.sym} 1020 200 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MT2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l57 lab=ct}
C {lab_pin.sym} 1220 230 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l59 lab=ck}
C {lab_pin.sym} 1220 200 0 1 {name=l60 lab=vss}
T {own tail: trim gain holds over input cm} 1140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MA1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l61 lab=xp}
C {lab_pin.sym} 1420 230 0 1 {name=l62 lab=ct}
C {lab_pin.sym} 1380 200 0 0 {name=l63 lab=tp}
C {lab_pin.sym} 1420 200 0 1 {name=l64 lab=vss}
T {trim pair} 1340 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MA2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l65 lab=xn}
C {lab_pin.sym} 20 430 0 1 {name=l66 lab=ct}
C {lab_pin.sym} -20 400 0 0 {name=l67 lab=tn}
C {lab_pin.sym} 20 400 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M3 L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l69 lab=sn}
C {lab_pin.sym} 220 430 0 1 {name=l70 lab=xp}
C {lab_pin.sym} 180 400 0 0 {name=l71 lab=sp}
C {lab_pin.sym} 220 400 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M4 L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l73 lab=sp}
C {lab_pin.sym} 420 430 0 1 {name=l74 lab=xn}
C {lab_pin.sym} 380 400 0 0 {name=l75 lab=sn}
C {lab_pin.sym} 420 400 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=M5 L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 620 430 0 1 {name=l78 lab=sn}
C {lab_pin.sym} 580 400 0 0 {name=l79 lab=sp}
C {lab_pin.sym} 620 400 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=M6 L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 820 430 0 1 {name=l82 lab=sp}
C {lab_pin.sym} 780 400 0 0 {name=l83 lab=sn}
C {lab_pin.sym} 820 400 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1020 430 0 1 {name=l86 lab=sn}
C {lab_pin.sym} 980 400 0 0 {name=l87 lab=ck}
C {lab_pin.sym} 1020 400 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1220 430 0 1 {name=l90 lab=sp}
C {lab_pin.sym} 1180 400 0 0 {name=l91 lab=ck}
C {lab_pin.sym} 1220 400 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1420 430 0 1 {name=l94 lab=xp}
C {lab_pin.sym} 1380 400 0 0 {name=l95 lab=ck}
C {lab_pin.sym} 1420 400 0 1 {name=l96 lab=vdd}
T {precharge: no memory between cycles} 1340 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l98 lab=xn}
C {lab_pin.sym} -20 600 0 0 {name=l99 lab=ck}
C {lab_pin.sym} 20 600 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MD1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l101 lab=dn}
C {lab_pin.sym} 220 630 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 180 600 0 0 {name=l103 lab=sn}
C {lab_pin.sym} 220 600 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MD2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 420 630 0 1 {name=l106 lab=dn}
C {lab_pin.sym} 380 600 0 0 {name=l107 lab=sn}
C {lab_pin.sym} 420 600 0 1 {name=l108 lab=vdd}
T {buffers keep the latch load off sn, sp} 340 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MD3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l109 lab=dp}
C {lab_pin.sym} 620 630 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 580 600 0 0 {name=l111 lab=sp}
C {lab_pin.sym} 620 600 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MD4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 820 630 0 1 {name=l114 lab=dp}
C {lab_pin.sym} 780 600 0 0 {name=l115 lab=sp}
C {lab_pin.sym} 820 600 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MLP1 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l117 lab=qp}
C {lab_pin.sym} 1020 630 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 980 600 0 0 {name=l119 lab=dp}
C {lab_pin.sym} 1020 600 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MLP2 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l121 lab=qp}
C {lab_pin.sym} 1220 630 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 1180 600 0 0 {name=l123 lab=qn}
C {lab_pin.sym} 1220 600 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=MLP3 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l125 lab=qp}
C {lab_pin.sym} 1420 630 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 1380 600 0 0 {name=l127 lab=enb}
C {lab_pin.sym} 1420 600 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MLP4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 20 830 0 1 {name=l130 lab=lp1}
C {lab_pin.sym} -20 800 0 0 {name=l131 lab=enb}
C {lab_pin.sym} 20 800 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=MLP5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l133 lab=lp1}
C {lab_pin.sym} 220 830 0 1 {name=l134 lab=lp2}
C {lab_pin.sym} 180 800 0 0 {name=l135 lab=dp}
C {lab_pin.sym} 220 800 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MLP6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l137 lab=lp2}
C {lab_pin.sym} 420 830 0 1 {name=l138 lab=qp}
C {lab_pin.sym} 380 800 0 0 {name=l139 lab=qn}
C {lab_pin.sym} 420 800 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MLN1 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l141 lab=qn}
C {lab_pin.sym} 620 830 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 580 800 0 0 {name=l143 lab=dn}
C {lab_pin.sym} 620 800 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MLN2 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l145 lab=qn}
C {lab_pin.sym} 820 830 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 780 800 0 0 {name=l147 lab=qp}
C {lab_pin.sym} 820 800 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MLN3 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l149 lab=qn}
C {lab_pin.sym} 1020 830 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 980 800 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1020 800 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=MLN4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 1220 830 0 1 {name=l154 lab=ln1}
C {lab_pin.sym} 1180 800 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 1220 800 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 800 0 0 {name=MLN5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l157 lab=ln1}
C {lab_pin.sym} 1420 830 0 1 {name=l158 lab=ln2}
C {lab_pin.sym} 1380 800 0 0 {name=l159 lab=dn}
C {lab_pin.sym} 1420 800 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MLN6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l161 lab=ln2}
C {lab_pin.sym} 20 1030 0 1 {name=l162 lab=qn}
C {lab_pin.sym} -20 1000 0 0 {name=l163 lab=qp}
C {lab_pin.sym} 20 1000 0 1 {name=l164 lab=vdd}
T {en low holds outp low and outn high} -300 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MO1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l165 lab=outp}
C {lab_pin.sym} 220 1030 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 180 1000 0 0 {name=l167 lab=qn}
C {lab_pin.sym} 220 1000 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=MO2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 420 1030 0 1 {name=l170 lab=outp}
C {lab_pin.sym} 380 1000 0 0 {name=l171 lab=qn}
C {lab_pin.sym} 420 1000 0 1 {name=l172 lab=vdd}
T {drives the demux input} 340 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MO3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l173 lab=outn}
C {lab_pin.sym} 620 1030 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 580 1000 0 0 {name=l175 lab=qp}
C {lab_pin.sym} 620 1000 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=MO4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 820 1030 0 1 {name=l178 lab=outn}
C {lab_pin.sym} 780 1000 0 0 {name=l179 lab=qp}
C {lab_pin.sym} 820 1000 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MB1 L=8 W=0.5 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l185 lab=ibias}
C {lab_pin.sym} 1220 1030 0 1 {name=l186 lab=vss}
C {lab_pin.sym} 1180 1000 0 0 {name=l187 lab=ibias}
C {lab_pin.sym} 1220 1000 0 1 {name=l188 lab=vss}
T {64 units carry 20 uA} 1140 1045 0 0 0.2 0.2 {}
T {never switched, a gated mirror output kicked the shared bias line and pulled the dco by 0.8%} 940 1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MS0 L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l193 lab=d0}
C {lab_pin.sym} 20 1230 0 1 {name=l194 lab=vss}
C {lab_pin.sym} -20 1200 0 0 {name=l195 lab=ibias}
C {lab_pin.sym} 20 1200 0 1 {name=l196 lab=vss}
T {long l: unit match} -60 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=MI0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l197 lab=tb0}
C {lab_pin.sym} 220 1230 0 1 {name=l198 lab=vss}
C {lab_pin.sym} 180 1200 0 0 {name=l199 lab=trim[0]}
C {lab_pin.sym} 220 1200 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MJ0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 420 1230 0 1 {name=l202 lab=tb0}
C {lab_pin.sym} 380 1200 0 0 {name=l203 lab=trim[0]}
C {lab_pin.sym} 420 1200 0 1 {name=l204 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MP0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l205 lab=tp}
C {lab_pin.sym} 620 1230 0 1 {name=l206 lab=d0}
C {lab_pin.sym} 580 1200 0 0 {name=l207 lab=trim[0]}
C {lab_pin.sym} 620 1200 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MN0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l209 lab=tn}
C {lab_pin.sym} 820 1230 0 1 {name=l210 lab=d0}
C {lab_pin.sym} 780 1200 0 0 {name=l211 lab=tb0}
C {lab_pin.sym} 820 1200 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=MS1 L=8 W=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l213 lab=d1}
C {lab_pin.sym} 1020 1230 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 980 1200 0 0 {name=l215 lab=ibias}
C {lab_pin.sym} 1020 1200 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MI1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l217 lab=tb1}
C {lab_pin.sym} 1220 1230 0 1 {name=l218 lab=vss}
C {lab_pin.sym} 1180 1200 0 0 {name=l219 lab=trim[1]}
C {lab_pin.sym} 1220 1200 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1200 0 0 {name=MJ1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 1420 1230 0 1 {name=l222 lab=tb1}
C {lab_pin.sym} 1380 1200 0 0 {name=l223 lab=trim[1]}
C {lab_pin.sym} 1420 1200 0 1 {name=l224 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l225 lab=tp}
C {lab_pin.sym} 20 1430 0 1 {name=l226 lab=d1}
C {lab_pin.sym} -20 1400 0 0 {name=l227 lab=trim[1]}
C {lab_pin.sym} 20 1400 0 1 {name=l228 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l229 lab=tn}
C {lab_pin.sym} 220 1430 0 1 {name=l230 lab=d1}
C {lab_pin.sym} 180 1400 0 0 {name=l231 lab=tb1}
C {lab_pin.sym} 220 1400 0 1 {name=l232 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=MS2 L=8 W=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l233 lab=d2}
C {lab_pin.sym} 420 1430 0 1 {name=l234 lab=vss}
C {lab_pin.sym} 380 1400 0 0 {name=l235 lab=ibias}
C {lab_pin.sym} 420 1400 0 1 {name=l236 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1400 0 0 {name=MI2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l237 lab=tb2}
C {lab_pin.sym} 620 1430 0 1 {name=l238 lab=vss}
C {lab_pin.sym} 580 1400 0 0 {name=l239 lab=trim[2]}
C {lab_pin.sym} 620 1400 0 1 {name=l240 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1400 0 0 {name=MJ2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 820 1430 0 1 {name=l242 lab=tb2}
C {lab_pin.sym} 780 1400 0 0 {name=l243 lab=trim[2]}
C {lab_pin.sym} 820 1400 0 1 {name=l244 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1400 0 0 {name=MP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 1 {name=l245 lab=tp}
C {lab_pin.sym} 1020 1430 0 1 {name=l246 lab=d2}
C {lab_pin.sym} 980 1400 0 0 {name=l247 lab=trim[2]}
C {lab_pin.sym} 1020 1400 0 1 {name=l248 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l249 lab=tn}
C {lab_pin.sym} 1220 1430 0 1 {name=l250 lab=d2}
C {lab_pin.sym} 1180 1400 0 0 {name=l251 lab=tb2}
C {lab_pin.sym} 1220 1400 0 1 {name=l252 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1400 0 0 {name=MS3 L=8 W=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1370 0 1 {name=l253 lab=d3}
C {lab_pin.sym} 1420 1430 0 1 {name=l254 lab=vss}
C {lab_pin.sym} 1380 1400 0 0 {name=l255 lab=ibias}
C {lab_pin.sym} 1420 1400 0 1 {name=l256 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MI3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l257 lab=tb3}
C {lab_pin.sym} 20 1630 0 1 {name=l258 lab=vss}
C {lab_pin.sym} -20 1600 0 0 {name=l259 lab=trim[3]}
C {lab_pin.sym} 20 1600 0 1 {name=l260 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1600 0 0 {name=MJ3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1570 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} 220 1630 0 1 {name=l262 lab=tb3}
C {lab_pin.sym} 180 1600 0 0 {name=l263 lab=trim[3]}
C {lab_pin.sym} 220 1600 0 1 {name=l264 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=MP3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l265 lab=tp}
C {lab_pin.sym} 420 1630 0 1 {name=l266 lab=d3}
C {lab_pin.sym} 380 1600 0 0 {name=l267 lab=trim[3]}
C {lab_pin.sym} 420 1600 0 1 {name=l268 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1600 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1570 0 1 {name=l269 lab=tn}
C {lab_pin.sym} 620 1630 0 1 {name=l270 lab=d3}
C {lab_pin.sym} 580 1600 0 0 {name=l271 lab=tb3}
C {lab_pin.sym} 620 1600 0 1 {name=l272 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1600 0 0 {name=MS4 L=8 W=0.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1570 0 1 {name=l273 lab=d4}
C {lab_pin.sym} 820 1630 0 1 {name=l274 lab=vss}
C {lab_pin.sym} 780 1600 0 0 {name=l275 lab=ibias}
C {lab_pin.sym} 820 1600 0 1 {name=l276 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1600 0 0 {name=MI4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 1 {name=l277 lab=tb4}
C {lab_pin.sym} 1020 1630 0 1 {name=l278 lab=vss}
C {lab_pin.sym} 980 1600 0 0 {name=l279 lab=trim[4]}
C {lab_pin.sym} 1020 1600 0 1 {name=l280 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1600 0 0 {name=MJ4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 1220 1630 0 1 {name=l282 lab=tb4}
C {lab_pin.sym} 1180 1600 0 0 {name=l283 lab=trim[4]}
C {lab_pin.sym} 1220 1600 0 1 {name=l284 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1600 0 0 {name=MP4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 1 {name=l285 lab=tp}
C {lab_pin.sym} 1420 1630 0 1 {name=l286 lab=d4}
C {lab_pin.sym} 1380 1600 0 0 {name=l287 lab=trim[4]}
C {lab_pin.sym} 1420 1600 0 1 {name=l288 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l289 lab=tn}
C {lab_pin.sym} 20 1830 0 1 {name=l290 lab=d4}
C {lab_pin.sym} -20 1800 0 0 {name=l291 lab=tb4}
C {lab_pin.sym} 20 1800 0 1 {name=l292 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1800 0 0 {name=MS5 L=8 W=0.5 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1770 0 1 {name=l293 lab=d5}
C {lab_pin.sym} 220 1830 0 1 {name=l294 lab=vss}
C {lab_pin.sym} 180 1800 0 0 {name=l295 lab=ibias}
C {lab_pin.sym} 220 1800 0 1 {name=l296 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=MI5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l297 lab=tb5}
C {lab_pin.sym} 420 1830 0 1 {name=l298 lab=vss}
C {lab_pin.sym} 380 1800 0 0 {name=l299 lab=trim[5]}
C {lab_pin.sym} 420 1800 0 1 {name=l300 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1800 0 0 {name=MJ5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1770 0 1 {name=l301 lab=vdd}
C {lab_pin.sym} 620 1830 0 1 {name=l302 lab=tb5}
C {lab_pin.sym} 580 1800 0 0 {name=l303 lab=trim[5]}
C {lab_pin.sym} 620 1800 0 1 {name=l304 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=MP5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l305 lab=tp}
C {lab_pin.sym} 820 1830 0 1 {name=l306 lab=d5}
C {lab_pin.sym} 780 1800 0 0 {name=l307 lab=trim[5]}
C {lab_pin.sym} 820 1800 0 1 {name=l308 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1800 0 0 {name=MN5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1770 0 1 {name=l309 lab=tn}
C {lab_pin.sym} 1020 1830 0 1 {name=l310 lab=d5}
C {lab_pin.sym} 980 1800 0 0 {name=l311 lab=tb5}
C {lab_pin.sym} 1020 1800 0 1 {name=l312 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=MS6 L=8 W=0.5 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l313 lab=d6}
C {lab_pin.sym} 1220 1830 0 1 {name=l314 lab=vss}
C {lab_pin.sym} 1180 1800 0 0 {name=l315 lab=ibias}
C {lab_pin.sym} 1220 1800 0 1 {name=l316 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1800 0 0 {name=MI6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1770 0 1 {name=l317 lab=tb6}
C {lab_pin.sym} 1420 1830 0 1 {name=l318 lab=vss}
C {lab_pin.sym} 1380 1800 0 0 {name=l319 lab=trim[6]}
C {lab_pin.sym} 1420 1800 0 1 {name=l320 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MJ6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l321 lab=vdd}
C {lab_pin.sym} 20 2030 0 1 {name=l322 lab=tb6}
C {lab_pin.sym} -20 2000 0 0 {name=l323 lab=trim[6]}
C {lab_pin.sym} 20 2000 0 1 {name=l324 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 2000 0 0 {name=MP6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1970 0 1 {name=l325 lab=tp}
C {lab_pin.sym} 220 2030 0 1 {name=l326 lab=d6}
C {lab_pin.sym} 180 2000 0 0 {name=l327 lab=tb6}
C {lab_pin.sym} 220 2000 0 1 {name=l328 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 2000 0 0 {name=MN6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1970 0 1 {name=l329 lab=tn}
C {lab_pin.sym} 420 2030 0 1 {name=l330 lab=d6}
C {lab_pin.sym} 380 2000 0 0 {name=l331 lab=trim[6]}
C {lab_pin.sym} 420 2000 0 1 {name=l332 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 2000 0 0 {name=MS7 L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1970 0 1 {name=l333 lab=tn}
C {lab_pin.sym} 620 2030 0 1 {name=l334 lab=vss}
C {lab_pin.sym} 580 2000 0 0 {name=l335 lab=ibias}
C {lab_pin.sym} 620 2000 0 1 {name=l336 lab=vss}
T {cancels the half step at code 0} 540 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 2000 0 0 {name=RC L=7.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 1970 0 0 {name=l337 lab=vdd}
C {lab_pin.sym} 800 2030 0 0 {name=l338 lab=tc}
C {lab_pin.sym} 780 2000 0 0 {name=l339 lab=vss}
T {trim pair cm 0.45 v below vdd, as the ctle output} 740 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 2000 0 0 {name=RP L=4.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1970 0 0 {name=l340 lab=tc}
C {lab_pin.sym} 1000 2030 0 0 {name=l341 lab=tp}
C {lab_pin.sym} 980 2000 0 0 {name=l342 lab=vss}
T {i x r tracks over corners} 940 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 2000 0 0 {name=RN L=4.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1970 0 0 {name=l343 lab=tc}
C {lab_pin.sym} 1200 2030 0 0 {name=l344 lab=tn}
C {lab_pin.sym} 1180 2000 0 0 {name=l345 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 2000 0 0 {name=CP model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 1970 0 0 {name=l346 lab=tp}
C {lab_pin.sym} 1400 2030 0 0 {name=l347 lab=vss}
T {holds trim against kickback} 1340 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2200 0 0 {name=CN model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2170 0 0 {name=l348 lab=tn}
C {lab_pin.sym} 0 2230 0 0 {name=l349 lab=vss}
C {capa.sym} 200 2200 0 0 {name=cw_xp value=1f}
C {lab_pin.sym} 200 2170 0 0 {name=l350 lab=xp}
C {lab_pin.sym} 200 2230 0 0 {name=l351 lab=vss}
C {capa.sym} 400 2200 0 0 {name=cw_xn value=1f}
C {lab_pin.sym} 400 2170 0 0 {name=l352 lab=xn}
C {lab_pin.sym} 400 2230 0 0 {name=l353 lab=vss}
C {capa.sym} 600 2200 0 0 {name=cw_sn value=2f}
C {lab_pin.sym} 600 2170 0 0 {name=l354 lab=sn}
C {lab_pin.sym} 600 2230 0 0 {name=l355 lab=vss}
C {capa.sym} 800 2200 0 0 {name=cw_sp value=2f}
C {lab_pin.sym} 800 2170 0 0 {name=l356 lab=sp}
C {lab_pin.sym} 800 2230 0 0 {name=l357 lab=vss}
C {capa.sym} 1000 2200 0 0 {name=cw_cs value=1f}
C {lab_pin.sym} 1000 2170 0 0 {name=l358 lab=cs}
C {lab_pin.sym} 1000 2230 0 0 {name=l359 lab=vss}
C {capa.sym} 1200 2200 0 0 {name=cw_ct value=1f}
C {lab_pin.sym} 1200 2170 0 0 {name=l360 lab=ct}
C {lab_pin.sym} 1200 2230 0 0 {name=l361 lab=vss}
C {capa.sym} 1400 2200 0 0 {name=cw_qp value=1f}
C {lab_pin.sym} 1400 2170 0 0 {name=l362 lab=qp}
C {lab_pin.sym} 1400 2230 0 0 {name=l363 lab=vss}
C {capa.sym} 0 2400 0 0 {name=cw_qn value=1f}
C {lab_pin.sym} 0 2370 0 0 {name=l364 lab=qn}
C {lab_pin.sym} 0 2430 0 0 {name=l365 lab=vss}
C {capa.sym} 200 2400 0 0 {name=cw_dp value=1f}
C {lab_pin.sym} 200 2370 0 0 {name=l366 lab=dp}
C {lab_pin.sym} 200 2430 0 0 {name=l367 lab=vss}
C {capa.sym} 400 2400 0 0 {name=cw_dn value=1f}
C {lab_pin.sym} 400 2370 0 0 {name=l368 lab=dn}
C {lab_pin.sym} 400 2430 0 0 {name=l369 lab=vss}
C {capa.sym} 600 2400 0 0 {name=cw_outp value=3f}
C {lab_pin.sym} 600 2370 0 0 {name=l370 lab=outp}
C {lab_pin.sym} 600 2430 0 0 {name=l371 lab=vss}
C {capa.sym} 800 2400 0 0 {name=cw_outn value=3f}
C {lab_pin.sym} 800 2370 0 0 {name=l372 lab=outn}
C {lab_pin.sym} 800 2430 0 0 {name=l373 lab=vss}
C {capa.sym} 1000 2400 0 0 {name=cw_tp value=2f}
C {lab_pin.sym} 1000 2370 0 0 {name=l374 lab=tp}
C {lab_pin.sym} 1000 2430 0 0 {name=l375 lab=vss}
C {capa.sym} 1200 2400 0 0 {name=cw_tn value=2f}
C {lab_pin.sym} 1200 2370 0 0 {name=l376 lab=tn}
C {lab_pin.sym} 1200 2430 0 0 {name=l377 lab=vss}
C {capa.sym} 1400 2400 0 0 {name=cw_ck value=3f}
C {lab_pin.sym} 1400 2370 0 0 {name=l378 lab=ck}
C {lab_pin.sym} 1400 2430 0 0 {name=l379 lab=vss}
C {capa.sym} 0 2600 0 0 {name=cw_ibias value=2f}
C {lab_pin.sym} 0 2570 0 0 {name=l380 lab=ibias}
C {lab_pin.sym} 0 2630 0 0 {name=l381 lab=vss}
C {capa.sym} 200 2600 0 0 {name=cw_cr value=1f}
C {lab_pin.sym} 200 2570 0 0 {name=l382 lab=cr}
C {lab_pin.sym} 200 2630 0 0 {name=l383 lab=vss}
