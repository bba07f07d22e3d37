cml2cmos: delay, duty cycle and supply current at 500 MHz

.include corner.spice
.include cells.spice
* phase_sel output swing below vdd at load step 0: 140, 440 and 530 mV at ss, tt and ff
.param swing={bias_scale < 0.9 ? 0.14 : bias_scale > 1.1 ? 0.53 : 0.44}
.param vcm={vdd-swing/2}
.options method=gear

vdd vdd 0 {vdd}
vcm cm 0 {vcm}

* cml stand-in: tap swing through 500 ohm, 150 ps ramps
vp srcp cm pwl(0n 0 1n 0 1.075n {swing/2} 1.925n {swing/2} 2.075n {-swing/2} 2.925n {-swing/2} 3.075n {swing/2}) r=1.075n
vn srcn cm pwl(0n 0 1n 0 1.075n {-swing/2} 1.925n {-swing/2} 2.075n {swing/2} 2.925n {swing/2} 3.075n {-swing/2}) r=1.075n
rp srcp inp 500
rn srcn inn 500

xdut inp inn out vdd 0 cml2cmos

* load: slicer clock input 20f and wire 10f
cload out 0 30f

.control
set num_threads=1
* the node vdd hides the corner's vdd in the tran plot, so it is read as const.vdd
tran 2p 81n 0 5p
let vdiff = v(inp) - v(inn)
let half = const.vdd/2
let level10 = 0.1*const.vdd
let level90 = 0.9*const.vdd
meas tran t_in_r when vdiff=0 rise=1 td=60.8n
meas tran t_out_r when v(out)=half rise=1 td=60.8n
meas tran t_in_f when vdiff=0 fall=1 td=60.8n
meas tran t_out_f when v(out)=half fall=1 td=60.8n
meas tran t_out_r2 when v(out)=half rise=2 td=60.8n
meas tran t_rise10 when v(out)=level10 rise=1 td=60.8n
meas tran t_rise90 when v(out)=level90 rise=1 td=60.8n
meas tran i_avg avg i(vdd) from=61n to=81n
let delay_rise_ps = (t_out_r - t_in_r)*1e12
let delay_fall_ps = (t_out_f - t_in_f)*1e12
let duty_pct = 100*(t_out_f - t_out_r)/(t_out_r2 - t_out_r)
let rise_ps = (t_rise90 - t_rise10)*1e12
let current_ua = -i_avg*1e6
let power_mw = -i_avg*const.vdd*1e3
print delay_rise_ps delay_fall_ps duty_pct rise_ps current_ua power_mw
.endc
.end
