* bitcell_leakage : hold current of one cell from every line, worse stored state

* one cell holding each state, each line from its own source
xone wwl1 wbl1 wblb1 rwl1 rbl1 vdd1 0 cim_bitcell
xzero wwl0 wbl0 wblb0 rwl0 rbl0 vdd0 0 cim_bitcell
.nodeset v(xone.q)={vdd} v(xone.qb)=0 v(xzero.q)=0 v(xzero.qb)={vdd}

vvdd1 vdd1 0 {vdd}
vwbl1 wbl1 0 {vdd}
vwblb1 wblb1 0 {vdd}
vrbl1 rbl1 0 {vdd}
vwwl1 wwl1 0 0
vrwl1 rwl1 0 0

vvdd0 vdd0 0 {vdd}
vwbl0 wbl0 0 {vdd}
vwblb0 wblb0 0 {vdd}
vrbl0 rbl0 0 {vdd}
vwwl0 wwl0 0 0
vrwl0 rwl0 0 0

.control
op
let leakage_one_pa = -1e12 * (i(vvdd1) + i(vwbl1) + i(vwblb1) + i(vrbl1))
let leakage_zero_pa = -1e12 * (i(vvdd0) + i(vwbl0) + i(vwblb0) + i(vrbl0))
let rbl_one_pa = -1e12 * i(vrbl1)
let leakage_pa = leakage_one_pa
if leakage_zero_pa > leakage_one_pa
  let leakage_pa = leakage_zero_pa
end
print leakage_one_pa leakage_zero_pa rbl_one_pa leakage_pa
.endc
.end
