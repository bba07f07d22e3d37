dco frequency, supply current and start-up over band and fine codes
.include corner.spice
.include cells.spice
.options klu

* own supply for the dco, a second one for its phase_sel loads
vdco vdd_dco 0 {vdd}
vsel vdd_sel 0 {vdd}
ibias vdd_dco ib {20u*bias_scale}
ven en 0 pwl 0 0 0.5n 0 0.55n {vdd}

* code = 256 band + fine
.param code=1461
.param band={floor(code/256)}
.param fine={code-256*band}
vb3 b3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb0 b0 0 {vdd*(floor(band/1)-2*floor(band/2))}
vf7 f7 0 {vdd*(floor(fine/128)-2*floor(fine/256))}
vf6 f6 0 {vdd*(floor(fine/64)-2*floor(fine/128))}
vf5 f5 0 {vdd*(floor(fine/32)-2*floor(fine/64))}
vf4 f4 0 {vdd*(floor(fine/16)-2*floor(fine/32))}
vf3 f3 0 {vdd*(floor(fine/8)-2*floor(fine/16))}
vf2 f2 0 {vdd*(floor(fine/4)-2*floor(fine/8))}
vf1 f1 0 {vdd*(floor(fine/2)-2*floor(fine/4))}
vf0 f0 0 {vdd*(floor(fine/1)-2*floor(fine/2))}

xdco p7 p6 p5 p4 p3 p2 p1 p0 b3 b2 b1 b0 f7 f6 f5 f4 f3 f2 f1 f0 en ib vbn vbp vdd_dco 0 dco

* the lane's six selectors with their tap rotation; monitor gated
vhi hi 0 {vdd}
vlo lo 0 0
xd0 p6 p5 p4 p3 p2 p1 p0 p7 lo hi lo lo hi od0p od0n vbn vbp vdd_sel 0 phase_sel
xd1 p2 p1 p0 p7 p6 p5 p4 p3 lo hi lo lo hi od1p od1n vbn vbp vdd_sel 0 phase_sel
xe0 p1 p0 p7 p6 p5 p4 p3 p2 lo lo lo lo hi oe0p oe0n vbn vbp vdd_sel 0 phase_sel
xe1 p5 p4 p3 p2 p1 p0 p7 p6 lo lo lo lo hi oe1p oe1n vbn vbp vdd_sel 0 phase_sel
xmon p5 p4 p3 p2 p1 p0 p7 p6 hi lo lo lo lo omp omn vbn vbp vdd_sel 0 phase_sel
xdiv p6 p5 p4 p3 p2 p1 p0 p7 lo lo lo lo hi odvp odvn vbn vbp vdd_sel 0 phase_sel

* cml2cmos input estimate: 5 fF gate and 10 fF wire per side
cd0p od0p 0 15f
cd0n od0n 0 15f
cd1p od1p 0 15f
cd1n od1n 0 15f
ce0p oe0p 0 15f
ce0n oe0n 0 15f
ce1p oe1p 0 15f
ce1n oe1n 0 15f
cmp omp 0 15f
cmn omn 0 15f
cdvp odvp 0 15f
cdvn odvn 0 15f

.control
set num_threads=1
let vh = const.vdd

foreach code 0 1280 1461 1535 2688 4095
  alterparam code=$code
  reset
  tran 10p 44n
  let dd = v(p0) - v(p4)
  meas tran tfirst when dd=0 rise=1
  meas tran t1 when dd=0 rise=1 td=24n
  meas tran t2 when dd=0 rise=5 td=24n
  meas tran idco avg i(vdco) from=24n to=44n
  meas tran swing_hi max v(p0) from=24n to=44n
  meas tran swing_lo min v(p0) from=24n to=44n
  let f_mhz = 4 / (t2 - t1) / 1e6
  let p_mw = -idco * vh * 1e3
  let swing_mv = (swing_hi - swing_lo) * 1e3
  let start_ns = tfirst * 1e9
  echo code $code f_mhz $&f_mhz p_dco_mw $&p_mw swing_mv $&swing_mv first_edge_ns $&start_ns
  destroy
end
.endc
.end
