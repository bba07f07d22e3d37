v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=padp}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=padn}
C {opin.sym} -400 -340 0 0 {name=p3 lab=vcm}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=5.73 L=2.25 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 0 -30 0 1 {name=l6 lab=padp}
C {lab_pin.sym} 0 30 0 1 {name=l7 lab=vcm}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=vss}
T {4 x 5.73/2.25: 50 ohm with heads} -20 -68 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 160 0 0 {name=R2 W=5.73 L=2.25 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 0 130 0 1 {name=l9 lab=padn}
C {lab_pin.sym} 0 190 0 1 {name=l10 lab=vcm}
C {lab_pin.sym} -20 160 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/diode.sym} 300 0 0 0 {name=D1 model=diode_pw2nd_05v5_esd area=40 perim=26 spiceprefix=X}
C {lab_pin.sym} 300 30 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 300 -30 0 1 {name=l13 lab=padp}
T {40 um2 each} 280 -68 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 300 -120 0 0 {name=D2 model=diode_pd2nw_05v5_esd area=40 perim=26 spiceprefix=X}
C {lab_pin.sym} 300 -90 0 1 {name=l14 lab=padp}
C {lab_pin.sym} 300 -150 0 1 {name=l15 lab=vdd}
C {sky130_fd_pr/diode.sym} 300 160 0 0 {name=D3 model=diode_pw2nd_05v5_esd area=40 perim=26 spiceprefix=X}
C {lab_pin.sym} 300 190 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 300 130 0 1 {name=l17 lab=padn}
C {sky130_fd_pr/diode.sym} 300 280 0 0 {name=D4 model=diode_pd2nw_05v5_esd area=40 perim=26 spiceprefix=X}
C {lab_pin.sym} 300 310 0 1 {name=l18 lab=padn}
C {lab_pin.sym} 300 250 0 1 {name=l19 lab=vdd}
C {capa.sym} 500 0 0 0 {name=cw_padp value=96f}
C {lab_pin.sym} 500 -30 0 1 {name=l20 lab=padp}
C {lab_pin.sym} 500 30 0 1 {name=l21 lab=vss}
C {capa.sym} 500 160 0 0 {name=cw_padn value=96f}
C {lab_pin.sym} 500 130 0 1 {name=l22 lab=padn}
C {lab_pin.sym} 500 190 0 1 {name=l23 lab=vss}
T {pad plate and route, 200 ff per leg in total} 460 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 -120 0 0 {name=R3 W=0.69 L=35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -150 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 800 -90 0 1 {name=l25 lab=vcm}
C {lab_pin.sym} 780 -120 0 0 {name=l26 lab=vss}
T {3 equal units: 2/3 vdd, 35 ua} 780 -188 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R4 W=0.69 L=35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 1 {name=l27 lab=vcm}
C {lab_pin.sym} 800 30 0 1 {name=l28 lab=vcm_mid}
C {lab_pin.sym} 780 0 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 120 0 0 {name=R5 W=0.69 L=35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 90 0 1 {name=l30 lab=vcm_mid}
C {lab_pin.sym} 800 150 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 780 120 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 1050 -30 0 1 {name=l33 lab=vcm}
C {lab_pin.sym} 1050 30 0 1 {name=l34 lab=vss}
T {3.6 pf decoupling} 1030 -68 0 0 0.2 0.2 {}
C {capa.sym} 1250 0 0 0 {name=cw_vcm value=20f}
C {lab_pin.sym} 1250 -30 0 1 {name=l35 lab=vcm}
C {lab_pin.sym} 1250 30 0 1 {name=l36 lab=vss}
