div2: 500 MHz into the master divider, its q clocking a second divider at 250 MHz

.include corner.spice
.include cells.spice

vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}

* clock stand-in: 500 MHz, 120 ps ramps (as from cml2cmos) through 100 ohm
vclk src 0 pulse(0 {vdd} 0.5n 120p 120p 880p 2n)
rclk src clk 100

* rst held for 5 ns, as in the lane, then released
vrst rsrc 0 pwl(0 {vdd} 5n {vdd} 5.06n 0)
rrst rsrc rst 100

xmaster clk rst q1 qb1 qh1 vdd1 0 div2
xslow q1 rst q2 qb2 qh2 vdd2 0 div2

* loads: four demux div inputs and 20f of wire on q1, one demux and wire on qh1, logic clock input on q2
cq1 q1 0 28f
cqh1 qh1 0 12f
cqb1 qb1 0 5f
cq2 q2 0 20f
cqb2 qb2 0 5f
cqh2 qh2 0 2f

.control
set num_threads=1
tran 2p 70n 0 5p
let half = vdd/2
let level10 = 0.1*vdd
let level90 = 0.9*vdd
meas tran q1_max_rst max v(q1) from=1n to=5n
meas tran q2_max_rst max v(q2) from=1n to=5n
meas tran qh1_max_rst max v(qh1) from=3n to=5n
meas tran t_q1_first when v(q1)=half rise=1
meas tran t_clk_a when v(clk)=half rise=1 td=40.2n
meas tran t_q1_a when v(q1)=half rise=1 td=40.2n
meas tran t_q1_b when v(q1)=half rise=6 td=40.2n
meas tran t_q1_f when v(q1)=half fall=1 td=40.2n
meas tran t_qh1_a when v(qh1)=half rise=1 td=40.2n
meas tran t_q2_a when v(q2)=half rise=1 td=40.2n
meas tran t_q2_b when v(q2)=half rise=3 td=40.2n
meas tran t_q2_f when v(q2)=half fall=1 td=40.2n
meas tran t_q1r10 when v(q1)=level10 rise=1 td=40.2n
meas tran t_q1r90 when v(q1)=level90 rise=1 td=40.2n
meas tran i1 avg i(vdd1) from=30n to=70n
meas tran i2 avg i(vdd2) from=30n to=70n
let first_q1_after_rst_ns = t_q1_first*1e9
let clk_to_q1_ps = ((t_q1_a - t_clk_a) - 2n*floor((t_q1_a - t_clk_a)/2n))*1e12
let q1_period_ps = (t_q1_b - t_q1_a)/5*1e12
let q1_duty_pct = 100*((t_q1_f - t_q1_a) - 4n*floor((t_q1_f - t_q1_a)/4n))/((t_q1_b - t_q1_a)/5)
let qh1_lag_ps = (t_qh1_a - t_q1_a)*1e12
let q2_period_ps = (t_q2_b - t_q2_a)/2*1e12
let q1_rise_ps = (t_q1r90 - t_q1r10)*1e12
let master_ua = -i1*1e6
let slow_ua = -i2*1e6
let master_mw = -i1*vdd*1e3
let slow_mw = -i2*vdd*1e3
print q1_max_rst q2_max_rst qh1_max_rst first_q1_after_rst_ns
print clk_to_q1_ps q1_period_ps q1_duty_pct qh1_lag_ps q2_period_ps q1_rise_ps
print master_ua slow_ua master_mw slow_mw
.endc
.end
