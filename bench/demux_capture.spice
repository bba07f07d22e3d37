demux: PRBS7 capture at 500 Mb/s, d delay swept from 100 to 300 ps

.include corner.spice
.include cells.spice
.param ddel=200p divoff=100p

vdd vdd 0 {vdd}

* slicer clock: 500 MHz, rising edges at 1 ns + k 2 ns, 120 ps ramps through 100 ohm
vclk cksrc 0 pulse(0 {vdd} 0.94n 120p 120p 880p 2n)
rclk cksrc clk 100

* slicer decision: PRBS7, one bit a clk cycle, changing ddel after the clk rising edge, 60 ps ramps through 100 ohm
vd dsrc 0 pwl(0 0 {13n+ddel-0.03n} 0 {13n+ddel+0.03n} {vdd} {15n+ddel-0.03n} {vdd} {15n+ddel+0.03n} 0 {25n+ddel-0.03n} 0
+ {25n+ddel+0.03n} {vdd} {29n+ddel-0.03n} {vdd} {29n+ddel+0.03n} 0 {37n+ddel-0.03n} 0 {37n+ddel+0.03n} {vdd} {39n+ddel-0.03n} {vdd}
+ {39n+ddel+0.03n} 0 {41n+ddel-0.03n} 0 {41n+ddel+0.03n} {vdd} {43n+ddel-0.03n} {vdd} {43n+ddel+0.03n} 0 {49n+ddel-0.03n} 0
+ {49n+ddel+0.03n} {vdd} {57n+ddel-0.03n} {vdd} {57n+ddel+0.03n} 0 {61n+ddel-0.03n} 0 {61n+ddel+0.03n} {vdd} {63n+ddel-0.03n} {vdd}
+ {63n+ddel+0.03n} 0 {69n+ddel-0.03n} 0 {69n+ddel+0.03n} {vdd} {71n+ddel-0.03n} {vdd} {71n+ddel+0.03n} 0 {73n+ddel-0.03n} 0
+ {73n+ddel+0.03n} {vdd} {77n+ddel-0.03n} {vdd} {77n+ddel+0.03n} 0 {81n+ddel-0.03n} 0 {81n+ddel+0.03n} {vdd} {87n+ddel-0.03n} {vdd}
+ {87n+ddel+0.03n} 0 {89n+ddel-0.03n} 0 {89n+ddel+0.03n} {vdd} {91n+ddel-0.03n} {vdd} {91n+ddel+0.03n} 0 {93n+ddel-0.03n} 0
+ {93n+ddel+0.03n} {vdd} {95n+ddel-0.03n} {vdd} {95n+ddel+0.03n} 0 {99n+ddel-0.03n} 0 {99n+ddel+0.03n} {vdd} {109n+ddel-0.03n} {vdd}
+ {109n+ddel+0.03n} 0 {111n+ddel-0.03n} 0 {111n+ddel+0.03n} {vdd} {113n+ddel-0.03n} {vdd} {113n+ddel+0.03n} 0 {121n+ddel-0.03n} 0
+ {121n+ddel+0.03n} {vdd} {127n+ddel-0.03n} {vdd} {127n+ddel+0.03n} 0 {133n+ddel-0.03n} 0 {133n+ddel+0.03n} {vdd} {135n+ddel-0.03n} {vdd}
+ {135n+ddel+0.03n} 0 {139n+ddel-0.03n} 0 {139n+ddel+0.03n} {vdd} {141n+ddel-0.03n} {vdd} {141n+ddel+0.03n} 0)
rd dsrc d 100

* master divider output: 250 MHz, edges divoff after a clk rising edge
vdiv divsrc 0 pulse(0 {vdd} {1n+divoff-60p} 120p 120p 1880p 4n)
rdiv divsrc div 100

xdut d clk div q0 q1 vdd 0 demux

* loads: logic inputs and wire
cq0 q0 0 10f
cq1 q1 0 10f

.control
set num_threads=1
* the node vdd hides the corner's vdd in the tran plot, so it is read as const.vdd
let results = vector(3)
let skews = vector(3)
let index = 0
foreach delay 100p 200p 300p
  alterparam ddel = $delay
  reset
  tran 5p 147n 0 5p
  meas tran i_avg avg i(vdd) from=10n to=143n
  let power_uw = -i_avg*const.vdd*1e6
  set power_text = "$&power_uw"

  * output edges against the clk falling edge before them (falling edges at k 2 ns)
  let half = const.vdd/2
  meas tran t_rclk when v(xdut.rclk)=half rise=1 td=20n
  meas tran t_q0r when v(q0)=half rise=1 td=20n
  meas tran t_q0f when v(q0)=half fall=1 td=20n
  meas tran t_q1r when v(q1)=half rise=1 td=20n
  meas tran t_q1f when v(q1)=half fall=1 td=20n
  let rclk_ps = (t_rclk - 2n*floor(t_rclk/2n))*1e12
  let q0r_ps = (t_q0r - 2n*floor(t_q0r/2n))*1e12 - rclk_ps
  let q0f_ps = (t_q0f - 2n*floor(t_q0f/2n))*1e12 - rclk_ps
  let q1r_ps = (t_q1r - 2n*floor(t_q1r/2n))*1e12 - rclk_ps
  let q1f_ps = (t_q1f - 2n*floor(t_q1f/2n))*1e12 - rclk_ps
  let edges = vector(4)
  let edges[0] = q0r_ps
  let edges[1] = q0f_ps
  let edges[2] = q1r_ps
  let edges[3] = q1f_ps
  let skew_ps = vecmax(edges) - vecmin(edges)
  set skew_text = "$&skew_ps"
  set timing_text = "clk_to_rclk_ps $&rclk_ps rclk_to_q0_ps $&q0r_ps $&q0f_ps rclk_to_q1_ps $&q1r_ps $&q1f_ps"

  * q1 holds d at the rising rclk edge and q0 d at the falling one before it; each is read 1.8 and
  * 3.8 ns after the rising rclk edge that moves it, so a bit lost at the falling edge between shows
  linearize v(d) v(div) v(q0) v(q1)
  let errors = 0
  let checked = 0
  let k = 4
  while k lt 70
    let fall = 2n + k*2n
    let i_fall = floor(fall/5p + 0.5)
    let want = v(d)[i_fall] gt const.vdd/2
    if v(div)[i_fall] gt const.vdd/2
      let i_early = floor((fall + 2n)/5p + 0.5)
      let i_late = floor((fall + 4n)/5p + 0.5)
      let got_early = v(q1)[i_early] gt const.vdd/2
      let got_late = v(q1)[i_late] gt const.vdd/2
    else
      let i_early = floor((fall + 4n)/5p + 0.5)
      let i_late = floor((fall + 6n)/5p + 0.5)
      let got_early = v(q0)[i_early] gt const.vdd/2
      let got_late = v(q0)[i_late] gt const.vdd/2
    end
    if (want ne got_early) or (want ne got_late)
      let errors = errors + 1
    end
    let checked = checked + 1
    let k = k + 1
  end
  echo "ddel $delay: checked $&checked errors $&errors power_uw $power_text $timing_text"
  let results[index] = errors
  let skews[index] = $skew_text
  let index = index + 1
end
let total_errors = mean(results)*length(results)
let output_skew_ps = vecmax(skews)
print total_errors
print output_skew_ps
.endc
.end
