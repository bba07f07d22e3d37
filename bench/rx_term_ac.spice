rx_term input impedance, pad capacitance and common-mode reference
.include corner.spice
.include cells.spice

vdd vdd 0 {vdd}

* transmitter legs, 50 ohm each, common mode at 2/3 vdd
vtxp txp 0 dc {2*vdd/3} ac 0.5
vtxn txn 0 dc {2*vdd/3} ac 0.5 180
rtxp txp padp 50
rtxn txn padn 50

xdut padp padn vcm vdd 0 rx_term

* second copy with open pads for the divider alone
vdd_open vdd_open 0 {vdd}
xopen padp_open padn_open vcm_open vdd_open 0 rx_term

.control
set num_threads=1
op
let vcm_v = v(vcm_open)
let ivdd_ua = -i(vdd_open)*1e6
print vcm_v ivdd_ua

ac dec 40 1meg 2g
let ileg = (v(txp) - v(padp))/50
let zdiff = mag((v(padp) - v(padn))/ileg)
let cleg = imag(ileg/v(padp))/(2*pi*frequency)*1e15
meas ac zdiff_ohm find zdiff at=1e6
meas ac zdiff_500m_ohm find zdiff at=500e6
meas ac cpad_ff find cleg at=500e6
.endc
.end
