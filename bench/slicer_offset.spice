slicer trim gain and range by bisection on the input difference
.include corner.spice
.include cells.spice
.param vcm={vdd-0.45}

vdd vdd 0 {vdd}
vss vss 0 0

* dc input through 50 ohm per leg
vip sip 0 {vcm}
vin sin 0 {vcm}
rip sip inp 50
rin sin inn 50

* clock: 60 ps ramps through 100 ohm, rising edges at 0.1 ns and 2.1 ns
vck sck 0 pulse(0 {vdd} 0.1n 60p 60p 0.94n 2n)
rck sck clk 100

ib vdd ibias {20u*bias_scale}
vt0 trim[0] 0 0
vt1 trim[1] 0 0
vt2 trim[2] 0 0
vt3 trim[3] 0 0
vt4 trim[4] 0 0
vt5 trim[5] 0 0
vt6 trim[6] 0 0
xdut inp inn clk outp outn trim[6] trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] ibias vdd vss slicer

* load: demux data input, estimated 8 fF per output
cop outp 0 8f
con outn 0 8f

.control
set num_threads=1
op
let supply = v(vdd)
let cm = v(sip)
set supply = $&supply
set cm = $&cm
setplot const
destroy all

* 14 halvings of a 400 mV window leave 25 uV
compose codes values (-64) (-32) (-1) 0 1 32 63
let offsets = codes * 0
let k = 0
while k < length(codes)
  let code = codes[k]
  let unsigned = code + 128 * (code lt 0)
  let bit = 0
  while bit < 7
    let level = $supply * (floor(unsigned / 2^bit) - 2 * floor(unsigned / 2^(bit + 1)))
    alter vt$&bit dc = $&level
    let bit = bit + 1
  end
  let low = -0.2
  let high = 0.2
  let step = 0
  while step < 14
    let mid = (low + high) / 2
    let vp = $cm + mid / 2
    let vn = $cm - mid / 2
    alter vip dc = $&vp
    alter vin dc = $&vn
    tran 20p 4n
    meas tran vout find v(outp) at=3.9n
    * vectors made here belong to the tran plot, so the decision leaves it as a variable
    let one = vout gt $supply / 2
    set one = $&one
    setplot const
    destroy all
    if $one > 0
      let high = mid
    else
      let low = mid
    end
    let step = step + 1
  end
  let offsets[k] = 500 * (low + high)
  let offset_mv = offsets[k]
  echo code $&code offset_mv $&offset_mv
  let k = k + 1
end

let lsb_mv = (offsets[6] - offsets[0]) / 127
let range_low_mv = offsets[0]
let range_high_mv = offsets[6]
let offset_code0_mv = offsets[3]
let lsb_near0_mv = (offsets[4] - offsets[2]) / 2
print lsb_mv lsb_near0_mv range_low_mv range_high_mv offset_code0_mv
.endc
.end
