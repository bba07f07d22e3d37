mon_slicer decision time and supply current at 500 MHz, reference pair at 0 mV
.include corner.spice
.include cells.spice
.param vcm={vdd-0.45}

vss vss 0 0
vdd5 vdd5 0 {vdd}
vdd2 vdd2 0 {vdd}
vbias vddb 0 {vdd}

* clock: 60 ps ramps through 100 ohm, rising edges at 0.1 ns + k x 2 ns
vck sck 0 pulse(0 {vdd} 0.1n 60p 60p 0.94n 2n)
rck sck clk 100

* inputs: 50 ohm per leg, 60 ps edges, sign flips while the clock is low so every decision toggles
vp5 sp5 0 pulse({vcm+2.5m} {vcm-2.5m} 1.1n 60p 60p 1.94n 4n)
vn5 sn5 0 pulse({vcm-2.5m} {vcm+2.5m} 1.1n 60p 60p 1.94n 4n)
vp2 sp2 0 pulse({vcm+1m} {vcm-1m} 1.1n 60p 60p 1.94n 4n)
vn2 sn2 0 pulse({vcm-1m} {vcm+1m} 1.1n 60p 60p 1.94n 4n)
rp5 sp5 inp5 50
rn5 sn5 inn5 50
rp2 sp2 inp2 50
rn2 sn2 inn2 50

ib5 vddb ibias5 {20u*bias_scale}
ib2 vddb ibias2 {20u*bias_scale}

* trim code 0
x5 inp5 inn5 cm cm clk vdd5 outp5 outn5 vss vss vss vss vss vss vss ibias5 vdd5 vss mon_slicer
x2 inp2 inn2 cm cm clk vdd2 outp2 outn2 vss vss vss vss vss vss vss ibias2 vdd2 vss mon_slicer

* input capacitance at 1 GHz, clock held low (reset) and high (evaluate)
vcr inr 0 dc {vcm} ac 1
vce ine 0 dc {vcm} ac 1
vcm cm 0 {vcm}
vlo lo 0 0
ibr vddb ibiasr {20u*bias_scale}
ibe vddb ibiase {20u*bias_scale}
xr inr cm cm cm lo vdd2 outpr outnr vss vss vss vss vss vss vss ibiasr vdd2 vss mon_slicer
xe ine cm cm cm vdd2 vdd2 outpe outne vss vss vss vss vss vss vss ibiase vdd2 vss mon_slicer

* load: demux data input, estimated 8 fF per output
cp5 outp5 0 8f
cn5 outn5 0 8f
cp2 outp2 0 8f
cn2 outn2 0 8f

.control
set num_threads=1
tran 2p 10.1n
let supply = v(vdd5)[0]
let half = supply / 2
meas tran t5a trig v(clk) val=$&half rise=3 targ v(outp5) val=$&half td=4.1n cross=1
meas tran t5b trig v(clk) val=$&half rise=4 targ v(outp5) val=$&half td=6.1n cross=1
meas tran t5c trig v(clk) val=$&half rise=5 targ v(outp5) val=$&half td=8.1n cross=1
meas tran t2a trig v(clk) val=$&half rise=3 targ v(outp2) val=$&half td=4.1n cross=1
meas tran t2b trig v(clk) val=$&half rise=4 targ v(outp2) val=$&half td=6.1n cross=1
meas tran t2c trig v(clk) val=$&half rise=5 targ v(outp2) val=$&half td=8.1n cross=1
meas tran i5 avg i(vdd5) from=2.1n to=10.1n
meas tran ib avg i(vbias) from=2.1n to=10.1n
let m5 = (t5a + t5b + abs(t5a - t5b)) / 2
let decision_5mv_ps = 1e12 * (m5 + t5c + abs(m5 - t5c)) / 2
let m2 = (t2a + t2b + abs(t2a - t2b)) / 2
let decision_2mv_ps = 1e12 * (m2 + t2c + abs(m2 - t2c)) / 2
let supply_ua = -1e6 * i5
let bias_ua = -0.25e6 * ib
let power_uw = (supply_ua + bias_ua) * supply
print decision_5mv_ps decision_2mv_ps supply_ua bias_ua power_uw
ac lin 1 1g 1g
let cin_reset_ff = 1e15 * imag(-i(vcr)) / (2 * pi * 1e9)
let cin_evaluate_ff = 1e15 * imag(-i(vce)) / (2 * pi * 1e9)
print cin_reset_ff cin_evaluate_ff
.endc
.end
