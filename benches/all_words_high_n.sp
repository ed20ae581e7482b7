eupcram all words, fast writes at 100 MHz then reads, data = not address[5:2]
.include $ROOT/benches/harness.inc
.include $ROOT/benches/pattern_probes.inc
.include $ROOT/benches/stimulus/all_words_high_n.inc
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata pattern.dat all
.endc
.end
