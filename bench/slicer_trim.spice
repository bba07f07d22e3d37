slicer trim: successive approximation of the five trim codes behind the ctle in zero mode, then residual offsets by bisection
.param vtx={2*vdd/3}

vdd vdd 0 {vdd}
vss vss 0 0

* bias
ibias ibias_in 0 {20u*bias_scale}
xbias ibias_in ib6 ib5 ib4 ib3 ib2 ib1 ib0 vdd vdd vss bias
rib1 ib1 0 10k

* idle transmitter at its common mode, 50 ohm a leg
vtp txp 0 pwl(0 {vtx} 1u {vtx})
vtn txn 0 pwl(0 {vtx} 1u {vtx})
rtp txp padp 50
rtn txn padn 50
xterm padp padn vcm vdd vss rx_term
vzero zero 0 {vdd}
xctle padp padn vcm vinp vinn vss vss zero ib0 vdd vss ctle

* ladder at level 8
xlad refp refn vdd vss vss vss vdd vdd vss ladder

* slicer clocks, one buffer each, 60 ps edges through 100 ohm
vck0 sck0 0 pulse(0 {vdd} 0.1n 60p 60p 0.94n 2n)
vck1 sck1 0 pulse(0 {vdd} 0.1n 60p 60p 0.94n 2n)
vck2 sck2 0 pulse(0 {vdd} 0.1n 60p 60p 0.94n 2n)
vck3 sck3 0 pulse(0 {vdd} 0.1n 60p 60p 0.94n 2n)
vck4 sck4 0 pulse(0 {vdd} 0.1n 60p 60p 0.94n 2n)
rck0 sck0 ck0 100
rck1 sck1 ck1 100
rck2 sck2 ck2 100
rck3 sck3 ck3 100
rck4 sck4 ck4 100

* demux data input: both capture gates and the inverters behind them, one gate pair on.
* The whole demux cell doubled the cost of every run, and only this part loads the slicer.
.subckt demux_input d vdd vss
XMNGam am1 vdd d vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPGam am1 vss d vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNam am2 am1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPam am2 am1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNGbm bm1 vss d vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPGbm bm1 vdd d vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNbm bm2 bm1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPbm bm2 bm1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends

* d0
vt00 t0_0 0 0
vt01 t0_1 0 0
vt02 t0_2 0 0
vt03 t0_3 0 0
vt04 t0_4 0 0
vt05 t0_5 0 0
vt06 t0_6 0 0
x0 vinp vinn ck0 sp0 sn0 t0_6 t0_5 t0_4 t0_3 t0_2 t0_1 t0_0 ib2 vdd vss slicer
xdm0 sp0 vdd vss demux_input

* d1
vt10 t1_0 0 0
vt11 t1_1 0 0
vt12 t1_2 0 0
vt13 t1_3 0 0
vt14 t1_4 0 0
vt15 t1_5 0 0
vt16 t1_6 0 0
x1 vinp vinn ck1 sp1 sn1 t1_6 t1_5 t1_4 t1_3 t1_2 t1_1 t1_0 ib3 vdd vss slicer
xdm1 sp1 vdd vss demux_input

* e0
vt20 t2_0 0 0
vt21 t2_1 0 0
vt22 t2_2 0 0
vt23 t2_3 0 0
vt24 t2_4 0 0
vt25 t2_5 0 0
vt26 t2_6 0 0
x2 vinp vinn ck2 sp2 sn2 t2_6 t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 ib4 vdd vss slicer
xdm2 sp2 vdd vss demux_input

* e1
vt30 t3_0 0 0
vt31 t3_1 0 0
vt32 t3_2 0 0
vt33 t3_3 0 0
vt34 t3_4 0 0
vt35 t3_5 0 0
vt36 t3_6 0 0
x3 vinp vinn ck3 sp3 sn3 t3_6 t3_5 t3_4 t3_3 t3_2 t3_1 t3_0 ib5 vdd vss slicer
xdm3 sp3 vdd vss demux_input

* monitor
vt40 t4_0 0 0
vt41 t4_1 0 0
vt42 t4_2 0 0
vt43 t4_3 0 0
vt44 t4_4 0 0
vt45 t4_5 0 0
vt46 t4_6 0 0
x4 vinp vinn refp refn ck4 vdd sp4 sn4 t4_6 t4_5 t4_4 t4_3 t4_2 t4_1 t4_0 ib6 vdd vss mon_slicer
xdm4 sp4 vdd vss demux_input

.control
set num_threads=1
option noopiter

* zero mode at code 0
op
let supply = v(vdd)
let vtx = v(txp)
let ctle_zero_mv = 1000 * (v(vinp) - v(vinn))
set supply = $&supply
set vtx = $&vtx
print ctle_zero_mv
setplot const
destroy all

* trim: successive approximation in offset binary, msb first, a trial bit kept on a one.
* Every step starts from the operating point and takes the decision of the second clock
* edge, so the ladder and the ctle output carry the first edge's kickback. Keep the step
* limit at 20 ps: at 40 ps the monitor's decisions at ff depend on where the steps fall.
let kept = vector(5) * 0
let ones = vector(5) * 0
let bit = 6
while bit >= 0
  foreach k 0 1 2 3 4
    let trial = kept[$k] + 2^bit
    let unsigned = trial + 64 - 128 * (trial ge 64)
    foreach b 0 1 2 3 4 5 6
      let level = $supply * (floor(unsigned / 2^$b) - 2 * floor(unsigned / 2^($b + 1)))
      alter vt$k$b dc = $&level
    end
  end
  tran 20p 3.95n 0 20p
  foreach k 0 1 2 3 4
    meas tran out$k find v(sp$k) at=3.9n
    let one = out$k gt $supply / 2
    set one$k = $&one
  end
  setplot const
  destroy all
  let ones[0] = $one0
  let ones[1] = $one1
  let ones[2] = $one2
  let ones[3] = $one3
  let ones[4] = $one4
  let kept = kept + ones * 2^bit
  let bit = bit - 1
