v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -400 0 0 {name=p1 lab=ibias_in}
C {opin.sym} -800 -370 0 0 {name=p2 lab=ibias_out[6:0]}
C {ipin.sym} -800 -340 0 0 {name=p3 lab=en}
C {iopin.sym} -800 -310 0 0 {name=p4 lab=vdd}
C {iopin.sym} -800 -280 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -300 0 0 0 {name=M1 L=2 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 0 0 0 {name=l6 lab=ibias_in}
C {lab_pin.sym} -280 0 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} -280 30 0 1 {name=l8 lab=ibias_in}
C {lab_pin.sym} -280 -30 0 1 {name=l9 lab=vdd}
T {2 um: under 1% error from 0.5 to 1.2 v out} -320 -68 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 200 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -520 200 0 0 {name=l10 lab=en}
C {lab_pin.sym} -480 200 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} -480 230 0 1 {name=l12 lab=en_b}
C {lab_pin.sym} -480 170 0 1 {name=l13 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -500 320 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -520 320 0 0 {name=l14 lab=en}
C {lab_pin.sym} -480 320 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -480 290 0 1 {name=l16 lab=en_b}
C {lab_pin.sym} -480 350 0 1 {name=l17 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -100 200 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 200 0 0 {name=l18 lab=en_b}
C {lab_pin.sym} -80 200 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} -80 230 0 1 {name=l20 lab=pbias}
C {lab_pin.sym} -80 170 0 1 {name=l21 lab=ibias_in}
C {sky130_fd_pr/nfet_01v8.sym} -100 320 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 320 0 0 {name=l22 lab=en}
C {lab_pin.sym} -80 320 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -80 290 0 1 {name=l24 lab=pbias}
C {lab_pin.sym} -80 350 0 1 {name=l25 lab=ibias_in}
C {sky130_fd_pr/pfet_01v8.sym} -300 -200 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -320 -200 0 0 {name=l26 lab=en}
C {lab_pin.sym} -280 -200 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} -280 -170 0 1 {name=l28 lab=pbias}
C {lab_pin.sym} -280 -230 0 1 {name=l29 lab=vdd}
T {en low: outputs off} -320 -268 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -200 0 0 {name=C1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -230 0 1 {name=l30 lab=pbias}
C {lab_pin.sym} 100 -170 0 1 {name=l31 lab=vdd}
T {holds pbias against output steps} 80 -268 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M10 L=2 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l32 lab=pbias}
C {lab_pin.sym} 320 0 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 320 30 0 1 {name=l34 lab=ibias_out[0]}
C {lab_pin.sym} 320 -30 0 1 {name=l35 lab=vdd}
C {capa.sym} 300 200 0 0 {name=cw_out0 value=10f}
C {lab_pin.sym} 300 170 0 1 {name=l36 lab=ibias_out[0]}
C {lab_pin.sym} 300 230 0 1 {name=l37 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M11 L=2 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l38 lab=pbias}
C {lab_pin.sym} 520 0 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 520 30 0 1 {name=l40 lab=ibias_out[1]}
C {lab_pin.sym} 520 -30 0 1 {name=l41 lab=vdd}
C {capa.sym} 500 200 0 0 {name=cw_out1 value=10f}
C {lab_pin.sym} 500 170 0 1 {name=l42 lab=ibias_out[1]}
C {lab_pin.sym} 500 230 0 1 {name=l43 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M12 L=2 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l44 lab=pbias}
C {lab_pin.sym} 720 0 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 720 30 0 1 {name=l46 lab=ibias_out[2]}
C {lab_pin.sym} 720 -30 0 1 {name=l47 lab=vdd}
C {capa.sym} 700 200 0 0 {name=cw_out2 value=10f}
C {lab_pin.sym} 700 170 0 1 {name=l48 lab=ibias_out[2]}
C {lab_pin.sym} 700 230 0 1 {name=l49 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M13 L=2 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l50 lab=pbias}
C {lab_pin.sym} 920 0 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 920 30 0 1 {name=l52 lab=ibias_out[3]}
C {lab_pin.sym} 920 -30 0 1 {name=l53 lab=vdd}
C {capa.sym} 900 200 0 0 {name=cw_out3 value=10f}
C {lab_pin.sym} 900 170 0 1 {name=l54 lab=ibias_out[3]}
C {lab_pin.sym} 900 230 0 1 {name=l55 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=M14 L=2 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 0 0 0 {name=l56 lab=pbias}
C {lab_pin.sym} 1120 0 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1120 30 0 1 {name=l58 lab=ibias_out[4]}
C {lab_pin.sym} 1120 -30 0 1 {name=l59 lab=vdd}
C {capa.sym} 1100 200 0 0 {name=cw_out4 value=10f}
C {lab_pin.sym} 1100 170 0 1 {name=l60 lab=ibias_out[4]}
C {lab_pin.sym} 1100 230 0 1 {name=l61 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=M15 L=2 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l62 lab=pbias}
C {lab_pin.sym} 1320 0 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1320 30 0 1 {name=l64 lab=ibias_out[5]}
C {lab_pin.sym} 1320 -30 0 1 {name=l65 lab=vdd}
C {capa.sym} 1300 200 0 0 {name=cw_out5 value=10f}
C {lab_pin.sym} 1300 170 0 1 {name=l66 lab=ibias_out[5]}
C {lab_pin.sym} 1300 230 0 1 {name=l67 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M16 L=2 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l68 lab=pbias}
C {lab_pin.sym} 1520 0 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1520 30 0 1 {name=l70 lab=ibias_out[6]}
C {lab_pin.sym} 1520 -30 0 1 {name=l71 lab=vdd}
C {capa.sym} 1500 200 0 0 {name=cw_out6 value=10f}
C {lab_pin.sym} 1500 170 0 1 {name=l72 lab=ibias_out[6]}
C {lab_pin.sym} 1500 230 0 1 {name=l73 lab=vss}
T {route to each consumer} 300 260 0 0 0.2 0.2 {}
C {capa.sym} 100 100 0 0 {name=cw_pbias value=10f}
C {lab_pin.sym} 100 70 0 1 {name=l74 lab=pbias}
C {lab_pin.sym} 100 130 0 1 {name=l75 lab=vss}
C {capa.sym} -100 100 0 0 {name=cw_ibias_in value=5f}
C {lab_pin.sym} -100 70 0 1 {name=l76 lab=ibias_in}
C {lab_pin.sym} -100 130 0 1 {name=l77 lab=vss}
