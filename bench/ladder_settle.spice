ladder settling after a level step, loaded by a clocked mon_slicer
.include corner.spice
.include cells.spice
.param vcm={vdd-0.45}

vdd vdd 0 {vdd}
vss vss 0 0
vddm vddm 0 {vdd}
ven en 0 {vdd}

* level 0 to 15 at 1.2 ns, 60 ps edges from the register outputs
vstep lvl 0 pulse(0 {vdd} 1.2n 60p 60p 100n 200n)
xdut refp refn lvl lvl lvl lvl en vdd vss ladder

* load: the monitor slicer, clocked at 500 MHz, inputs at the ctle output common mode
vck sck 0 pulse(0 {vdd} 0.1n 60p 60p 0.94n 2n)
rck sck clk 100
vip sip 0 {vcm}
vin sin 0 {vcm}
rip sip inp 50
rin sin inn 50
ib vddm ibias {20u*bias_scale}
xmon inp inn refp refn clk en outp outn vss vss vss vss vss vss vss ibias vddm vss mon_slicer
cop outp 0 8f
con outn 0 8f

.control
set num_threads=1
tran 5p 40.1n
let diff = v(refp) - v(refn)
meas tran ripple pp diff from=38.1n to=40.1n
let samples = vector(20) * 0
let edge = 0
while edge < 20
  let t = 0.1n + 2n * edge
  meas tran sample find diff at=$&t
  let samples[edge] = 1000 * sample
  let edge = edge + 1
end
let final_mv = samples[19]
let settle_ns = 0
let edge = 0
while edge < 20
  if abs(samples[edge] - final_mv) > 0.5
    let settle_ns = 2 * edge + 2.1 - 1.2
  end
  let edge = edge + 1
end
let ripple_mv = 1000 * ripple
print final_mv ripple_mv settle_ns
.endc
.end
