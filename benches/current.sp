eupcram supply current of each block, recycling writes and reads alternating at 50 MHz
.include $ROOT/benches/harness_metered.inc
.include $ROOT/benches/stimulus/current.inc

* With the drawn columns at the top level of the metered harness, KLU's Newton
* steps stop converging at the end of reset and the run cuts its step for an
* hour. A 1 Tohm shunt on every node restores normal steps, and all the shunts
* together draw well under 0.1 uA.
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
