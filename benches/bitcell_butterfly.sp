* bitcell_butterfly : butterfly, one storage node forced and the other recorded
.include @header@
.include @netlist@

* @q@ has Q forced and @qb@ has QB forced, both from one swept source
@duts@
vforce_q @q@.q force 0
vforce_qb @qb@.qb force 0
vvdd vdd 0 @supply@
vforce force 0 0

.control
dc vforce 0 @stop@ @step@
set wr_singlescale
set wr_vecnames
wrdata @output@ v(@q@.qb) v(@qb@.q)
.endc
.end
