mon_slicer decisions at a fixed input against the time-step limit, monitor beside a data slicer
.include corner.spice
.include cells.spice
.param vcm={vdd-0.45}
.param vin=2m

vdd vdd 0 {vdd}
vss vss 0 0

* bias
ibias_in ibias_in 0 {20u*bias_scale}
xbias ibias_in ib6 ib5 ib4 ib3 ib2 ib1 ib0 vdd vdd vss bias
rib0 ib0 0 10k
rib1 ib1 0 10k
rib3 ib3 0 10k
rib4 ib4 0 10k
rib5 ib5 0 10k

* clocks, one buffer a slicer, 60 ps edges through 100 ohm
vck0 sck0 0 pulse(0 {vdd} 0.1n 60p 60p 0.94n 2n)
vck4 sck4 0 pulse(0 {vdd} 0.1n 60p 60p 0.94n 2n)
rck0 sck0 ck0 100
rck4 sck4 ck4 100

* ladder at level 8
xlad refp refn vdd vss vss vss vdd vdd vss ladder

* the same dc input difference on both slicers, 50 ohm a leg, trim code 0
vp0 sp0 0 {vcm+vin/2}
vn0 sn0 0 {vcm-vin/2}
rp0 sp0 in0p 50
rn0 sn0 in0n 50
vp4 sp4 0 {vcm+vin/2}
vn4 sn4 0 {vcm-vin/2}
rp4 sp4 in4p 50
rn4 sn4 in4n 50
x0 in0p in0n ck0 o0p o0n vss vss vss vss vss vss vss ib2 vdd vss slicer
x4 in4p in4n refp refn ck4 vdd o4p o4n vss vss vss vss vss vss vss ib6 vdd vss mon_slicer
c0p o0p 0 8f
c0n o0n 0 8f
c4p o4p 0 8f
c4n o4n 0 8f

.control
set num_threads=1
option noopiter

* 24 decisions at each step limit
foreach limit 40p 20p 10p
  tran 5p 48n 0 $limit
  let data = 0
  let monitor = 0
  let edge = 0
  while edge < 24
    let when = 1.9e-9 + 2e-9 * edge
    meas tran d find v(o0p) at=$&when
    meas tran m find v(o4p) at=$&when
    let data = data + (d gt v(vdd)[0] / 2)
    let monitor = monitor + (m gt v(vdd)[0] / 2)
    let edge = edge + 1
  end
  echo data_ones_$limit = $&data
  echo monitor_ones_$limit = $&monitor
  setplot const
  destroy all
end
.endc
.end
