eupcram pattern, fast writes at 100 MHz
.include $ROOT/benches/harness.inc
.include $ROOT/benches/pattern_probes.inc
* looser relative tolerance for run time (design notes, run time of a pattern run)
.options reltol=2e-3
.include $ROOT/benches/stimulus/pattern_fast.inc
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata pattern.dat all
.endc
.end
