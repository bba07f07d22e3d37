v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 40 0 0 {name=p2 lab=inn}
C {opin.sym} -300 80 0 0 {name=p3 lab=out}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cp model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=ap}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=inp}
T {7 x 7 um: ac coupling, little swing lost} -20 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 0 0 0 {name=Rp L=120 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 1 {name=l3 lab=bp}
C {lab_pin.sym} 200 30 0 1 {name=l4 lab=ap}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=vss}
T {120 um: 60 mv droop per half cycle} 180 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN1p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l6 lab=bp}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=ap}
C {lab_pin.sym} 420 0 0 1 {name=l9 lab=vss}
T {held at its own trip point} 380 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP1p L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=bp}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=ap}
C {lab_pin.sym} 620 0 0 1 {name=l13 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN2p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l14 lab=cp}
C {lab_pin.sym} 820 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l16 lab=bp}
C {lab_pin.sym} 820 0 0 1 {name=l17 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MP2p L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1020 30 0 1 {name=l19 lab=cp}
C {lab_pin.sym} 980 0 0 0 {name=l20 lab=bp}
C {lab_pin.sym} 1020 0 0 1 {name=l21 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=Cn model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l22 lab=an}
C {lab_pin.sym} 1200 30 0 1 {name=l23 lab=inn}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 0 0 0 {name=Rn L=120 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -30 0 1 {name=l24 lab=bn}
C {lab_pin.sym} 1400 30 0 1 {name=l25 lab=an}
C {lab_pin.sym} 1380 0 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l27 lab=bn}
C {lab_pin.sym} 20 230 0 1 {name=l28 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l29 lab=an}
C {lab_pin.sym} 20 200 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MP1n L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 220 230 0 1 {name=l32 lab=bn}
C {lab_pin.sym} 180 200 0 0 {name=l33 lab=an}
C {lab_pin.sym} 220 200 0 1 {name=l34 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MN2n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l35 lab=cn}
C {lab_pin.sym} 420 230 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 380 200 0 0 {name=l37 lab=bn}
C {lab_pin.sym} 420 200 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MP2n L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 620 230 0 1 {name=l40 lab=cn}
C {lab_pin.sym} 580 200 0 0 {name=l41 lab=bn}
C {lab_pin.sym} 620 200 0 1 {name=l42 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MNxp L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l43 lab=cn}
C {lab_pin.sym} 820 230 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 780 200 0 0 {name=l45 lab=cp}
C {lab_pin.sym} 820 200 0 1 {name=l46 lab=vss}
T {l 0.3: weaker than stage 2} 780 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MPxp L=0.3 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1020 230 0 1 {name=l48 lab=cn}
C {lab_pin.sym} 980 200 0 0 {name=l49 lab=cp}
C {lab_pin.sym} 1020 200 0 1 {name=l50 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MNxn L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l51 lab=cp}
C {lab_pin.sym} 1220 230 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l53 lab=cn}
C {lab_pin.sym} 1220 200 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=MPxn L=0.3 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1420 230 0 1 {name=l56 lab=cp}
C {lab_pin.sym} 1380 200 0 0 {name=l57 lab=cn}
C {lab_pin.sym} 1420 200 0 1 {name=l58 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNop L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l59 lab=out}
C {lab_pin.sym} 20 430 0 1 {name=l60 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l61 lab=cn}
C {lab_pin.sym} 20 400 0 1 {name=l62 lab=vss}
T {1.5/3.6: 30f clock load} -20 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MPop L=0.15 W=3.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 220 430 0 1 {name=l64 lab=out}
C {lab_pin.sym} 180 400 0 0 {name=l65 lab=cn}
C {lab_pin.sym} 220 400 0 1 {name=l66 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MNod L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l67 lab=dum}
C {lab_pin.sym} 420 430 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 380 400 0 0 {name=l69 lab=cp}
C {lab_pin.sym} 420 400 0 1 {name=l70 lab=vss}
T {dummy: equal load on cp} 380 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MPod L=0.15 W=3.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 620 430 0 1 {name=l72 lab=dum}
C {lab_pin.sym} 580 400 0 0 {name=l73 lab=cp}
C {lab_pin.sym} 620 400 0 1 {name=l74 lab=vdd}
C {capa.sym} 800 400 0 0 {name=cw_ap value=2f}
C {lab_pin.sym} 800 370 0 0 {name=l75 lab=ap}
C {lab_pin.sym} 800 430 0 0 {name=l76 lab=vss}
C {capa.sym} 1000 400 0 0 {name=cw_an value=2f}
C {lab_pin.sym} 1000 370 0 0 {name=l77 lab=an}
C {lab_pin.sym} 1000 430 0 0 {name=l78 lab=vss}
C {capa.sym} 1200 400 0 0 {name=cw_bp value=2f}
C {lab_pin.sym} 1200 370 0 0 {name=l79 lab=bp}
C {lab_pin.sym} 1200 430 0 0 {name=l80 lab=vss}
C {capa.sym} 1400 400 0 0 {name=cw_bn value=2f}
C {lab_pin.sym} 1400 370 0 0 {name=l81 lab=bn}
C {lab_pin.sym} 1400 430 0 0 {name=l82 lab=vss}
C {capa.sym} 0 600 0 0 {name=cw_cp value=2f}
C {lab_pin.sym} 0 570 0 0 {name=l83 lab=cp}
C {lab_pin.sym} 0 630 0 0 {name=l84 lab=vss}
C {capa.sym} 200 600 0 0 {name=cw_cn value=2f}
C {lab_pin.sym} 200 570 0 0 {name=l85 lab=cn}
C {lab_pin.sym} 200 630 0 0 {name=l86 lab=vss}
C {capa.sym} 400 600 0 0 {name=cw_dum value=1f}
C {lab_pin.sym} 400 570 0 0 {name=l87 lab=dum}
C {lab_pin.sym} 400 630 0 0 {name=l88 lab=vss}
C {capa.sym} 600 600 0 0 {name=cw_out value=3f}
C {lab_pin.sym} 600 570 0 0 {name=l89 lab=out}
C {lab_pin.sym} 600 630 0 0 {name=l90 lab=vss}
