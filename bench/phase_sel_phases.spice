phase_sel: sixteen monitor phases with the dco near 500 MHz (band 5, fine 181 at tt)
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

* the lane's six selectors with their tap rotation; the monitor steps through its codes
.param sel=0
vs3 s3 0 {vdd*(floor(sel/8)-2*floor(sel/16))}
vs2 s2 0 {vdd*(floor(sel/4)-2*floor(sel/8))}
vs1 s1 0 {vdd*(floor(sel/2)-2*floor(sel/4))}
vs0 s0 0 {vdd*(floor(sel/1)-2*floor(sel/2))}
vhi hi 0 {vdd}
vlo lo 0 0
xd0 p6 p5 p4 p3 p2 p1 p0 p7 lo hi lo lo hi od0p od0n vbn vbp vdd_sel 0 phase_sel
xd1 p2 p1 p0 p7 p6 p5 p4 p3 lo hi lo lo hi od1p od1n vbn vbp vdd_sel 0 phase_sel
xe0 p1 p0 p7 p6 p5 p4 p3 p2 lo lo lo lo hi oe0p oe0n vbn vbp vdd_sel 0 phase_sel
xe1 p5 p4 p3 p2 p1 p0 p7 p6 lo lo lo lo hi oe1p oe1n vbn vbp vdd_sel 0 phase_sel
xmon p5 p4 p3 p2 p1 p0 p7 p6 s3 s2 s1 s0 hi omp omn vbn vbp vdd_sel 0 phase_sel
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

* phase of the monitor output from the 270 deg tap (p6 - p2), both rising
foreach sel 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam sel=$sel
  reset
  tran 10p 34n
  let vref = v(p6) - v(p2)
  let vout = v(omp) - v(omn)
  meas tran tref when vref=0 rise=1 td=26n
  meas tran tnext when vref=0 rise=2 td=26n
  meas tran tout when vout=0 rise=1 td=$&tref
  let phase_ps = (tout - tref) * 1e12
  let period_ps = (tnext - tref) * 1e12
  echo sel $sel phase_ps $&phase_ps period_ps $&period_ps
  destroy
end
.endc
.end
