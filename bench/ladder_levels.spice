ladder levels, string current and enable
.include corner.spice
.include cells.spice

vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vl0 level[0] 0 0
vl1 level[1] 0 0
vl2 level[2] 0 0
vl3 level[3] 0 0
xdut refp refn level[3] level[2] level[1] level[0] en vdd vss ladder

.control
set num_threads=1
op
let supply = v(vdd)
set supply = $&supply
setplot const
destroy all
let steps = vector(16) * 0
let cms = vector(16) * 0
let level = 0
while level < 16
  let bit = 0
  while bit < 4
    let bv = $supply * (floor(level / 2^bit) - 2 * floor(level / 2^(bit + 1)))
    alter vl$&bit dc = $&bv
    let bit = bit + 1
  end
  op
  let diff_mv = 1000 * (v(refp) - v(refn))
  let cm_v = (v(refp) + v(refn)) / 2
  let current_ua = -1e6 * i(vdd)
  set d = $&diff_mv
  set c = $&cm_v
  set i = $&current_ua
  setplot const
  destroy all
  let steps[level] = $d
  let cms[level] = $c
  echo level $&level diff_mv $d cm_v $c current_ua $i
  let level = level + 1
end
let ideal = (vector(16) - 8) * 24
let error_mv = steps - ideal
let lsb_mv = (steps[15] - steps[0]) / 15
let worst_error_mv = vecmax(abs(error_mv))
let level8_mv = steps[8]
let dnl = vector(15)
let k = 0
while k < 15
  let dnl[k] = steps[k + 1] - steps[k]
  let k = k + 1
end
let step_min_mv = vecmin(dnl)
let step_max_mv = vecmax(dnl)
print lsb_mv level8_mv worst_error_mv step_min_mv step_max_mv
alter ven dc = 0
op
let off_current_ua = -1e6 * i(vdd)
print off_current_ua v(refp) v(refn)
.endc
.end
