slicer trim: offset code and residual of the four slicers and the monitor by bisection
* models, .temp, vdd, bias_scale and the cell netlists are supplied by tools/cellbench.py or by signoff
.param vcm={vdd-0.45}

vdd vdd 0 {vdd}
vss vss 0 0

* clock: 60 ps ramps through 100 ohm; one evaluation from the precharged state per run
vck sck 0 pulse(0 {vdd} 0.1n 60p 60p 0.94n 2n)
rck sck clk 100

* monitor reference from the ladder at level 8
xlad refp refn vdd vss vss vss vdd vdd vss ladder

* slicers 0 to 3 are d0, d1, e0, e1 and slicer 4 is the monitor; each has its own
* dc input through 50 ohm per leg, so the five searches run in one transient
vp0 sp0 0 {vcm}
vn0 sn0 0 {vcm}
rp0 sp0 inp0 50
rn0 sn0 inn0 50
ib0 vdd ibias0 {20u*bias_scale}
vt00 trim0_0 0 0
vt01 trim0_1 0 0
vt02 trim0_2 0 0
vt03 trim0_3 0 0
vt04 trim0_4 0 0
vt05 trim0_5 0 0
vt06 trim0_6 0 0
x0 inp0 inn0 clk outp0 outn0 trim0_6 trim0_5 trim0_4 trim0_3 trim0_2 trim0_1 trim0_0 ibias0 vdd vss slicer
cp0 outp0 0 8f
cn0 outn0 0 8f

vp1 sp1 0 {vcm}
vn1 sn1 0 {vcm}
rp1 sp1 inp1 50
rn1 sn1 inn1 50
ib1 vdd ibias1 {20u*bias_scale}
vt10 trim1_0 0 0
vt11 trim1_1 0 0
vt12 trim1_2 0 0
vt13 trim1_3 0 0
vt14 trim1_4 0 0
vt15 trim1_5 0 0
vt16 trim1_6 0 0
x1 inp1 inn1 clk outp1 outn1 trim1_6 trim1_5 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0 ibias1 vdd vss slicer
cp1 outp1 0 8f
cn1 outn1 0 8f

vp2 sp2 0 {vcm}
vn2 sn2 0 {vcm}
rp2 sp2 inp2 50
rn2 sn2 inn2 50
ib2 vdd ibias2 {20u*bias_scale}
vt20 trim2_0 0 0
vt21 trim2_1 0 0
vt22 trim2_2 0 0
vt23 trim2_3 0 0
vt24 trim2_4 0 0
vt25 trim2_5 0 0
vt26 trim2_6 0 0
x2 inp2 inn2 clk outp2 outn2 trim2_6 trim2_5 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 ibias2 vdd vss slicer
cp2 outp2 0 8f
cn2 outn2 0 8f

vp3 sp3 0 {vcm}
vn3 sn3 0 {vcm}
rp3 sp3 inp3 50
rn3 sn3 inn3 50
ib3 vdd ibias3 {20u*bias_scale}
vt30 trim3_0 0 0
vt31 trim3_1 0 0
vt32 trim3_2 0 0
vt33 trim3_3 0 0
vt34 trim3_4 0 0
vt35 trim3_5 0 0
vt36 trim3_6 0 0
x3 inp3 inn3 clk outp3 outn3 trim3_6 trim3_5 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0 ibias3 vdd vss slicer
cp3 outp3 0 8f
cn3 outn3 0 8f

vp4 sp4 0 {vcm}
vn4 sn4 0 {vcm}
rp4 sp4 inp4 50
rn4 sn4 inn4 50
ib4 vdd ibias4 {20u*bias_scale}
vt40 trim4_0 0 0
vt41 trim4_1 0 0
vt42 trim4_2 0 0
vt43 trim4_3 0 0
vt44 trim4_4 0 0
vt45 trim4_5 0 0
vt46 trim4_6 0 0
x4 inp4 inn4 refp refn clk vdd outp4 outn4 trim4_6 trim4_5 trim4_4 trim4_3 trim4_2 trim4_1 trim4_0 ibias4 vdd vss mon_slicer
cp4 outp4 0 8f
cn4 outn4 0 8f

.control
set num_threads=1
op
let supply = v(vdd)
let cm = v(sp0)
set supply = $&supply
set cm = $&cm
setplot const
destroy all

