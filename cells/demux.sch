v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=d}
C {ipin.sym} -300 40 0 0 {name=p2 lab=clk}
C {ipin.sym} -300 80 0 0 {name=p3 lab=div}
C {opin.sym} -300 120 0 0 {name=p4 lab=q0}
C {opin.sym} -300 160 0 0 {name=p5 lab=q1}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNckn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=clkn}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPckn L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 220 30 0 1 {name=l6 lab=clkn}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNckp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=clkp}
C {lab_pin.sym} 420 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=clkn}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPckp L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 620 30 0 1 {name=l14 lab=clkp}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=clkn}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNGrm L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=rm1}
C {lab_pin.sym} 820 30 0 1 {name=l18 lab=div}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=clkp}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=vss}
T {retiming flop: static, so a late div edge resolves} 780 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPGrm L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 lab=div}
C {lab_pin.sym} 1020 30 0 1 {name=l22 lab=rm1}
C {lab_pin.sym} 980 0 0 0 {name=l23 lab=clkn}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNrm L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 lab=rm2}
C {lab_pin.sym} 1220 30 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l27 lab=rm1}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MPrm L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1420 30 0 1 {name=l30 lab=rm2}
C {lab_pin.sym} 1380 0 0 0 {name=l31 lab=rm1}
C {lab_pin.sym} 1420 0 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPTrfm L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 20 230 0 1 {name=l34 lab=rfm_p}
C {lab_pin.sym} -20 200 0 0 {name=l35 lab=rm2}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=vdd}
T {minimum keeper} -20 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MPErfm L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l37 lab=rfm_p}
C {lab_pin.sym} 220 230 0 1 {name=l38 lab=rm1}
C {lab_pin.sym} 180 200 0 0 {name=l39 lab=clkp}
C {lab_pin.sym} 220 200 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MNErfm L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l41 lab=rm1}
C {lab_pin.sym} 420 230 0 1 {name=l42 lab=rfm_n}
C {lab_pin.sym} 380 200 0 0 {name=l43 lab=clkn}
C {lab_pin.sym} 420 200 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MNTrfm L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l45 lab=rfm_n}
C {lab_pin.sym} 620 230 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l47 lab=rm2}
C {lab_pin.sym} 620 200 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MNGrs L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l49 lab=rs1}
C {lab_pin.sym} 820 230 0 1 {name=l50 lab=rm2}
C {lab_pin.sym} 780 200 0 0 {name=l51 lab=clkn}
C {lab_pin.sym} 820 200 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MPGrs L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l53 lab=rm2}
C {lab_pin.sym} 1020 230 0 1 {name=l54 lab=rs1}
C {lab_pin.sym} 980 200 0 0 {name=l55 lab=clkp}
C {lab_pin.sym} 1020 200 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MNrs L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l57 lab=rs2}
C {lab_pin.sym} 1220 230 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l59 lab=rs1}
C {lab_pin.sym} 1220 200 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=MPrs L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1420 230 0 1 {name=l62 lab=rs2}
C {lab_pin.sym} 1380 200 0 0 {name=l63 lab=rs1}
C {lab_pin.sym} 1420 200 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPTrfs L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l66 lab=rfs_p}
C {lab_pin.sym} -20 400 0 0 {name=l67 lab=rs2}
C {lab_pin.sym} 20 400 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MPErfs L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l69 lab=rfs_p}
C {lab_pin.sym} 220 430 0 1 {name=l70 lab=rs1}
C {lab_pin.sym} 180 400 0 0 {name=l71 lab=clkn}
C {lab_pin.sym} 220 400 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MNErfs L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l73 lab=rs1}
C {lab_pin.sym} 420 430 0 1 {name=l74 lab=rfs_n}
C {lab_pin.sym} 380 400 0 0 {name=l75 lab=clkp}
C {lab_pin.sym} 420 400 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MNTrfs L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l77 lab=rfs_n}
C {lab_pin.sym} 620 430 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l79 lab=rs2}
C {lab_pin.sym} 620 400 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MNro L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l81 lab=rclk}
C {lab_pin.sym} 820 430 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 780 400 0 0 {name=l83 lab=rs1}
C {lab_pin.sym} 820 400 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MPro L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1020 430 0 1 {name=l86 lab=rclk}
C {lab_pin.sym} 980 400 0 0 {name=l87 lab=rs1}
C {lab_pin.sym} 1020 400 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MNrn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l89 lab=rclkn}
C {lab_pin.sym} 1220 430 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l91 lab=rclk}
C {lab_pin.sym} 1220 400 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=MPrn L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1420 430 0 1 {name=l94 lab=rclkn}
C {lab_pin.sym} 1380 400 0 0 {name=l95 lab=rclk}
C {lab_pin.sym} 1420 400 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNrp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l97 lab=rclkp}
C {lab_pin.sym} 20 630 0 1 {name=l98 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l99 lab=rclkn}
C {lab_pin.sym} 20 600 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MPrp L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 220 630 0 1 {name=l102 lab=rclkp}
C {lab_pin.sym} 180 600 0 0 {name=l103 lab=rclkn}
C {lab_pin.sym} 220 600 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MNGam L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l105 lab=am1}
C {lab_pin.sym} 420 630 0 1 {name=l106 lab=d}
C {lab_pin.sym} 380 600 0 0 {name=l107 lab=rclkn}
C {lab_pin.sym} 420 600 0 1 {name=l108 lab=vss}
T {q1 flop, rising rclk} 380 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MPGam L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l109 lab=d}
C {lab_pin.sym} 620 630 0 1 {name=l110 lab=am1}
C {lab_pin.sym} 580 600 0 0 {name=l111 lab=rclkp}
C {lab_pin.sym} 620 600 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MNam L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l113 lab=am2}
C {lab_pin.sym} 820 630 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 780 600 0 0 {name=l115 lab=am1}
C {lab_pin.sym} 820 600 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MPam L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 1020 630 0 1 {name=l118 lab=am2}
C {lab_pin.sym} 980 600 0 0 {name=l119 lab=am1}
C {lab_pin.sym} 1020 600 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MPTafm L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1220 630 0 1 {name=l122 lab=afm_p}
C {lab_pin.sym} 1180 600 0 0 {name=l123 lab=am2}
C {lab_pin.sym} 1220 600 0 1 {name=l124 lab=vdd}
T {minimum keeper} 1180 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=MPEafm L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l125 lab=afm_p}
C {lab_pin.sym} 1420 630 0 1 {name=l126 lab=am1}
C {lab_pin.sym} 1380 600 0 0 {name=l127 lab=rclkn}
C {lab_pin.sym} 1420 600 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNEafm L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l129 lab=am1}
C {lab_pin.sym} 20 830 0 1 {name=l130 lab=afm_n}
C {lab_pin.sym} -20 800 0 0 {name=l131 lab=rclkp}
C {lab_pin.sym} 20 800 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MNTafm L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l133 lab=afm_n}
C {lab_pin.sym} 220 830 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 180 800 0 0 {name=l135 lab=am2}
C {lab_pin.sym} 220 800 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MNGas L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l137 lab=as1}
C {lab_pin.sym} 420 830 0 1 {name=l138 lab=am2}
C {lab_pin.sym} 380 800 0 0 {name=l139 lab=rclkp}
C {lab_pin.sym} 420 800 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MPGas L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l141 lab=am2}
C {lab_pin.sym} 620 830 0 1 {name=l142 lab=as1}
C {lab_pin.sym} 580 800 0 0 {name=l143 lab=rclkn}
C {lab_pin.sym} 620 800 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MNas L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l145 lab=as2}
C {lab_pin.sym} 820 830 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 780 800 0 0 {name=l147 lab=as1}
C {lab_pin.sym} 820 800 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=MPas L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 1020 830 0 1 {name=l150 lab=as2}
C {lab_pin.sym} 980 800 0 0 {name=l151 lab=as1}
C {lab_pin.sym} 1020 800 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=MPTafs L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 1220 830 0 1 {name=l154 lab=afs_p}
C {lab_pin.sym} 1180 800 0 0 {name=l155 lab=as2}
C {lab_pin.sym} 1220 800 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 800 0 0 {name=MPEafs L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l157 lab=afs_p}
C {lab_pin.sym} 1420 830 0 1 {name=l158 lab=as1}
C {lab_pin.sym} 1380 800 0 0 {name=l159 lab=rclkp}
C {lab_pin.sym} 1420 800 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNEafs L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l161 lab=as1}
C {lab_pin.sym} 20 1030 0 1 {name=l162 lab=afs_n}
C {lab_pin.sym} -20 1000 0 0 {name=l163 lab=rclkn}
C {lab_pin.sym} 20 1000 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MNTafs L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l165 lab=afs_n}
C {lab_pin.sym} 220 1030 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 180 1000 0 0 {name=l167 lab=as2}
C {lab_pin.sym} 220 1000 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MNao L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l169 lab=q1}
C {lab_pin.sym} 420 1030 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 380 1000 0 0 {name=l171 lab=as1}
C {lab_pin.sym} 420 1000 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MPao L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 620 1030 0 1 {name=l174 lab=q1}
C {lab_pin.sym} 580 1000 0 0 {name=l175 lab=as1}
C {lab_pin.sym} 620 1000 0 1 {name=l176 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MNGbm L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l177 lab=bm1}
C {lab_pin.sym} 820 1030 0 1 {name=l178 lab=d}
C {lab_pin.sym} 780 1000 0 0 {name=l179 lab=rclkp}
C {lab_pin.sym} 820 1000 0 1 {name=l180 lab=vss}
T {q0 flop, falling rclk} 780 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1000 0 0 {name=MPGbm L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l181 lab=d}
C {lab_pin.sym} 1020 1030 0 1 {name=l182 lab=bm1}
C {lab_pin.sym} 980 1000 0 0 {name=l183 lab=rclkn}
C {lab_pin.sym} 1020 1000 0 1 {name=l184 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MNbm L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l185 lab=bm2}
C {lab_pin.sym} 1220 1030 0 1 {name=l186 lab=vss}
C {lab_pin.sym} 1180 1000 0 0 {name=l187 lab=bm1}
C {lab_pin.sym} 1220 1000 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1000 0 0 {name=MPbm L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 970 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 1420 1030 0 1 {name=l190 lab=bm2}
C {lab_pin.sym} 1380 1000 0 0 {name=l191 lab=bm1}
C {lab_pin.sym} 1420 1000 0 1 {name=l192 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPTbfm L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 20 1230 0 1 {name=l194 lab=bfm_p}
C {lab_pin.sym} -20 1200 0 0 {name=l195 lab=bm2}
C {lab_pin.sym} 20 1200 0 1 {name=l196 lab=vdd}
T {minimum keeper} -20 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=MPEbfm L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l197 lab=bfm_p}
C {lab_pin.sym} 220 1230 0 1 {name=l198 lab=bm1}
C {lab_pin.sym} 180 1200 0 0 {name=l199 lab=rclkp}
C {lab_pin.sym} 220 1200 0 1 {name=l200 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MNEbfm L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l201 lab=bm1}
C {lab_pin.sym} 420 1230 0 1 {name=l202 lab=bfm_n}
C {lab_pin.sym} 380 1200 0 0 {name=l203 lab=rclkn}
C {lab_pin.sym} 420 1200 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MNTbfm L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l205 lab=bfm_n}
C {lab_pin.sym} 620 1230 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 580 1200 0 0 {name=l207 lab=bm2}
C {lab_pin.sym} 620 1200 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MNGbs L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l209 lab=bs1}
C {lab_pin.sym} 820 1230 0 1 {name=l210 lab=bm2}
C {lab_pin.sym} 780 1200 0 0 {name=l211 lab=rclkn}
C {lab_pin.sym} 820 1200 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=MPGbs L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l213 lab=bm2}
C {lab_pin.sym} 1020 1230 0 1 {name=l214 lab=bs1}
C {lab_pin.sym} 980 1200 0 0 {name=l215 lab=rclkp}
C {lab_pin.sym} 1020 1200 0 1 {name=l216 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MNbs L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l217 lab=bs2}
C {lab_pin.sym} 1220 1230 0 1 {name=l218 lab=vss}
C {lab_pin.sym} 1180 1200 0 0 {name=l219 lab=bs1}
C {lab_pin.sym} 1220 1200 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1200 0 0 {name=MPbs L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 1420 1230 0 1 {name=l222 lab=bs2}
C {lab_pin.sym} 1380 1200 0 0 {name=l223 lab=bs1}
C {lab_pin.sym} 1420 1200 0 1 {name=l224 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MPTbfs L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 20 1430 0 1 {name=l226 lab=bfs_p}
C {lab_pin.sym} -20 1400 0 0 {name=l227 lab=bs2}
C {lab_pin.sym} 20 1400 0 1 {name=l228 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=MPEbfs L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l229 lab=bfs_p}
C {lab_pin.sym} 220 1430 0 1 {name=l230 lab=bs1}
C {lab_pin.sym} 180 1400 0 0 {name=l231 lab=rclkn}
C {lab_pin.sym} 220 1400 0 1 {name=l232 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=MNEbfs L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l233 lab=bs1}
C {lab_pin.sym} 420 1430 0 1 {name=l234 lab=bfs_n}
C {lab_pin.sym} 380 1400 0 0 {name=l235 lab=rclkp}
C {lab_pin.sym} 420 1400 0 1 {name=l236 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1400 0 0 {name=MNTbfs L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l237 lab=bfs_n}
C {lab_pin.sym} 620 1430 0 1 {name=l238 lab=vss}
C {lab_pin.sym} 580 1400 0 0 {name=l239 lab=bs2}
C {lab_pin.sym} 620 1400 0 1 {name=l240 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1400 0 0 {name=MNbo L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=l241 lab=q0}
C {lab_pin.sym} 820 1430 0 1 {name=l242 lab=vss}
C {lab_pin.sym} 780 1400 0 0 {name=l243 lab=cs1}
C {lab_pin.sym} 820 1400 0 1 {name=l244 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1400 0 0 {name=MPbo L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 1020 1430 0 1 {name=l246 lab=q0}
C {lab_pin.sym} 980 1400 0 0 {name=l247 lab=cs1}
C {lab_pin.sym} 1020 1400 0 1 {name=l248 lab=vdd}
C {capa.sym} 1200 1400 0 0 {name=cw_rm1 value=0.5f}
C {lab_pin.sym} 1200 1370 0 0 {name=l249 lab=rm1}
C {lab_pin.sym} 1200 1430 0 0 {name=l250 lab=vss}
C {capa.sym} 1400 1400 0 0 {name=cw_rm2 value=0.5f}
C {lab_pin.sym} 1400 1370 0 0 {name=l251 lab=rm2}
C {lab_pin.sym} 1400 1430 0 0 {name=l252 lab=vss}
C {capa.sym} 0 1600 0 0 {name=cw_rs1 value=0.5f}
C {lab_pin.sym} 0 1570 0 0 {name=l253 lab=rs1}
C {lab_pin.sym} 0 1630 0 0 {name=l254 lab=vss}
C {capa.sym} 200 1600 0 0 {name=cw_rs2 value=0.5f}
C {lab_pin.sym} 200 1570 0 0 {name=l255 lab=rs2}
C {lab_pin.sym} 200 1630 0 0 {name=l256 lab=vss}
C {capa.sym} 400 1600 0 0 {name=cw_am1 value=0.5f}
C {lab_pin.sym} 400 1570 0 0 {name=l257 lab=am1}
C {lab_pin.sym} 400 1630 0 0 {name=l258 lab=vss}
C {capa.sym} 600 1600 0 0 {name=cw_am2 value=0.5f}
C {lab_pin.sym} 600 1570 0 0 {name=l259 lab=am2}
C {lab_pin.sym} 600 1630 0 0 {name=l260 lab=vss}
C {capa.sym} 800 1600 0 0 {name=cw_as1 value=0.5f}
C {lab_pin.sym} 800 1570 0 0 {name=l261 lab=as1}
C {lab_pin.sym} 800 1630 0 0 {name=l262 lab=vss}
C {capa.sym} 1000 1600 0 0 {name=cw_as2 value=0.5f}
C {lab_pin.sym} 1000 1570 0 0 {name=l263 lab=as2}
C {lab_pin.sym} 1000 1630 0 0 {name=l264 lab=vss}
C {capa.sym} 1200 1600 0 0 {name=cw_bm1 value=0.5f}
C {lab_pin.sym} 1200 1570 0 0 {name=l265 lab=bm1}
C {lab_pin.sym} 1200 1630 0 0 {name=l266 lab=vss}
C {capa.sym} 1400 1600 0 0 {name=cw_bm2 value=0.5f}
C {lab_pin.sym} 1400 1570 0 0 {name=l267 lab=bm2}
C {lab_pin.sym} 1400 1630 0 0 {name=l268 lab=vss}
C {capa.sym} 0 1800 0 0 {name=cw_bs1 value=0.5f}
C {lab_pin.sym} 0 1770 0 0 {name=l269 lab=bs1}
C {lab_pin.sym} 0 1830 0 0 {name=l270 lab=vss}
C {capa.sym} 200 1800 0 0 {name=cw_bs2 value=0.5f}
C {lab_pin.sym} 200 1770 0 0 {name=l271 lab=bs2}
C {lab_pin.sym} 200 1830 0 0 {name=l272 lab=vss}
C {capa.sym} 400 1800 0 0 {name=cw_clkn value=1f}
C {lab_pin.sym} 400 1770 0 0 {name=l273 lab=clkn}
C {lab_pin.sym} 400 1830 0 0 {name=l274 lab=vss}
C {capa.sym} 600 1800 0 0 {name=cw_clkp value=2f}
C {lab_pin.sym} 600 1770 0 0 {name=l275 lab=clkp}
C {lab_pin.sym} 600 1830 0 0 {name=l276 lab=vss}
C {capa.sym} 800 1800 0 0 {name=cw_rclk value=1f}
C {lab_pin.sym} 800 1770 0 0 {name=l277 lab=rclk}
C {lab_pin.sym} 800 1830 0 0 {name=l278 lab=vss}
C {capa.sym} 1000 1800 0 0 {name=cw_rclkn value=1f}
C {lab_pin.sym} 1000 1770 0 0 {name=l279 lab=rclkn}
C {lab_pin.sym} 1000 1830 0 0 {name=l280 lab=vss}
C {capa.sym} 1200 1800 0 0 {name=cw_rclkp value=2f}
C {lab_pin.sym} 1200 1770 0 0 {name=l281 lab=rclkp}
C {lab_pin.sym} 1200 1830 0 0 {name=l282 lab=vss}
C {capa.sym} 1400 1800 0 0 {name=cw_d value=2f}
C {lab_pin.sym} 1400 1770 0 0 {name=l283 lab=d}
C {lab_pin.sym} 1400 1830 0 0 {name=l284 lab=vss}
C {capa.sym} 0 2000 0 0 {name=cw_div value=2f}
C {lab_pin.sym} 0 1970 0 0 {name=l285 lab=div}
C {lab_pin.sym} 0 2030 0 0 {name=l286 lab=vss}
C {capa.sym} 200 2000 0 0 {name=cw_q0 value=2f}
C {lab_pin.sym} 200 1970 0 0 {name=l287 lab=q0}
C {lab_pin.sym} 200 2030 0 0 {name=l288 lab=vss}
C {capa.sym} 400 2000 0 0 {name=cw_q1 value=2f}
C {lab_pin.sym} 400 1970 0 0 {name=l289 lab=q1}
C {lab_pin.sym} 400 2030 0 0 {name=l290 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=MPLi L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 20 2230 0 1 {name=l292 lab=cl_p}
C {lab_pin.sym} -20 2200 0 0 {name=l293 lab=bs2}
C {lab_pin.sym} 20 2200 0 1 {name=l294 lab=vdd}
T {q0 latch, open while rclk is high on the q1 slave's clock phases, so both outputs leave together} 1200 2170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2200 0 0 {name=MPLc L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2170 0 1 {name=l295 lab=cl_p}
C {lab_pin.sym} 220 2230 0 1 {name=l296 lab=cs1}
C {lab_pin.sym} 180 2200 0 0 {name=l297 lab=rclkn}
C {lab_pin.sym} 220 2200 0 1 {name=l298 lab=vdd}
T {p pair 0.84 as the slave's p gate} 1200 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2200 0 0 {name=MNLc L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2170 0 1 {name=l299 lab=cs1}
C {lab_pin.sym} 420 2230 0 1 {name=l300 lab=cl_n}
C {lab_pin.sym} 380 2200 0 0 {name=l301 lab=rclkp}
C {lab_pin.sym} 420 2200 0 1 {name=l302 lab=vss}
T {n pair 0.84, twice the slave's n gate, because two in series pull cs1 down} 1200 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2200 0 0 {name=MNLi L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2170 0 1 {name=l303 lab=cl_n}
C {lab_pin.sym} 620 2230 0 1 {name=l304 lab=vss}
C {lab_pin.sym} 580 2200 0 0 {name=l305 lab=bs2}
C {lab_pin.sym} 620 2200 0 1 {name=l306 lab=vss}
T {shuts on the edge that opens the q0 flop's slave, a gate and an inverter ahead of its next bit} 1200 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2200 0 0 {name=MNcs L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2170 0 1 {name=l307 lab=cs2}
C {lab_pin.sym} 820 2230 0 1 {name=l308 lab=vss}
C {lab_pin.sym} 780 2200 0 0 {name=l309 lab=cs1}
C {lab_pin.sym} 820 2200 0 1 {name=l310 lab=vss}
T {keeper drive, as in the flops} 780 2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2200 0 0 {name=MPcs L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2170 0 1 {name=l311 lab=vdd}
C {lab_pin.sym} 1020 2230 0 1 {name=l312 lab=cs2}
C {lab_pin.sym} 980 2200 0 0 {name=l313 lab=cs1}
C {lab_pin.sym} 1020 2200 0 1 {name=l314 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MPTcf L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l315 lab=vdd}
C {lab_pin.sym} 20 2430 0 1 {name=l316 lab=cf_p}
C {lab_pin.sym} -20 2400 0 0 {name=l317 lab=cs2}
C {lab_pin.sym} 20 2400 0 1 {name=l318 lab=vdd}
T {minimum keeper} -20 2445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2400 0 0 {name=MPEcf L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2370 0 1 {name=l319 lab=cf_p}
C {lab_pin.sym} 220 2430 0 1 {name=l320 lab=cs1}
C {lab_pin.sym} 180 2400 0 0 {name=l321 lab=rclkp}
C {lab_pin.sym} 220 2400 0 1 {name=l322 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 2400 0 0 {name=MNEcf L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2370 0 1 {name=l323 lab=cs1}
C {lab_pin.sym} 420 2430 0 1 {name=l324 lab=cf_n}
C {lab_pin.sym} 380 2400 0 0 {name=l325 lab=rclkn}
C {lab_pin.sym} 420 2400 0 1 {name=l326 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 2400 0 0 {name=MNTcf L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2370 0 1 {name=l327 lab=cf_n}
C {lab_pin.sym} 620 2430 0 1 {name=l328 lab=vss}
C {lab_pin.sym} 580 2400 0 0 {name=l329 lab=cs2}
C {lab_pin.sym} 620 2400 0 1 {name=l330 lab=vss}
C {capa.sym} 800 2400 0 0 {name=cw_cs1 value=0.5f}
C {lab_pin.sym} 800 2370 0 0 {name=l331 lab=cs1}
C {lab_pin.sym} 800 2430 0 0 {name=l332 lab=vss}
C {capa.sym} 1000 2400 0 0 {name=cw_cs2 value=0.5f}
C {lab_pin.sym} 1000 2370 0 0 {name=l333 lab=cs2}
C {lab_pin.sym} 1000 2430 0 0 {name=l334 lab=vss}