end
let codes = kept - 64
foreach k 0 1 2 3 4
  let unsigned = kept[$k] + 64 - 128 * (kept[$k] ge 64)
  foreach b 0 1 2 3 4 5 6
    let level = $supply * (floor(unsigned / 2^$b) - 2 * floor(unsigned / 2^($b + 1)))
    alter vt$k$b dc = $&level
  end
end

* data mode: ctle dc gain from two operating points at +-10 mV on the pads
alter vzero dc = 0
let high = $vtx + 0.005
let low = $vtx - 0.005
alter @vtp[pwl] = [ 0 $&high 1u $&high ]
alter @vtn[pwl] = [ 0 $&low 1u $&low ]
op
let plus = v(vinp) - v(vinn)
set plus = $&plus
alter @vtp[pwl] = [ 0 $&low 1u $&low ]
alter @vtn[pwl] = [ 0 $&high 1u $&high ]
op
let minus = v(vinp) - v(vinn)
let ctle_gain = ($plus - minus) / 0.02
set ctle_gain = $&ctle_gain
print ctle_gain
setplot const
destroy all

* residual at the slicer input by bisection over +-16 mV. The pads are shared, so every
* distinct trial level gets a slot of one clock cycle after a first cycle for the kickback:
* slot s decides at the edge at 2.1 + 2s ns, and its pad level steps in at 2s + 0.6 ns.
let low = vector(5) * 0 - 16
let high = vector(5) * 0 + 16
let slot = vector(5) * 0
let level = vector(5) * 0
let step = 0
while step < 6
  let mid = (low + high) / 2
  let new1 = mid[1] ne mid[0]
  let new2 = (mid[2] ne mid[0]) * (mid[2] ne mid[1])
  let new3 = (mid[3] ne mid[0]) * (mid[3] ne mid[1]) * (mid[3] ne mid[2])
  let new4 = (mid[4] ne mid[0]) * (mid[4] ne mid[1]) * (mid[4] ne mid[2]) * (mid[4] ne mid[3])
  let slot[1] = new1
  let slot[2] = new2 * (1 + new1) + (1 - new2) * ((mid[2] ne mid[0]) * slot[1])
  let slot[3] = new3 * (1 + new1 + new2) + (1 - new3) * ((mid[3] ne mid[0]) * ((mid[3] eq mid[1]) * slot[1] + (mid[3] ne mid[1]) * slot[2]))
  let slot[4] = new4 * (1 + new1 + new2 + new3) + (1 - new4) * ((mid[4] ne mid[0]) * ((mid[4] eq mid[1]) * slot[1] + (mid[4] ne mid[1]) * ((mid[4] eq mid[2]) * slot[2] + (mid[4] ne mid[2]) * slot[3])))
  let slots = 1 + new1 + new2 + new3 + new4
  foreach s 0 1 2 3 4
    let level[$s] = (slot[0] eq $s) * mid[0] + new1 * (slot[1] eq $s) * mid[1] + new2 * (slot[2] eq $s) * mid[2] + new3 * (slot[3] eq $s) * mid[3] + new4 * (slot[4] eq $s) * mid[4]
  end
  let pad = level / 2000 / $ctle_gain
  foreach s 0 1 2 3 4
    let value = $vtx + pad[$s]
    set p$s = $&value
    let value = $vtx - pad[$s]
    set n$s = $&value
  end
  alter @vtp[pwl] = [ 0 $p0 2.6n $p0 2.66n $p1 4.6n $p1 4.66n $p2 6.6n $p2 6.66n $p3 8.6n $p3 8.66n $p4 20n $p4 ]
  alter @vtn[pwl] = [ 0 $n0 2.6n $n0 2.66n $n1 4.6n $n1 4.66n $n2 6.6n $n2 6.66n $n3 8.6n $n3 8.66n $n4 20n $n4 ]
  let stop = 1.95e-9 + 2e-9 * slots
  foreach k 0 1 2 3 4
    let when = 3.9e-9 + 2e-9 * slot[$k]
    set when$k = $&when
  end
  tran 20p $&stop 0 20p
  meas tran out0 find v(sp0) at=$when0
  meas tran out1 find v(sp1) at=$when1
  meas tran out2 find v(sp2) at=$when2
  meas tran out3 find v(sp3) at=$when3
  meas tran out4 find v(sp4) at=$when4
  foreach k 0 1 2 3 4
    let one = out$k gt $supply / 2
    set one$k = $&one
  end
  setplot const
  destroy all
  let ones[0] = $one0
  let ones[1] = $one1
  let ones[2] = $one2
  let ones[3] = $one3
  let ones[4] = $one4
  let high = ones * mid + (1 - ones) * high
  let low = ones * low + (1 - ones) * mid
  let step = step + 1
end

* a search that ends at either edge reports the edge
let residual = (low + high) / 2
let residual = residual + (high ge 16) * (16 - residual) + (low le -16) * (-16 - residual)
foreach k 0 1 2 3 4
  let code = codes[$k]
  let mv = residual[$k]
  echo slicer $k code $&code residual $&mv mV
end
let residual_offset_mv = vecmax(abs(residual))
print residual_offset_mv
.endc
.end
