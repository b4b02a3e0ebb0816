* bitcell_read : read stack current of one cell holding 1, RBL at VDD

xone 0 vdd vdd vdd rbl vdd 0 cim_bitcell
.nodeset v(xone.q)={vdd} v(xone.qb)=0

vvdd vdd 0 {vdd}
vrbl rbl 0 {vdd}

.control
op
let read_ua = -1e6 * i(vrbl)
print read_ua
.endc
.end
