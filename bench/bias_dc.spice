bias output currents, enable and supply current
.include corner.spice
.include cells.spice
.param en_level=1

vbias vdd_bias 0 {vdd}
iref ibias_in 0 {20u*bias_scale}
ven en 0 {en_level*vdd}
xdut ibias_in o6 o5 o4 o3 o2 o1 o0 en vdd_bias 0 bias

* consumers: nmos diode as in the ctle (w 2 um, l 0.5 um); output 0 into a voltage probe
vo0 o0 0 0.8
xd1 o1 o1 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xd2 o2 o2 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xd3 o3 o3 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xd4 o4 o4 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xd5 o5 o5 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xd6 o6 o6 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

.control
set num_threads=1
op
let iout_ua = i(vo0)*1e6
let iref_ua = 20*@iref[dc]/20u
let out_error_pct = (i(vo0)/@iref[dc] - 1)*100
let vout_diode_v = v(o1)
let ivdd_ua = -i(vbias)*1e6
let power_mw = -i(vbias)*v(vdd_bias)*1e3
print iout_ua out_error_pct vout_diode_v ivdd_ua power_mw

dc vo0 0 1.5 0.01
let iout = i(vo0)
meas dc i_0v5 find iout at=0.5
meas dc i_1v2 find iout at=1.2
let iout_0v5_ua = i_0v5*1e6
let iout_1v2_ua = i_1v2*1e6
print iout_0v5_ua iout_1v2_ua

alterparam en_level=0
reset
op
let iout_off_na = i(vo0)*1e9
let ivdd_off_ua = -i(vbias)*1e6
print iout_off_na ivdd_off_ua
.endc
.end
