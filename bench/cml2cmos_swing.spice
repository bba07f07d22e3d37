cml2cmos: delay and duty cycle against the tap swing

.include corner.spice
.include cells.spice
* swing below vdd on each leg, down to the 140 mV that phase_sel gives at ss
.param swing=0.45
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
compose swings values 0.075 0.1 0.14 0.3 0.4 0.45
let index = 0
while index lt length(swings)
let value = swings[index]
alterparam swing = $&value
reset
tran 2p 41n 0 5p
let vdiff = v(inp) - v(inn)
let half = const.vdd/2
meas tran t_in_r when vdiff=0 rise=1 td=36.8n
meas tran t_out_r when v(out)=half rise=1 td=37.2n
meas tran t_in_f when vdiff=0 fall=1 td=36.8n
meas tran t_out_f when v(out)=half fall=1 td=37.2n
meas tran t_out_r2 when v(out)=half rise=2 td=37.2n
let delay_rise_ps = (t_out_r - t_in_r)*1e12
let delay_fall_ps = (t_out_f - t_in_f)*1e12
let duty_pct = 100*(t_out_f - t_out_r)/(t_out_r2 - t_out_r)
print value delay_rise_ps delay_fall_ps duty_pct
let index = index + 1
end
.endc
.end
