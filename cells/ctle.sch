v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1200 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -1200 -570 0 0 {name=p2 lab=inn}
C {ipin.sym} -1200 -540 0 0 {name=p3 lab=vcm}
C {opin.sym} -1200 -510 0 0 {name=p4 lab=outp}
C {opin.sym} -1200 -480 0 0 {name=p5 lab=outn}
C {ipin.sym} -1200 -450 0 0 {name=p6 lab=boost[1:0]}
C {ipin.sym} -1200 -420 0 0 {name=p7 lab=zero}
C {ipin.sym} -1200 -390 0 0 {name=p8 lab=ibias}
C {iopin.sym} -1200 -360 0 0 {name=p9 lab=vdd}
C {iopin.sym} -1200 -330 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -800 -200 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -820 -200 0 0 {name=l11 lab=zero}
C {lab_pin.sym} -780 -200 0 1 {name=l12 lab=vss}
C {lab_pin.sym} -780 -230 0 1 {name=l13 lab=zero_b}
C {lab_pin.sym} -780 -170 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -800 -320 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -820 -320 0 0 {name=l15 lab=zero}
C {lab_pin.sym} -780 -320 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} -780 -290 0 1 {name=l17 lab=zero_b}
C {lab_pin.sym} -780 -350 0 1 {name=l18 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -600 -200 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 -200 0 0 {name=l19 lab=zero_b}
C {lab_pin.sym} -580 -200 0 1 {name=l20 lab=vss}
C {lab_pin.sym} -580 -230 0 1 {name=l21 lab=zero_i}
C {lab_pin.sym} -580 -170 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -600 -320 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 -320 0 0 {name=l23 lab=zero_b}
C {lab_pin.sym} -580 -320 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} -580 -290 0 1 {name=l25 lab=zero_i}
C {lab_pin.sym} -580 -350 0 1 {name=l26 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -800 0 0 0 {name=M10 L=0.35 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -820 0 0 0 {name=l27 lab=zero_i}
C {lab_pin.sym} -780 0 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} -780 30 0 1 {name=l29 lab=gp}
C {lab_pin.sym} -780 -30 0 1 {name=l30 lab=inp}
T {lvt pmos carries the 1.2 v common mode} -820 -68 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -800 120 0 0 {name=M11 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -820 120 0 0 {name=l31 lab=zero_b}
C {lab_pin.sym} -780 120 0 1 {name=l32 lab=vss}
C {lab_pin.sym} -780 90 0 1 {name=l33 lab=gp}
C {lab_pin.sym} -780 150 0 1 {name=l34 lab=inp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -800 260 0 0 {name=M12 L=0.35 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -820 260 0 0 {name=l35 lab=zero_i}
C {lab_pin.sym} -780 260 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} -780 290 0 1 {name=l37 lab=gn}
C {lab_pin.sym} -780 230 0 1 {name=l38 lab=inn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -800 380 0 0 {name=M13 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -820 380 0 0 {name=l39 lab=zero_b}
C {lab_pin.sym} -780 380 0 1 {name=l40 lab=vss}
C {lab_pin.sym} -780 350 0 1 {name=l41 lab=gn}
C {lab_pin.sym} -780 410 0 1 {name=l42 lab=inn}
C {sky130_fd_pr/pfet_01v8.sym} -560 0 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 0 0 0 {name=l43 lab=zero_b}
C {lab_pin.sym} -540 0 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} -540 30 0 1 {name=l45 lab=gp}
C {lab_pin.sym} -540 -30 0 1 {name=l46 lab=vcm}
C {sky130_fd_pr/nfet_01v8.sym} -560 120 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 120 0 0 {name=l47 lab=zero_i}
C {lab_pin.sym} -540 120 0 1 {name=l48 lab=vss}
C {lab_pin.sym} -540 90 0 1 {name=l49 lab=gp}
C {lab_pin.sym} -540 150 0 1 {name=l50 lab=vcm}
C {sky130_fd_pr/pfet_01v8.sym} -560 260 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 260 0 0 {name=l51 lab=zero_b}
C {lab_pin.sym} -540 260 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} -540 290 0 1 {name=l53 lab=gn}
C {lab_pin.sym} -540 230 0 1 {name=l54 lab=vcm}
C {sky130_fd_pr/nfet_01v8.sym} -560 380 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 380 0 0 {name=l55 lab=zero_i}
C {lab_pin.sym} -540 380 0 1 {name=l56 lab=vss}
C {lab_pin.sym} -540 350 0 1 {name=l57 lab=gn}
C {lab_pin.sym} -540 410 0 1 {name=l58 lab=vcm}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=R1 W=5.73 L=9.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -330 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 0 -270 0 1 {name=l60 lab=outn}
C {lab_pin.sym} -20 -300 0 0 {name=l61 lab=vss}
T {load: output pole near 2 ghz with 5 slicers} -20 -368 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 -300 0 0 {name=R2 W=5.73 L=9.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -330 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 200 -270 0 1 {name=l63 lab=outp}
C {lab_pin.sym} 180 -300 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -150 0 0 {name=M1 L=0.15 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -150 0 0 {name=l65 lab=gp}
C {lab_pin.sym} 20 -150 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 20 -180 0 1 {name=l67 lab=outn}
C {lab_pin.sym} 20 -120 0 1 {name=l68 lab=sp}
T {lvt: source headroom for the tail at ss} -20 -218 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -150 0 0 {name=M2 L=0.15 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 -150 0 0 {name=l69 lab=gn}
C {lab_pin.sym} 220 -150 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 220 -180 0 1 {name=l71 lab=outp}
C {lab_pin.sym} 220 -120 0 1 {name=l72 lab=sn}
C {sky130_fd_pr/res_high_po.sym} 100 0 0 0 {name=R3 W=2.85 L=6.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -30 0 1 {name=l73 lab=sp}
C {lab_pin.sym} 100 30 0 1 {name=l74 lab=sn}
C {lab_pin.sym} 80 0 0 0 {name=l75 lab=vss}
T {dc gain near 0 db} 80 -68 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M3 L=0.5 W=2 nf=1 mult=40 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l76 lab=ibias}
C {lab_pin.sym} 20 200 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 20 170 0 1 {name=l78 lab=sp}
C {lab_pin.sym} 20 230 0 1 {name=l79 lab=vss}
T {x40 of the 20 ua reference} -20 132 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M4 L=0.5 W=2 nf=1 mult=40 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l80 lab=ibias}
C {lab_pin.sym} 220 200 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 220 170 0 1 {name=l82 lab=sn}
C {lab_pin.sym} 220 230 0 1 {name=l83 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 200 0 0 {name=M5 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 200 0 0 {name=l84 lab=ibias}
C {lab_pin.sym} -180 200 0 1 {name=l85 lab=vss}
C {lab_pin.sym} -180 170 0 1 {name=l86 lab=ibias}
C {lab_pin.sym} -180 230 0 1 {name=l87 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=C0 model=cap_mim_m3_1 W=14 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l88 lab=sp}
C {lab_pin.sym} 500 30 0 1 {name=l89 lab=sn}
T {boost code 0} 480 -68 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 600 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -820 600 0 0 {name=l90 lab=boost[0]}
C {lab_pin.sym} -780 600 0 1 {name=l91 lab=vss}
C {lab_pin.sym} -780 570 0 1 {name=l92 lab=b01_n}
C {lab_pin.sym} -780 630 0 1 {name=l93 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -800 720 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -820 720 0 0 {name=l94 lab=boost[1]}
C {lab_pin.sym} -780 720 0 1 {name=l95 lab=vss}
C {lab_pin.sym} -780 690 0 1 {name=l96 lab=b01_n}
C {lab_pin.sym} -780 750 0 1 {name=l97 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -600 600 0 0 {name=M32 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 600 0 0 {name=l98 lab=boost[0]}
C {lab_pin.sym} -580 600 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} -580 630 0 1 {name=l100 lab=b01_x}
C {lab_pin.sym} -580 570 0 1 {name=l101 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -600 720 0 0 {name=M33 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 720 0 0 {name=l102 lab=boost[1]}
C {lab_pin.sym} -580 720 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} -580 750 0 1 {name=l104 lab=b01_n}
C {lab_pin.sym} -580 690 0 1 {name=l105 lab=b01_x}
C {sky130_fd_pr/nfet_01v8.sym} -400 600 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -420 600 0 0 {name=l106 lab=b01_n}
C {lab_pin.sym} -380 600 0 1 {name=l107 lab=vss}
C {lab_pin.sym} -380 570 0 1 {name=l108 lab=boost_ge1}
C {lab_pin.sym} -380 630 0 1 {name=l109 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -400 720 0 0 {name=M35 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -420 720 0 0 {name=l110 lab=b01_n}
C {lab_pin.sym} -380 720 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} -380 750 0 1 {name=l112 lab=boost_ge1}
C {lab_pin.sym} -380 690 0 1 {name=l113 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -800 900 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -820 900 0 0 {name=l114 lab=boost[0]}
C {lab_pin.sym} -780 900 0 1 {name=l115 lab=vss}
C {lab_pin.sym} -780 870 0 1 {name=l116 lab=b3_n}
C {lab_pin.sym} -780 930 0 1 {name=l117 lab=b3_x}
C {sky130_fd_pr/nfet_01v8.sym} -800 1020 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -820 1020 0 0 {name=l118 lab=boost[1]}
C {lab_pin.sym} -780 1020 0 1 {name=l119 lab=vss}
C {lab_pin.sym} -780 990 0 1 {name=l120 lab=b3_x}
C {lab_pin.sym} -780 1050 0 1 {name=l121 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -600 900 0 0 {name=M42 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 900 0 0 {name=l122 lab=boost[0]}
C {lab_pin.sym} -580 900 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} -580 930 0 1 {name=l124 lab=b3_n}
C {lab_pin.sym} -580 870 0 1 {name=l125 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -600 1020 0 0 {name=M43 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 1020 0 0 {name=l126 lab=boost[1]}
C {lab_pin.sym} -580 1020 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} -580 1050 0 1 {name=l128 lab=b3_n}
C {lab_pin.sym} -580 990 0 1 {name=l129 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 900 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -420 900 0 0 {name=l130 lab=b3_n}
C {lab_pin.sym} -380 900 0 1 {name=l131 lab=vss}
C {lab_pin.sym} -380 870 0 1 {name=l132 lab=boost_eq3}
C {lab_pin.sym} -380 930 0 1 {name=l133 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -400 1020 0 0 {name=M45 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -420 1020 0 0 {name=l134 lab=b3_n}
C {lab_pin.sym} -380 1020 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} -380 1050 0 1 {name=l136 lab=boost_eq3}
C {lab_pin.sym} -380 990 0 1 {name=l137 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 250 0 0 {name=M52 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 250 0 0 {name=l138 lab=boost_ge1}
C {lab_pin.sym} 820 250 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 820 220 0 1 {name=l140 lab=cb1p}
C {lab_pin.sym} 820 280 0 1 {name=l141 lab=sp}
T {switch pairs at tt, 2 ron against 1/(2 pi f c) at 500 MHz:
C1 219 against 926 ohm, C2 139 against 392 ohm, C3 93 against 154 ohm,
so the code-3 branch turns resistive above about 830 MHz} 780 142 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 400 0 0 {name=C1 model=cap_mim_m3_1 W=14 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l142 lab=cb1p}
C {lab_pin.sym} 820 430 0 1 {name=l143 lab=cb1n}
C {sky130_fd_pr/nfet_01v8.sym} 800 550 0 0 {name=M53 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 550 0 0 {name=l144 lab=boost_ge1}
C {lab_pin.sym} 820 550 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 820 520 0 1 {name=l146 lab=cb1n}
C {lab_pin.sym} 820 580 0 1 {name=l147 lab=sn}
C {sky130_fd_pr/nfet_01v8.sym} 1100 250 0 0 {name=M54 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 250 0 0 {name=l148 lab=boost[1]}
C {lab_pin.sym} 1120 250 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 1120 220 0 1 {name=l150 lab=cb2p}
C {lab_pin.sym} 1120 280 0 1 {name=l151 lab=sp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 400 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1120 370 0 1 {name=l152 lab=cb2p}
C {lab_pin.sym} 1120 430 0 1 {name=l153 lab=cb2n}
C {sky130_fd_pr/nfet_01v8.sym} 1100 550 0 0 {name=M55 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 550 0 0 {name=l154 lab=boost[1]}
C {lab_pin.sym} 1120 550 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1120 520 0 1 {name=l156 lab=cb2n}
C {lab_pin.sym} 1120 580 0 1 {name=l157 lab=sn}
C {sky130_fd_pr/nfet_01v8.sym} 1400 250 0 0 {name=M56 L=0.15 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 250 0 0 {name=l158 lab=boost_eq3}
C {lab_pin.sym} 1420 250 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1420 220 0 1 {name=l160 lab=cb3p}
C {lab_pin.sym} 1420 280 0 1 {name=l161 lab=sp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 400 0 0 {name=C3 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l162 lab=cb3p}
C {lab_pin.sym} 1420 430 0 1 {name=l163 lab=cb3n}
C {sky130_fd_pr/nfet_01v8.sym} 1400 550 0 0 {name=M57 L=0.15 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 550 0 0 {name=l164 lab=boost_eq3}
C {lab_pin.sym} 1420 550 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 1420 520 0 1 {name=l166 lab=cb3n}
C {lab_pin.sym} 1420 580 0 1 {name=l167 lab=sn}
C {capa.sym} 1500 -300 0 0 {name=cw_outp value=20f}
C {lab_pin.sym} 1500 -330 0 1 {name=l168 lab=outp}
C {lab_pin.sym} 1500 -270 0 1 {name=l169 lab=vss}
C {capa.sym} 1600 -300 0 0 {name=cw_outn value=20f}
C {lab_pin.sym} 1600 -330 0 1 {name=l170 lab=outn}
C {lab_pin.sym} 1600 -270 0 1 {name=l171 lab=vss}
T {route to five slicers} 1450 -380 0 0 0.2 0.2 {}
C {capa.sym} 1500 -100 0 0 {name=cw_gp value=3f}
C {lab_pin.sym} 1500 -130 0 1 {name=l172 lab=gp}
C {lab_pin.sym} 1500 -70 0 1 {name=l173 lab=vss}
C {capa.sym} 1600 -100 0 0 {name=cw_gn value=3f}
C {lab_pin.sym} 1600 -130 0 1 {name=l174 lab=gn}
C {lab_pin.sym} 1600 -70 0 1 {name=l175 lab=vss}
C {capa.sym} 1500 100 0 0 {name=cw_sp value=5f}
C {lab_pin.sym} 1500 70 0 1 {name=l176 lab=sp}
C {lab_pin.sym} 1500 130 0 1 {name=l177 lab=vss}
C {capa.sym} 1600 100 0 0 {name=cw_sn value=5f}
C {lab_pin.sym} 1600 70 0 1 {name=l178 lab=sn}
C {lab_pin.sym} 1600 130 0 1 {name=l179 lab=vss}
C {capa.sym} 1700 100 0 0 {name=cw_ibias value=5f}
C {lab_pin.sym} 1700 70 0 1 {name=l180 lab=ibias}
C {lab_pin.sym} 1700 130 0 1 {name=l181 lab=vss}
