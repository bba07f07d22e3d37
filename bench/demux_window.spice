demux: retiming flop, rclk delay against the div edge position about the clk falling edge

.include corner.spice
.include cells.spice
.param delta=0 rise=1

vdd vdd 0 {vdd}

* slicer clock: rising edges at 1, 3 and 5 ns, falling edges at 2, 4 and 6 ns (50 % points), 120 ps ramps
* through 100 ohm; it starts high and falls at 0.1 ns, so rclk follows div before the measured edge
vclk cksrc 0 pwl(0 {vdd} 0.04n {vdd} 0.16n 0 0.94n 0 1.06n {vdd} 1.94n {vdd} 2.06n 0 2.94n 0 3.06n {vdd}
+ 3.94n {vdd} 4.06n 0 4.94n 0 5.06n {vdd} 5.94n {vdd} 6.06n 0)
rclk cksrc clk 100

* one div edge, delta after the clk falling edge at 2 ns (delta < 0 is setup), 120 ps ramp through 100 ohm;
* rising for rise=1, falling for rise=0, whose window sits 40 to 70 ps later because the master
* transmission gate closes on the buffered clock
vdiv divsrc 0 pwl(0 {vdd*(1-rise)} {2n+delta-60p} {vdd*(1-rise)} {2n+delta+60p} {vdd*rise})
rdiv divsrc div 100

xdut 0 clk div q0 q1 vdd 0 demux
cq0 q0 0 10f
cq1 q1 0 10f

.control
set num_threads=1
* the node vdd hides the corner's vdd in the tran plot, so it is read as const.vdd
echo "rise delta rclk_delay_ps high_edges low_edges"
foreach rise 1 0
  alterparam rise = $rise
  foreach delta -300p -200p -100p -64p -60p -56p -52p -48p -44p -40p -36p -32p -28p -24p -20p -16p -12p -8p -4p 0p 4p 8p 12p 16p 20p 24p 28p 32p 36p 40p 44p 48p 52p 56p 60p 64p 68p 72p 76p 80p 84p 88p 92p 96p 200p 300p
    alterparam delta = $delta
    reset
    tran 2p 7n 0 5p
    let half = const.vdd/2
    if $rise eq 1
      meas tran t_rclk when v(xdut.rclk)=half rise=1 td=1n
    else
      meas tran t_rclk when v(xdut.rclk)=half fall=1 td=1n
    end
    let rclk_ps = (t_rclk - 2e-9)*1e12
    set rclk_text = "$&rclk_ps"
    linearize v(xdut.rclk)
    let high = v(xdut.rclk) gt 0.8*const.vdd
    let low = v(xdut.rclk) lt 0.2*const.vdd
    let last = length(high) - 1
    let first = floor(1e-9/2e-12)
    let high_edges = mean(abs(high[first + 1,last] - high[first,last - 1]))*(last - first)
    let low_edges = mean(abs(low[first + 1,last] - low[first,last - 1]))*(last - first)
    echo "$rise $delta $rclk_text $&high_edges $&low_edges"
  end
end
.endc
.end
