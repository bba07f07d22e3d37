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
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=Rt L=26 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=t}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {26 um: about 30 uA at tt, set by the input high level} -20 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNip L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l4 lab=yn}
C {lab_pin.sym} 220 30 0 1 {name=l5 lab=t}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 220 0 0 1 {name=l7 lab=vss}
T {4/0.15: driven by the selector's limiter, 0.55 to 0.65 V at every code and corner} 180 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNin L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l8 lab=yp}
C {lab_pin.sym} 420 30 0 1 {name=l9 lab=t}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 420 0 0 1 {name=l11 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 0 0 0 {name=Ryp L=15 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 600 30 0 1 {name=l13 lab=yp}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=vss}
T {15 um: 0.45 V swing, set by the tail and not by the tap} 580 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 0 0 0 {name=Ryn L=15 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 800 30 0 1 {name=l16 lab=yn}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=Cp model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l18 lab=ap}
C {lab_pin.sym} 1000 30 0 1 {name=l19 lab=yp}
T {5 x 5 um: coupling to the trip point} 980 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 0 0 0 {name=Rp L=120 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l20 lab=bp}
C {lab_pin.sym} 1200 30 0 1 {name=l21 lab=ap}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=vss}
T {120 um: holds ap at the trip point} 1180 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MN1p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l23 lab=bp}
C {lab_pin.sym} 1420 30 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1380 0 0 0 {name=l25 lab=ap}
C {lab_pin.sym} 1420 0 0 1 {name=l26 lab=vss}
T {self-biased, so the pair offset is blocked} 1380 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP1p L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 230 0 1 {name=l28 lab=bp}
C {lab_pin.sym} -20 200 0 0 {name=l29 lab=ap}
C {lab_pin.sym} 20 200 0 1 {name=l30 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN2p L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l31 lab=cp}
C {lab_pin.sym} 220 230 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 180 200 0 0 {name=l33 lab=bp}
C {lab_pin.sym} 220 200 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MP2p L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 420 230 0 1 {name=l36 lab=cp}
C {lab_pin.sym} 380 200 0 0 {name=l37 lab=bp}
C {lab_pin.sym} 420 200 0 1 {name=l38 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=Cn model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 1 {name=l39 lab=an}
C {lab_pin.sym} 600 230 0 1 {name=l40 lab=yn}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 200 0 0 {name=Rn L=120 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 170 0 1 {name=l41 lab=bn}
C {lab_pin.sym} 800 230 0 1 {name=l42 lab=an}
C {lab_pin.sym} 780 200 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MN1n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l44 lab=bn}
C {lab_pin.sym} 1020 230 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 980 200 0 0 {name=l46 lab=an}
C {lab_pin.sym} 1020 200 0 1 {name=l47 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MP1n L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 1220 230 0 1 {name=l49 lab=bn}
C {lab_pin.sym} 1180 200 0 0 {name=l50 lab=an}
C {lab_pin.sym} 1220 200 0 1 {name=l51 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MN2n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l52 lab=cn}
C {lab_pin.sym} 1420 230 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1380 200 0 0 {name=l54 lab=bn}
C {lab_pin.sym} 1420 200 0 1 {name=l55 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP2n L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l57 lab=cn}
C {lab_pin.sym} -20 400 0 0 {name=l58 lab=bn}
C {lab_pin.sym} 20 400 0 1 {name=l59 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MNxp L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l60 lab=cn}
C {lab_pin.sym} 220 430 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 180 400 0 0 {name=l62 lab=cp}
C {lab_pin.sym} 220 400 0 1 {name=l63 lab=vss}
T {l 0.3: weaker than stage 2} 180 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MPxp L=0.3 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 420 430 0 1 {name=l65 lab=cn}
C {lab_pin.sym} 380 400 0 0 {name=l66 lab=cp}
C {lab_pin.sym} 420 400 0 1 {name=l67 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MNxn L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l68 lab=cp}
C {lab_pin.sym} 620 430 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l70 lab=cn}
C {lab_pin.sym} 620 400 0 1 {name=l71 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MPxn L=0.3 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 820 430 0 1 {name=l73 lab=cp}
C {lab_pin.sym} 780 400 0 0 {name=l74 lab=cn}
C {lab_pin.sym} 820 400 0 1 {name=l75 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MNop L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l76 lab=out}
C {lab_pin.sym} 1020 430 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 980 400 0 0 {name=l78 lab=cn}
C {lab_pin.sym} 1020 400 0 1 {name=l79 lab=vss}
T {1.26/3.0: 160 ps rise into 30f at tt} 980 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MPop L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 1220 430 0 1 {name=l81 lab=out}
C {lab_pin.sym} 1180 400 0 0 {name=l82 lab=cn}
C {lab_pin.sym} 1220 400 0 1 {name=l83 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MNod L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 1420 430 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1380 400 0 0 {name=l86 lab=cp}
C {lab_pin.sym} 1420 400 0 1 {name=l87 lab=vss}
T {dummy: gate load on cp, no switching drain} 1380 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPod L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l90 lab=cp}
C {lab_pin.sym} 20 600 0 1 {name=l91 lab=vdd}
C {capa.sym} 200 600 0 0 {name=cw_t value=2f}
C {lab_pin.sym} 200 570 0 0 {name=l92 lab=t}
C {lab_pin.sym} 200 630 0 0 {name=l93 lab=vss}
C {capa.sym} 400 600 0 0 {name=cw_yp value=2f}
C {lab_pin.sym} 400 570 0 0 {name=l94 lab=yp}
C {lab_pin.sym} 400 630 0 0 {name=l95 lab=vss}
C {capa.sym} 600 600 0 0 {name=cw_yn value=2f}
C {lab_pin.sym} 600 570 0 0 {name=l96 lab=yn}
C {lab_pin.sym} 600 630 0 0 {name=l97 lab=vss}
C {capa.sym} 800 600 0 0 {name=cw_ap value=2f}
C {lab_pin.sym} 800 570 0 0 {name=l98 lab=ap}
C {lab_pin.sym} 800 630 0 0 {name=l99 lab=vss}
C {capa.sym} 1000 600 0 0 {name=cw_an value=2f}
C {lab_pin.sym} 1000 570 0 0 {name=l100 lab=an}
C {lab_pin.sym} 1000 630 0 0 {name=l101 lab=vss}
C {capa.sym} 1200 600 0 0 {name=cw_bp value=2f}
C {lab_pin.sym} 1200 570 0 0 {name=l102 lab=bp}
C {lab_pin.sym} 1200 630 0 0 {name=l103 lab=vss}
C {capa.sym} 1400 600 0 0 {name=cw_bn value=2f}
C {lab_pin.sym} 1400 570 0 0 {name=l104 lab=bn}
C {lab_pin.sym} 1400 630 0 0 {name=l105 lab=vss}
C {capa.sym} 0 800 0 0 {name=cw_cp value=2f}
C {lab_pin.sym} 0 770 0 0 {name=l106 lab=cp}
C {lab_pin.sym} 0 830 0 0 {name=l107 lab=vss}
C {capa.sym} 200 800 0 0 {name=cw_cn value=2f}
C {lab_pin.sym} 200 770 0 0 {name=l108 lab=cn}
C {lab_pin.sym} 200 830 0 0 {name=l109 lab=vss}
C {capa.sym} 400 800 0 0 {name=cw_out value=3f}
C {lab_pin.sym} 400 770 0 0 {name=l110 lab=out}
C {lab_pin.sym} 400 830 0 0 {name=l111 lab=vss}
