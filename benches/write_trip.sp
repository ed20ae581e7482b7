write trip point of the bit cell

vsupply vdd 0 {vdd}
vground vss 0 0
vbl bl vss {vdd}

xcell bl vdd vdd vdd vss bitcell

* the cell is bistable at the start of the sweep, and nodeset selects the stored 1
.nodeset v(xcell.q)={vdd} v(xcell.qb)=0

.dc vbl {vdd} 0 -1m

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata write_trip.dat v(bl) v(xcell.q) v(xcell.qb)
.endc

.end