* code search at zero input: the smallest code whose threshold is above 0 V
let low = vector(5) * 0 - 64
let high = vector(5) * 0 + 64
let one = vector(5)
let step = 0
while step < 7
  foreach k 0 1 2 3 4
    let code = floor((low[$k] + high[$k]) / 2)
    let unsigned = code + 128 * (code lt 0)
    foreach b 0 1 2 3 4 5 6
      let level = $supply * (floor(unsigned / 2^$b) - 2 * floor(unsigned / 2^($b + 1)))
      alter vt$k$b dc = $&level
    end
  end
  tran 20p 2n 0 40p
  meas tran vout0 find v(outp0) at=1.9n
  meas tran vout1 find v(outp1) at=1.9n
  meas tran vout2 find v(outp2) at=1.9n
  meas tran vout3 find v(outp3) at=1.9n
  meas tran vout4 find v(outp4) at=1.9n
  let decision = vout0 gt $supply / 2
  set one0 = $&decision
  let decision = vout1 gt $supply / 2
  set one1 = $&decision
  let decision = vout2 gt $supply / 2
  set one2 = $&decision
  let decision = vout3 gt $supply / 2
  set one3 = $&decision
  let decision = vout4 gt $supply / 2
  set one4 = $&decision
  setplot const
  destroy all
  let code = floor((low[0] + high[0]) / 2)
  if $one0 > 0
    let low[0] = code
  else
    let high[0] = code
  end
  let code = floor((low[1] + high[1]) / 2)
  if $one1 > 0
    let low[1] = code
  else
    let high[1] = code
  end
  let code = floor((low[2] + high[2]) / 2)
  if $one2 > 0
    let low[2] = code
  else
    let high[2] = code
  end
  let code = floor((low[3] + high[3]) / 2)
  if $one3 > 0
    let low[3] = code
  else
    let high[3] = code
  end
  let code = floor((low[4] + high[4]) / 2)
  if $one4 > 0
    let low[4] = code
  else
    let high[4] = code
  end
  let step = step + 1
end

* the code is saturated at +63 when every threshold is below 0 V
let codes = high - (high gt 63)
foreach k 0 1 2 3 4
  let code = codes[$k]
  let unsigned = code + 128 * (code lt 0)
  foreach b 0 1 2 3 4 5 6
    let level = $supply * (floor(unsigned / 2^$b) - 2 * floor(unsigned / 2^($b + 1)))
    alter vt$k$b dc = $&level
  end
end

* residual threshold at the chosen code, 10 halvings of +-40 mV
let low = vector(5) * 0 - 0.04
let high = vector(5) * 0 + 0.04
let step = 0
while step < 10
  foreach k 0 1 2 3 4
    let mid = (low[$k] + high[$k]) / 2
    let vp = $cm + mid / 2
    let vn = $cm - mid / 2
    alter vp$k dc = $&vp
    alter vn$k dc = $&vn
  end
  tran 20p 2n 0 40p
  meas tran vout0 find v(outp0) at=1.9n
  meas tran vout1 find v(outp1) at=1.9n
  meas tran vout2 find v(outp2) at=1.9n
  meas tran vout3 find v(outp3) at=1.9n
  meas tran vout4 find v(outp4) at=1.9n
  let decision = vout0 gt $supply / 2
  set one0 = $&decision
  let decision = vout1 gt $supply / 2
  set one1 = $&decision
  let decision = vout2 gt $supply / 2
  set one2 = $&decision
  let decision = vout3 gt $supply / 2
  set one3 = $&decision
  let decision = vout4 gt $supply / 2
  set one4 = $&decision
  setplot const
  destroy all
  let mid = (low[0] + high[0]) / 2
  if $one0 > 0
    let high[0] = mid
  else
    let low[0] = mid
  end
  let mid = (low[1] + high[1]) / 2
  if $one1 > 0
    let high[1] = mid
  else
    let low[1] = mid
  end
  let mid = (low[2] + high[2]) / 2
  if $one2 > 0
    let high[2] = mid
  else
    let low[2] = mid
  end
  let mid = (low[3] + high[3]) / 2
  if $one3 > 0
    let high[3] = mid
  else
    let low[3] = mid
  end
  let mid = (low[4] + high[4]) / 2
  if $one4 > 0
    let high[4] = mid
  else
    let low[4] = mid
  end
  let step = step + 1
end
let residual = 500 * (low + high)
foreach k 0 1 2 3 4
  let code = codes[$k]
  let mv = residual[$k]
  echo slicer $k code $&code residual $&mv mV
end
let residual_offset_mv = vecmax(abs(residual))
print residual_offset_mv
.endc
.end
