bit slice charge of a recycling write after an idle, against the write before it

* supplies, ramped from zero
vvdd vdd 0 pwl(0 0 1n {vdd})
vvpre vpre 0 pwl(0 0 1n {vdd})
vvbench vbench 0 pwl(0 0 1n {vdd})

* The schedule of pump_levels with everything from 120 ns on delayed by an idle: reset with the
* pump cleared until 10 ns, a warm-up share, five recycling writes of 1 and 0 in turn, the idle
* with the column precharged, a sixth recycling write, then fast writes of 1 and 0. The idle is
* one refresh interval of the sequencer, 512 periods of 5 ns, and the few periods that the
* refresh may wait for an operation to end.
.param idle = 2.6u
vsrc_rst_n src_rst_n 0 pwl(0n 0 10n 0 10.1n {vdd})
vsrc_clear src_clear 0 pwl(0n {vdd} 10n {vdd} 10.1n 0)
vsrc_pre_n src_pre_n 0 pwl(0n 0 10n 0 10.1n {vdd} 17.5n {vdd} 17.6n 0 20n 0 20.1n {vdd} 37.5n {vdd} 37.6n 0 40n 0 40.1n {vdd} 57.5n {vdd} 57.6n 0 60n 0 60.1n {vdd} 77.5n {vdd} 77.6n 0 80n 0 80.1n {vdd} 97.5n {vdd} 97.6n 0 100n 0 100.1n {vdd} 117.5n {vdd} 117.6n 0 {idle+120n} 0 {idle+120.1n} {vdd} {idle+137.5n} {vdd} {idle+137.6n} 0 {idle+140n} 0 {idle+140.1n} {vdd} {idle+147.5n} {vdd} {idle+147.6n} 0 {idle+150n} 0 {idle+150.1n} {vdd} {idle+157.5n} {vdd} {idle+157.6n} 0)
vsrc_sel0 src_sel0 0 pwl(0n 0 10n 0 10.1n {vdd} 17.5n {vdd} 17.6n 0 20n 0 20.1n {vdd} 37.5n {vdd} 37.6n 0 40n 0 40.1n {vdd} 57.5n {vdd} 57.6n 0 60n 0 60.1n {vdd} 77.5n {vdd} 77.6n 0 80n 0 80.1n {vdd} 97.5n {vdd} 97.6n 0 100n 0 100.1n {vdd} 117.5n {vdd} 117.6n 0 {idle+120n} 0 {idle+120.1n} {vdd} {idle+137.5n} {vdd} {idle+137.6n} 0 {idle+140n} 0 {idle+140.1n} {vdd} {idle+147.5n} {vdd} {idle+147.6n} 0 {idle+150n} 0 {idle+150.1n} {vdd} {idle+157.5n} {vdd} {idle+157.6n} 0)
vsrc_wl0 src_wl0 0 pwl(0n 0 27.5n 0 27.6n {vdd} 30n {vdd} 30.1n 0 47.5n 0 47.6n {vdd} 50n {vdd} 50.1n 0 67.5n 0 67.6n {vdd} 70n {vdd} 70.1n 0 87.5n 0 87.6n {vdd} 90n {vdd} 90.1n 0 107.5n 0 107.6n {vdd} 110n {vdd} 110.1n 0 {idle+127.5n} 0 {idle+127.6n} {vdd} {idle+130n} {vdd} {idle+130.1n} 0 {idle+142.5n} 0 {idle+142.6n} {vdd} {idle+145n} {vdd} {idle+145.1n} 0 {idle+152.5n} 0 {idle+152.6n} {vdd} {idle+155n} {vdd} {idle+155.1n} 0)
vsrc_wen src_wen 0 pwl(0n 0 27.5n 0 27.6n {vdd} 30n {vdd} 30.1n 0 47.5n 0 47.6n {vdd} 50n {vdd} 50.1n 0 67.5n 0 67.6n {vdd} 70n {vdd} 70.1n 0 87.5n 0 87.6n {vdd} 90n {vdd} 90.1n 0 107.5n 0 107.6n {vdd} 110n {vdd} 110.1n 0 {idle+127.5n} 0 {idle+127.6n} {vdd} {idle+130n} {vdd} {idle+130.1n} 0 {idle+142.5n} 0 {idle+142.6n} {vdd} {idle+145n} {vdd} {idle+145.1n} 0 {idle+152.5n} 0 {idle+152.6n} {vdd} {idle+155n} {vdd} {idle+155.1n} 0)
vsrc_d src_d 0 pwl(0n 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0 60n 0 60.1n {vdd} 80n {vdd} 80.1n 0 100n 0 100.1n {vdd} {idle+120n} {vdd} {idle+120.1n} 0 {idle+140n} 0 {idle+140.1n} {vdd} {idle+150n} {vdd} {idle+150.1n} 0)
vsrc_share src_share 0 pwl(0n 0 12.5n 0 12.6n {vdd} 15n {vdd} 15.1n 0 22.5n 0 22.6n {vdd} 25n {vdd} 25.1n 0 42.5n 0 42.6n {vdd} 45n {vdd} 45.1n 0 62.5n 0 62.6n {vdd} 65n {vdd} 65.1n 0 82.5n 0 82.6n {vdd} 85n {vdd} 85.1n 0 102.5n 0 102.6n {vdd} 105n {vdd} 105.1n 0 {idle+122.5n} 0 {idle+122.6n} {vdd} {idle+125n} {vdd} {idle+125.1n} 0)
vsrc_recycle src_recycle 0 pwl(0n 0 32.5n 0 32.6n {vdd} 35n {vdd} 35.1n 0 52.5n 0 52.6n {vdd} 55n {vdd} 55.1n 0 72.5n 0 72.6n {vdd} 75n {vdd} 75.1n 0 92.5n 0 92.6n {vdd} 95n {vdd} 95.1n 0 112.5n 0 112.6n {vdd} 115n {vdd} 115.1n 0 {idle+132.5n} 0 {idle+132.6n} {vdd} {idle+135n} {vdd} {idle+135.1n} 0)
vsrc_go src_go 0 pwl(0n 0)
vsrc_sel_n0 src_sel_n0 0 pwl(0n {vdd} 10n {vdd} 10.1n 0 17.5n 0 17.6n {vdd} 20n {vdd} 20.1n 0 37.5n 0 37.6n {vdd} 40n {vdd} 40.1n 0 57.5n 0 57.6n {vdd} 60n {vdd} 60.1n 0 77.5n 0 77.6n {vdd} 80n {vdd} 80.1n 0 97.5n 0 97.6n {vdd} 100n {vdd} 100.1n 0 117.5n 0 117.6n {vdd} {idle+120n} {vdd} {idle+120.1n} 0 {idle+137.5n} 0 {idle+137.6n} {vdd} {idle+140n} {vdd} {idle+140.1n} 0 {idle+147.5n} 0 {idle+147.6n} {vdd} {idle+150n} {vdd} {idle+150.1n} 0 {idle+157.5n} 0 {idle+157.6n} {vdd})

