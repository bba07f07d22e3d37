rx_term pad load with the CTLE attached, as in the lane
.include corner.spice
.include cells.spice

vdd vdd 0 {vdd}
vdd_ctle vdd_ctle 0 {vdd}

* transmitter legs, 50 ohm each, common mode at 2/3 vdd
vtxp txp 0 dc {2*vdd/3} ac 0.5
vtxn txn 0 dc {2*vdd/3} ac 0.5 180
rtxp txp padp 50
rtxn txn padn 50

xterm padp padn vcm vdd 0 rx_term

* ctle at boost code 3 out of zero mode, biased through the bias cell as in the lane
ibias ibias_in 0 {20u*bias_scale}
vbias_en bias_en 0 {vdd}
xbias ibias_in ib6 ib5 ib4 ib3 ib2 ib1 ib0 bias_en vdd 0 bias
vboost1 boost[1] 0 {vdd}
vboost0 boost[0] 0 {vdd}
vzero zero 0 0
xctle padp padn vcm vinp vinn boost[1] boost[0] zero ib0 vdd_ctle 0 ctle

* the ctle's load: five slicers in their precharge phase and the monitor's ladder at level 8
vck ck 0 0
vmon_en mon_en 0 {vdd}
vlevel3 level3 0 {vdd}
xladder refp refn level3 0 0 0 mon_en vdd 0 ladder
xsd0 vinp vinn ck sd0p sd0n 0 0 0 0 0 0 0 ib2 vdd 0 slicer
xsd1 vinp vinn ck sd1p sd1n 0 0 0 0 0 0 0 ib3 vdd 0 slicer
xse0 vinp vinn ck se0p se0n 0 0 0 0 0 0 0 ib4 vdd 0 slicer
xse1 vinp vinn ck se1p se1n 0 0 0 0 0 0 0 ib5 vdd 0 slicer
xsmon vinp vinn refp refn ck mon_en smp smn 0 0 0 0 0 0 0 ib6 vdd 0 mon_slicer
rib1 ib1 0 10k

.control
set num_threads=1
op
ac dec 40 1meg 2g
let ileg = (v(txp) - v(padp))/50
let cleg = imag(ileg/v(padp))/(2*pi*frequency)*1e15
let zdiff = mag((v(padp) - v(padn))/ileg)
meas ac zdiff_ohm find zdiff at=1e6
meas ac cpad_ff find cleg at=500e6
.endc
.end
