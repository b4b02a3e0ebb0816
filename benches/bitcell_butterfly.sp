* bitcell_butterfly : hold butterfly, one storage node forced and the other recorded
.include @header@
.include @netlist@

* xq has Q forced, xqb has QB forced, both from one swept source
xq wwl vdd vdd rwl vdd vdd 0 cim_bitcell
xqb wwl vdd vdd rwl vdd vdd 0 cim_bitcell
vforce_q xq.q force 0
vforce_qb xqb.qb force 0

vvdd vdd 0 @supply@
vforce force 0 0
vwwl wwl 0 0
vrwl rwl 0 0

.control
dc vforce 0 @stop@ @step@
set wr_singlescale
set wr_vecnames
wrdata @output@ v(xq.qb) v(xqb.q)
.endc
.end
