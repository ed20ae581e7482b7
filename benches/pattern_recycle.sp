eupcram pattern, recycling writes at 50 MHz
.include $ROOT/benches/harness.inc
.include $ROOT/benches/pattern_probes.inc
.include $ROOT/benches/stimulus/pattern_recycle.inc
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata pattern.dat all
.endc
.end
