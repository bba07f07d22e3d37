mon_slicer threshold against the ladder levels, and its enable
.include corner.spice
.include cells.spice
.param vcm={vdd-0.45}

vdd vdd 0 {vdd}
vddm vddm 0 {vdd}
vss vss 0 0
ven en 0 {vdd}

* dc input through 50 ohm per leg
vip sip 0 {vcm}
vin sin 0 {vcm}
rip sip inp 50
rin sin inn 50

* clock: 60 ps ramps through 100 ohm, rising edges at 0.1 ns and 2.1 ns
vck sck 0 pulse(0 {vdd} 0.1n 60p 60p 0.94n 2n)
rck sck clk 100

* bias cell stand-in: 20 uA into a pmos mirror (w 4 um, l 1 um), as the bias cell's outputs are pmos mirrors
iref pd 0 {20u*bias_scale}
xpd pd pd vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xpo ibias pd vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
vib ibias_probe ibias 0
vl0 level[0] 0 0
vl1 level[1] 0 0
vl2 level[2] 0 0
vl3 level[3] 0 0
xlad refp refn level[3] level[2] level[1] level[0] en vdd vss ladder
vt0 trim[0] 0 0
vt1 trim[1] 0 0
vt2 trim[2] 0 0
vt3 trim[3] 0 0
vt4 trim[4] 0 0
vt5 trim[5] 0 0
vt6 trim[6] 0 0
xdut inp inn refp refn clk en outp outn trim[6] trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] ibias_probe vddm vss mon_slicer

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

* each case is a ladder level and a trim code
compose levels values 0 7 8 9 15 8 8
compose codes values 0 0 0 0 0 (-64) 63
let thresholds = levels * 0
let k = 0
while k < length(levels)
  let code = levels[k]
  let bit = 0
  while bit < 4
    let value = $supply * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
    alter vl$&bit dc = $&value
    let bit = bit + 1
  end
  let trim = codes[k]
  let unsigned = trim + 128 * (trim lt 0)
  let bit = 0
  while bit < 7
    let value = $supply * (floor(unsigned / 2^bit) - 2 * floor(unsigned / 2^(bit + 1)))
    alter vt$&bit dc = $&value
    let bit = bit + 1
  end
  let low = -0.3
  let high = 0.3
  let step = 0
  while step < 15
    let mid = (low + high) / 2
    let vp = $cm + mid / 2
    let vn = $cm - mid / 2
    alter vip dc = $&vp
    alter vin dc = $&vn
    tran 20p 4n
    meas tran vout find v(outp) at=3.9n
    meas tran vrefp find v(refp) at=2.1n
    meas tran vrefn find v(refn) at=2.1n
    let one = vout gt $supply / 2
    set one = $&one
    let ref_mv = 1000 * (vrefp - vrefn)
    set ref = $&ref_mv
    setplot const
    destroy all
    if $one > 0
      let high = mid
    else
      let low = mid
    end
    let step = step + 1
  end
  let thresholds[k] = 500 * (low + high)
  let threshold_mv = thresholds[k]
  echo level $&code trim $&trim threshold_mv $&threshold_mv ladder_mv $ref
  let k = k + 1
end
let gain_mv_per_level = (thresholds[4] - thresholds[0]) / 15
let level8_threshold_mv = thresholds[2]
let trim_lsb_mv = (thresholds[6] - thresholds[5]) / 127
print gain_mv_per_level level8_threshold_mv trim_lsb_mv

* enable low: clock stopped, outputs held, no current; input at +5 mV, level 8, code 0
let vp = $cm + 0.0025
let vn = $cm - 0.0025
alter vip dc = $&vp
alter vin dc = $&vn
let bit = 0
while bit < 7
  alter vt$&bit dc = 0
  let bit = bit + 1
end
alter ven dc = 0
tran 20p 8n
meas tran iddm avg i(vddm) from=4.1n to=8.1n
meas tran ipin avg i(vib) from=4.1n to=8.1n
meas tran outp_off find v(outp) at=8n
meas tran outn_off find v(outn) at=8n
let off_supply_ua = -1e6 * iddm
let off_ibias_ua = 1e6 * ipin
print off_supply_ua off_ibias_ua outp_off outn_off
alter ven dc = $supply
tran 20p 8n
meas tran iddm avg i(vddm) from=4.1n to=8.1n
meas tran ipin avg i(vib) from=4.1n to=8.1n
let on_supply_ua = -1e6 * iddm
let on_ibias_ua = 1e6 * ipin
print on_supply_ua on_ibias_ua
.endc
.end
