v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -300 40 0 0 {name=p2 lab=rst}
C {opin.sym} -300 80 0 0 {name=p3 lab=q}
C {opin.sym} -300 120 0 0 {name=p4 lab=qb}
C {opin.sym} -300 160 0 0 {name=p5 lab=qh}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=x0}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=rst}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {tspc toggle, d = s3} -20 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=x0}
C {lab_pin.sym} 220 30 0 1 {name=l6 lab=x1}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=s3}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=x1}
C {lab_pin.sym} 420 30 0 1 {name=l10 lab=x}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=clk}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=x}
C {lab_pin.sym} 620 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=s3}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=x}
C {lab_pin.sym} 820 30 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=rst}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=vss}
T {rst: x low, release waits for a clk edge} 780 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MP3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1020 30 0 1 {name=l22 lab=y}
C {lab_pin.sym} 980 0 0 0 {name=l23 lab=clk}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=vdd}
T {precharge} 980 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 lab=y}
C {lab_pin.sym} 1220 30 0 1 {name=l26 lab=y1}
C {lab_pin.sym} 1180 0 0 0 {name=l27 lab=x}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=vss}
T {0.84 um stacks: fast y and s3 fall} 1180 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MN3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l29 lab=y1}
C {lab_pin.sym} 1420 30 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1380 0 0 0 {name=l31 lab=clk}
C {lab_pin.sym} 1420 0 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP5 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 20 230 0 1 {name=l34 lab=s3}
C {lab_pin.sym} -20 200 0 0 {name=l35 lab=y}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=vdd}
T {1.5 um: single pull-up on s3} -20 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l37 lab=s3}
C {lab_pin.sym} 220 230 0 1 {name=l38 lab=s2}
C {lab_pin.sym} 180 200 0 0 {name=l39 lab=clk}
C {lab_pin.sym} 220 200 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MN5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l41 lab=s2}
C {lab_pin.sym} 420 230 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 380 200 0 0 {name=l43 lab=y}
C {lab_pin.sym} 420 200 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l45 lab=s3}
C {lab_pin.sym} 620 230 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l47 lab=rst}
C {lab_pin.sym} 620 200 0 1 {name=l48 lab=vss}
T {rst: s3 and q low with clk stopped} 580 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MNqb L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l49 lab=qb}
C {lab_pin.sym} 820 230 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 780 200 0 0 {name=l51 lab=s3}
C {lab_pin.sym} 820 200 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MPqb L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1020 230 0 1 {name=l54 lab=qb}
C {lab_pin.sym} 980 200 0 0 {name=l55 lab=s3}
C {lab_pin.sym} 1020 200 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MNq L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l57 lab=q}
C {lab_pin.sym} 1220 230 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l59 lab=qb}
C {lab_pin.sym} 1220 200 0 1 {name=l60 lab=vss}
T {2.0/4.8: four demuxes and a div2} 1180 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=MPq L=0.15 W=4.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1420 230 0 1 {name=l62 lab=q}
C {lab_pin.sym} 1380 200 0 0 {name=l63 lab=qb}
C {lab_pin.sym} 1420 200 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l66 lab=xh}
C {lab_pin.sym} -20 400 0 0 {name=l67 lab=q}
C {lab_pin.sym} 20 400 0 1 {name=l68 lab=vdd}
T {falling-edge tspc for qh} -20 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l69 lab=xh}
C {lab_pin.sym} 220 430 0 1 {name=l70 lab=xh1}
C {lab_pin.sym} 180 400 0 0 {name=l71 lab=clk}
C {lab_pin.sym} 220 400 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MN8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l73 lab=xh1}
C {lab_pin.sym} 420 430 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 380 400 0 0 {name=l75 lab=q}
C {lab_pin.sym} 420 400 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MP7 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 620 430 0 1 {name=l78 lab=yh1}
C {lab_pin.sym} 580 400 0 0 {name=l79 lab=clk}
C {lab_pin.sym} 620 400 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MP8 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l81 lab=yh1}
C {lab_pin.sym} 820 430 0 1 {name=l82 lab=yh}
C {lab_pin.sym} 780 400 0 0 {name=l83 lab=xh}
C {lab_pin.sym} 820 400 0 1 {name=l84 lab=vdd}
T {1.26 um: stacked pmos} 780 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MN9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l85 lab=yh}
C {lab_pin.sym} 1020 430 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 980 400 0 0 {name=l87 lab=clk}
C {lab_pin.sym} 1020 400 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MP9 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1220 430 0 1 {name=l90 lab=zh1}
C {lab_pin.sym} 1180 400 0 0 {name=l91 lab=clk}
C {lab_pin.sym} 1220 400 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=MP10 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l93 lab=zh1}
C {lab_pin.sym} 1420 430 0 1 {name=l94 lab=zh}
C {lab_pin.sym} 1380 400 0 0 {name=l95 lab=yh}
C {lab_pin.sym} 1420 400 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l97 lab=zh}
C {lab_pin.sym} 20 630 0 1 {name=l98 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l99 lab=yh}
C {lab_pin.sym} 20 600 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MNqh L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l101 lab=qh}
C {lab_pin.sym} 220 630 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 180 600 0 0 {name=l103 lab=zh}
C {lab_pin.sym} 220 600 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MPqh L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 420 630 0 1 {name=l106 lab=qh}
C {lab_pin.sym} 380 600 0 0 {name=l107 lab=zh}
C {lab_pin.sym} 420 600 0 1 {name=l108 lab=vdd}
C {capa.sym} 600 600 0 0 {name=cw_x value=1f}
C {lab_pin.sym} 600 570 0 0 {name=l109 lab=x}
C {lab_pin.sym} 600 630 0 0 {name=l110 lab=vss}
C {capa.sym} 800 600 0 0 {name=cw_y value=1f}
C {lab_pin.sym} 800 570 0 0 {name=l111 lab=y}
C {lab_pin.sym} 800 630 0 0 {name=l112 lab=vss}
C {capa.sym} 1000 600 0 0 {name=cw_s3 value=1f}
C {lab_pin.sym} 1000 570 0 0 {name=l113 lab=s3}
C {lab_pin.sym} 1000 630 0 0 {name=l114 lab=vss}
C {capa.sym} 1200 600 0 0 {name=cw_xh value=1f}
C {lab_pin.sym} 1200 570 0 0 {name=l115 lab=xh}
C {lab_pin.sym} 1200 630 0 0 {name=l116 lab=vss}
C {capa.sym} 1400 600 0 0 {name=cw_yh value=1f}
C {lab_pin.sym} 1400 570 0 0 {name=l117 lab=yh}
C {lab_pin.sym} 1400 630 0 0 {name=l118 lab=vss}
C {capa.sym} 0 800 0 0 {name=cw_zh value=1f}
C {lab_pin.sym} 0 770 0 0 {name=l119 lab=zh}
C {lab_pin.sym} 0 830 0 0 {name=l120 lab=vss}
C {capa.sym} 200 800 0 0 {name=cw_clk value=3f}
C {lab_pin.sym} 200 770 0 0 {name=l121 lab=clk}
C {lab_pin.sym} 200 830 0 0 {name=l122 lab=vss}
C {capa.sym} 400 800 0 0 {name=cw_q value=3f}
C {lab_pin.sym} 400 770 0 0 {name=l123 lab=q}
C {lab_pin.sym} 400 830 0 0 {name=l124 lab=vss}
C {capa.sym} 600 800 0 0 {name=cw_qb value=2f}
C {lab_pin.sym} 600 770 0 0 {name=l125 lab=qb}
C {lab_pin.sym} 600 830 0 0 {name=l126 lab=vss}
C {capa.sym} 800 800 0 0 {name=cw_qh value=3f}
C {lab_pin.sym} 800 770 0 0 {name=l127 lab=qh}
C {lab_pin.sym} 800 830 0 0 {name=l128 lab=vss}
