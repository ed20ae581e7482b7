read and hold static noise margin of the bit cell

vsupply vdd 0 {vdd}
vground vss 0 0
vsweep sweep vss 0

* read copies
xread_q vdd vdd vdd vdd vss bitcell
xread_qb vdd vdd vdd vdd vss bitcell

* hold copies
xhold_q vdd vdd vss vdd vss bitcell
xhold_qb vdd vdd vss vdd vss bitcell

* the sweep forces one storage node of each copy to open the loop. each butterfly takes its two
* halves from separate copies, which keeps an independent mismatch draw on every device.
vforce_read_q xread_q.q sweep 0
vforce_read_qb xread_qb.qb sweep 0
vforce_hold_q xhold_q.q sweep 0
vforce_hold_qb xhold_qb.qb sweep 0

.dc vsweep 0 {vdd} 2m

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata snm.dat v(sweep) v(xread_q.qb) v(xread_qb.q) v(xhold_q.qb) v(xhold_qb.q)
.endc

.end
