ctle zero mode: residual at the output with 800 mVppd PRBS7 on the pads
.include corner.spice
.include cells.spice
.include bench/tx.spice
* boost code 3, the largest high-frequency gain
.param swing=0.4 b0=1 b1=1 zmode=1

vterm vdd_term 0 {vdd}
vctle vdd_ctle 0 {vdd}
vbias vdd_bias 0 {vdd}
iib vdd_bias ibias {20u*bias_scale}

* prbs7 (x^7 + x^6 + 1), one period repeated, 60 ps edges, +-400 mV open circuit per leg
vtxcm txcm 0 {2*vdd/3}
vdrvp drvp txcm pwl(
+ 0n {-swing} 0.06n {swing} 7n {swing} 7.06n {-swing} 13n {-swing} 13.06n {swing}
+ 14n {swing} 14.06n {-swing} 19n {-swing} 19.06n {swing} 21n {swing} 21.06n {-swing}
+ 25n {-swing} 25.06n {swing} 26n {swing} 26.06n {-swing} 27n {-swing} 27.06n {swing}
+ 28n {swing} 28.06n {-swing} 31n {-swing} 31.06n {swing} 35n {swing} 35.06n {-swing}
+ 37n {-swing} 37.06n {swing} 38n {swing} 38.06n {-swing} 41n {-swing} 41.06n {swing}
+ 42n {swing} 42.06n {-swing} 43n {-swing} 43.06n {swing} 45n {swing} 45.06n {-swing}
+ 47n {-swing} 47.06n {swing} 50n {swing} 50.06n {-swing} 51n {-swing} 51.06n {swing}
+ 52n {swing} 52.06n {-swing} 53n {-swing} 53.06n {swing} 54n {swing} 54.06n {-swing}
+ 56n {-swing} 56.06n {swing} 61n {swing} 61.06n {-swing} 62n {-swing} 62.06n {swing}
+ 63n {swing} 63.06n {-swing} 67n {-swing} 67.06n {swing} 70n {swing} 70.06n {-swing}
+ 73n {-swing} 73.06n {swing} 74n {swing} 74.06n {-swing} 76n {-swing} 76.06n {swing}
+ 77n {swing} 77.06n {-swing} 79n {-swing} 79.06n {swing} 81n {swing} 81.06n {-swing}
+ 82n {-swing} 82.06n {swing} 84n {swing} 84.06n {-swing} 85n {-swing} 85.06n {swing}
+ 86n {swing} 86.06n {-swing} 87n {-swing} 87.06n {swing} 89n {swing} 89.06n {-swing}
+ 90n {-swing} 90.06n {swing} 94n {swing} 94.06n {-swing} 95n {-swing} 95.06n {swing}
+ 97n {swing} 97.06n {-swing} 100n {-swing} 100.06n {swing} 102n {swing} 102.06n {-swing}
+ 103n {-swing} 103.06n {swing} 104n {swing} 104.06n {-swing} 106n {-swing}
+ 106.06n {swing} 107n {swing} 107.06n {-swing} 108n {-swing} 108.06n {swing} 111n {swing}
+ 111.06n {-swing} 112n {-swing} 112.06n {swing} 115n {swing} 115.06n {-swing}
+ 117n {-swing} 117.06n {swing} 119n {swing} 119.06n {-swing} 121n {-swing}
+ 121.06n {swing} 122n {swing} 122.06n {-swing} 123n {-swing} 123.06n {swing} 124n {swing}
+ 124.06n {-swing} 125n {-swing} 125.06n {swing} 126n {swing} 126.06n {-swing}
+ 127n {-swing} ) r=0
vdrvn drvn txcm pwl(
+ 0n {swing} 0.06n {-swing} 7n {-swing} 7.06n {swing} 13n {swing} 13.06n {-swing}
+ 14n {-swing} 14.06n {swing} 19n {swing} 19.06n {-swing} 21n {-swing} 21.06n {swing}
+ 25n {swing} 25.06n {-swing} 26n {-swing} 26.06n {swing} 27n {swing} 27.06n {-swing}
+ 28n {-swing} 28.06n {swing} 31n {swing} 31.06n {-swing} 35n {-swing} 35.06n {swing}
+ 37n {swing} 37.06n {-swing} 38n {-swing} 38.06n {swing} 41n {swing} 41.06n {-swing}
+ 42n {-swing} 42.06n {swing} 43n {swing} 43.06n {-swing} 45n {-swing} 45.06n {swing}
+ 47n {swing} 47.06n {-swing} 50n {-swing} 50.06n {swing} 51n {swing} 51.06n {-swing}
+ 52n {-swing} 52.06n {swing} 53n {swing} 53.06n {-swing} 54n {-swing} 54.06n {swing}
+ 56n {swing} 56.06n {-swing} 61n {-swing} 61.06n {swing} 62n {swing} 62.06n {-swing}
+ 63n {-swing} 63.06n {swing} 67n {swing} 67.06n {-swing} 70n {-swing} 70.06n {swing}
+ 73n {swing} 73.06n {-swing} 74n {-swing} 74.06n {swing} 76n {swing} 76.06n {-swing}
+ 77n {-swing} 77.06n {swing} 79n {swing} 79.06n {-swing} 81n {-swing} 81.06n {swing}
+ 82n {swing} 82.06n {-swing} 84n {-swing} 84.06n {swing} 85n {swing} 85.06n {-swing}
+ 86n {-swing} 86.06n {swing} 87n {swing} 87.06n {-swing} 89n {-swing} 89.06n {swing}
+ 90n {swing} 90.06n {-swing} 94n {-swing} 94.06n {swing} 95n {swing} 95.06n {-swing}
+ 97n {-swing} 97.06n {swing} 100n {swing} 100.06n {-swing} 102n {-swing} 102.06n {swing}
+ 103n {swing} 103.06n {-swing} 104n {-swing} 104.06n {swing} 106n {swing}
+ 106.06n {-swing} 107n {-swing} 107.06n {swing} 108n {swing} 108.06n {-swing}
+ 111n {-swing} 111.06n {swing} 112n {swing} 112.06n {-swing} 115n {-swing}
+ 115.06n {swing} 117n {swing} 117.06n {-swing} 119n {-swing} 119.06n {swing} 121n {swing}
+ 121.06n {-swing} 122n {-swing} 122.06n {swing} 123n {swing} 123.06n {-swing}
+ 124n {-swing} 124.06n {swing} 125n {swing} 125.06n {-swing} 126n {-swing}
+ 126.06n {swing} 127n {swing} ) r=0
xtx drvp drvn padp padn tx_bench

xterm padp padn vcm vdd_term 0 rx_term
vb1 b1 0 {b1*vdd}
vb0 b0 0 {b0*vdd}
vzero zero 0 {zmode*vdd}
xctle padp padn vcm outp outn b1 b0 zero ibias vdd_ctle 0 ctle

* five slicer inputs, 10 ff each per side
cslp outp 0 50f
csln outn 0 50f

.control
set num_threads=1
tran 5p 147n 20n 10p
let vout = v(outp) - v(outn)
let vpad = v(padp) - v(padn)
let pad_pp_mv = (vecmax(vpad) - vecmin(vpad))*1e3
let residual_pp_uv = (vecmax(vout) - vecmin(vout))*1e6
print pad_pp_mv residual_pp_uv

* same stimulus in normal mode, for scale
alterparam zmode=0
reset
tran 5p 147n 20n 10p
let vout = v(outp) - v(outn)
let data_pp_mv = (vecmax(vout) - vecmin(vout))*1e3
print data_pp_mv
.endc
.end
