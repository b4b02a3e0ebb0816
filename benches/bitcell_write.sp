* bitcell_write : write trip, bitline lowered on the side that holds 1

* q = 1 lowered on WBL, q = 0 lowered on WBLB
xone wwl fall vdd rwl vdd vdd 0 cim_bitcell
xzero wwl vdd fall rwl vdd vdd 0 cim_bitcell
.nodeset v(xone.q)={vdd} v(xone.qb)=0 v(xzero.q)=0 v(xzero.qb)={vdd}

vvdd vdd 0 {vdd}
vwwl wwl 0 {vdd}
vrwl rwl 0 0
vfall fall 0 {vdd}

.dc vfall {vdd} 0 -1m
.meas dc trip_one find v(fall) when v(xone.q)=v(xone.qb)
.meas dc trip_zero find v(fall) when v(xzero.q)=v(xzero.qb)
.meas dc trip_one_mv param='1000*trip_one'
.meas dc trip_zero_mv param='1000*trip_zero'
.meas dc write_trip_mv param='1000*min(trip_one, trip_zero)'
.end
