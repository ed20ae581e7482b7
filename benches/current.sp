eupcram supply current of each block, recycling writes and reads alternating at 50 MHz
.include $ROOT/benches/harness_metered.inc
.include $ROOT/benches/stimulus/current.inc
.save i(vvdd) i(vvpre) i(vvddl)
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata current.dat all
.endc
.end
