eupcram supply current of each block, fast writes and reads alternating at 50 MHz
.include $ROOT/benches/harness_metered.inc
.include $ROOT/benches/stimulus/current_fast.inc

* 1 Tohm on every node, which KLU needs on the drawn columns (current bench)
.options rshunt=1e12
.save i(vvdd) i(vvpre) i(vvddl)
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata current.dat all
.endc
.end
