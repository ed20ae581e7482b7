eupcram standby current, clock stopped after the warm-up
.include $ROOT/benches/harness.inc
.include $ROOT/benches/stimulus/standby.inc
.save i(vvdd) i(vvpre) i(vvddl)
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata current.dat all
.endc
.end
