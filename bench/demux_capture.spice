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
let index = 0
foreach delay 100p 200p 300p
  alterparam ddel = $delay
  reset
  tran 5p 145n 0 5p
  meas tran i_avg avg i(vdd) from=10n to=143n
  let power_uw = -i_avg*const.vdd*1e6
  set power_text = "$&power_uw"
  linearize v(d) v(div) v(q0) v(q1)
  let errors = 0
  let checked = 0
  let k = 4
  while k lt 70
    let fall = 2n + k*2n
    let i_fall = floor(fall/5p + 0.5)
    let i_late = floor((fall + 2n)/5p + 0.5)
    let want = v(d)[i_fall] gt const.vdd/2
    if v(div)[i_fall] gt const.vdd/2
      let got = v(q0)[i_late] gt const.vdd/2
    else
      let got = v(q1)[i_late] gt const.vdd/2
    end
    if want ne got
      let errors = errors + 1
    end
    let checked = checked + 1
    let k = k + 1
  end
  echo "ddel $delay: checked $&checked errors $&errors power_uw $power_text"
  let results[index] = errors
  let index = index + 1
end
let total_errors = mean(results)*length(results)
print total_errors
.endc
.end
