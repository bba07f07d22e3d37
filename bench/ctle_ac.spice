ctle gain per boost code, output pole, output common mode and supply current
.include corner.spice
.include cells.spice
.param b0=0 b1=0 zmode=0 acin=1 acout=0

vterm vdd_term 0 {vdd}
vctle vdd_ctle 0 {vdd}
vbias vdd_bias 0 {vdd}
iib vdd_bias ibias {20u*bias_scale}

vtxp txp 0 dc {2*vdd/3} ac {acin/2}
vtxn txn 0 dc {2*vdd/3} ac {acin/2} 180
rtxp txp padp 50
rtxn txn padn 50

xterm padp padn vcm vdd_term 0 rx_term

vb1 b1 0 {b1*vdd}
vb0 b0 0 {b0*vdd}
vzero zero 0 {zmode*vdd}
xctle padp padn vcm outp outn b1 b0 zero ibias vdd_ctle 0 ctle

* five slicer inputs, 10 ff each per side (the route is inside the cell)
cslp outp 0 50f
csln outn 0 50f

* differential test current for the output impedance
ioutp 0 outp dc 0 ac {acout/2}
ioutn 0 outn dc 0 ac {acout/2} 180

.control
set num_threads=1
op
let out_cm_v = (v(outp) + v(outn))/2
let ictle_ma = -i(vctle)*1e3
let power_mw = -i(vctle)*v(vdd_ctle)*1e3 - i(vterm)*v(vdd_term)*1e3
print out_cm_v ictle_ma power_mw

foreach code 0 1 2 3
  if $code = 0
    alterparam b0=0
    alterparam b1=0
  end
  if $code = 1
    alterparam b0=1
    alterparam b1=0
  end
  if $code = 2
    alterparam b0=0
    alterparam b1=1
  end
  if $code = 3
    alterparam b0=1
    alterparam b1=1
  end
  reset
  ac dec 40 1meg 20g
  let gain = db((v(outp) - v(outn))/(v(padp) - v(padn)))
  meas ac gain_dc find gain at=1e6
  meas ac gain_500m find gain at=500e6
  meas ac gain_peak max gain
  let peaking = gain_500m - gain_dc
  echo dc_gain_db_b$code = $&gain_dc
  echo gain_500m_db_b$code = $&gain_500m
  echo peak_gain_db_b$code = $&gain_peak
  echo peaking_500m_db_b$code = $&peaking
end

* output pole from the differential output admittance at 500 MHz, boost code 0
alterparam b0=0
alterparam b1=0
alterparam acin=0
alterparam acout=1
reset
ac lin 1 500meg 500meg
let y = 1/(v(outp) - v(outn))
let rout_ohm = 1/real(y)
let cout_ff = imag(y)/(2*pi*500e6)*1e15
let out_pole_ghz = 1/(2*pi*rout_ohm*cout_ff*1e-15)*1e-9
print rout_ohm cout_ff out_pole_ghz

alterparam acin=1
alterparam acout=0
alterparam b0=1
alterparam b1=1
alterparam zmode=1
reset
ac dec 40 1meg 20g
let zgain = db((v(outp) - v(outn))/(v(padp) - v(padn)))
meas ac zero_gain_500m_db find zgain at=500e6
meas ac zero_gain_max_db max zgain
.endc
.end
