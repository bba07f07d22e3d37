demux: retiming flop, rclk delay against the div edge position about the clk falling edge

.include corner.spice
.include cells.spice
.param delta=0

vdd vdd 0 {vdd}

* slicer clock: rising edge at 1 ns, falling edge at 2 ns (50 % points), 120 ps ramps through 100 ohm
vclk cksrc 0 pulse(0 {vdd} 0.94n 120p 120p 880p 2n)
rclk cksrc clk 100

* one div rising edge, delta after the clk falling edge at 2 ns (delta < 0 is setup), 120 ps ramp through 100 ohm
vdiv divsrc 0 pwl(0 0 {2n+delta-60p} 0 {2n+delta+60p} {vdd})
rdiv divsrc div 100

xdut 0 clk div q0 q1 vdd 0 demux
cq0 q0 0 10f
cq1 q1 0 10f

.control
set num_threads=1
* the node vdd hides the corner's vdd in the tran plot, so it is read as const.vdd
echo "delta rclk_delay_ps high_edges low_edges"
foreach delta -300p -200p -100p -60p -56p -52p -48p -44p -40p -36p -32p -28p -24p -20p -16p -12p -8p -4p 0p 4p 8p 12p 16p 20p 100p 200p 300p
  alterparam delta = $delta
  reset
  tran 2p 7n 0 5p
  let half = const.vdd/2
  meas tran t_rclk when v(xdut.rclk)=half rise=1
  let rclk_ps = (t_rclk - 2e-9)*1e12
  set rclk_text = "$&rclk_ps"
  linearize v(xdut.rclk)
  let high = v(xdut.rclk) gt 0.8*const.vdd
  let low = v(xdut.rclk) lt 0.2*const.vdd
  let last = length(high) - 1
  let high_edges = mean(abs(high[1,last] - high[0,last - 1]))*last
  let low_edges = mean(abs(low[1,last] - low[0,last - 1]))*last
  echo "$delta $rclk_text $&high_edges $&low_edges"
end
.endc
.end