* input drivers
xdrive_rst_n src_rst_n 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
xdrive_clear src_clear 0 0 vbench vbench clear sky130_fd_sc_hd__buf_2
xdrive_pre_n src_pre_n 0 0 vbench vbench pre_n sky130_fd_sc_hd__buf_2
xdrive_sel0 src_sel0 0 0 vbench vbench sel0 sky130_fd_sc_hd__buf_2
xdrive_sel_n0 src_sel_n0 0 0 vbench vbench sel_n0 sky130_fd_sc_hd__buf_2
xdrive_wl0 src_wl0 0 0 vbench vbench wl0 sky130_fd_sc_hd__buf_2
xdrive_wen src_wen 0 0 vbench vbench wen sky130_fd_sc_hd__buf_2
xdrive_d src_d 0 0 vbench vbench d sky130_fd_sc_hd__buf_2
xdrive_share src_share 0 0 vbench vbench share sky130_fd_sc_hd__buf_2
xdrive_recycle src_recycle 0 0 vbench vbench recycle sky130_fd_sc_hd__buf_2
xdrive_go src_go 0 0 vbench vbench go sky130_fd_sc_hd__buf_2

* bit slice with column 0 and a precharged pair on the other three inputs
xslice bl0 br0 blu bru blu bru blu bru sel0 0 0 0 sel_n0 vdd vdd vdd
+ d wen share recycle clear pre_n sae rst_n q vdd vpre 0 bitslice
xcolumn bl0 br0 wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n vpre vdd 0 column
xunused blu bru pre_n vpre precharge

* bit-line wire loads of the unused pair, estimates
cblu blu 0 6f
cbru bru 0 6f

xtimer go sae vdd 0 sensetimer

* output load
xcapture 0 q 0 0 vbench vbench capture sky130_fd_sc_hd__dfxtp_1
cload q 0 10f

.include $ROOT/spice/column.spice
.include $ROOT/spice/bitslice.spice

.save v(share) v(recycle) v(wen) v(d) v(xslice.xpump.cap1) v(vdd) i(vvpre)
* Tight charge and relative tolerances resolve the precharge currents where they flow and
* let the step grow to 2 ns in the idle; a 10 ps bound gives the same ratios within 0.1 %.
.options chgtol=1e-16 reltol=1e-4
.tran 10p {idle+163n} 0 2n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata pump_idle.dat v(share) v(recycle) v(wen) v(d) v(xslice.xpump.cap1) v(vdd) i(vvpre)
.endc

.end
