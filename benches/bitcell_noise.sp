* bitcell_noise : hold SNM by series noise sources in the latch, raised until the cell flips
.include @header@
.include @netlist@

* the netlist is the cell with its latch gates behind vnoise_q and vnoise_qb
xone wwl vdd vdd rwl vdd vdd 0 cim_bitcell
xzero wwl vdd vdd rwl vdd vdd 0 cim_bitcell
.nodeset v(xone.q)=@supply@ v(xone.qb)=0 v(xzero.q)=0 v(xzero.qb)=@supply@

vvdd vdd 0 @supply@
vwwl wwl 0 0
vrwl rwl 0 0

.control
* bookkeeping vectors live in the const plot, which every later op plot can read
let top = @top@
let down = -top
let hold_one = 0
let hold_zero = 0
let flip_one = 0
let flip_zero = 0
let low_one = 0
let high_one = top
let low_zero = 0
let high_zero = top
let mid_one = 0
let mid_zero = 0
let down_one = 0
let down_zero = 0
let count = 0

* both states must hold with no noise and flip at the top of the bracket
op
let hold_one = v(xone.q) - v(xone.qb)
let hold_zero = v(xzero.qb) - v(xzero.q)
alter v.xone.vnoise_q dc = $&top
alter v.xone.vnoise_qb dc = $&down
alter v.xzero.vnoise_q dc = $&down
alter v.xzero.vnoise_qb dc = $&top
op
let flip_one = v(xone.qb) - v(xone.q)
let flip_zero = v(xzero.q) - v(xzero.qb)
print hold_one hold_zero flip_one flip_zero

* bisection, each pair of sources pushing towards the other state
while count < @steps@
  let mid_one = (low_one + high_one) / 2
  let mid_zero = (low_zero + high_zero) / 2
  let down_one = -mid_one
  let down_zero = -mid_zero
  alter v.xone.vnoise_q dc = $&mid_one
  alter v.xone.vnoise_qb dc = $&down_one
  alter v.xzero.vnoise_q dc = $&down_zero
  alter v.xzero.vnoise_qb dc = $&mid_zero
  op
  if v(xone.q) > v(xone.qb)
    let low_one = mid_one
  else
    let high_one = mid_one
  end
  if v(xzero.qb) > v(xzero.q)
    let low_zero = mid_zero
  else
    let high_zero = mid_zero
  end
  let count = count + 1
end
let noise_one_mv = 1000 * (low_one + high_one) / 2
let noise_zero_mv = 1000 * (low_zero + high_zero) / 2
print noise_one_mv noise_zero_mv
.endc
.end
