bit slice read and write under mismatch

* supplies, ramped from zero
vvdd vdd 0 pwl(0 0 1n {vdd})
vvpre vpre 0 pwl(0 0 1n {vdd})
vvbench vbench 0 pwl(0 0 1n {vdd})

* reset until 10 ns, then a fast write of 1, a read, a fast write of 0 and a read, 10 ns each
vsrc_rst_n src_rst_n 0 pwl(0n 0 10n 0 10.1n {vdd})
vsrc_clear src_clear 0 pwl(0n {vdd} 10n {vdd} 10.1n 0)
vsrc_pre_n src_pre_n 0 pwl(0n 0 10n 0 10.1n {vdd} 17.5n {vdd} 17.6n 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0 30n 0 30.1n {vdd} 37.5n {vdd} 37.6n 0 40n 0 40.1n {vdd} 45n {vdd} 45.1n 0)
vsrc_sel0 src_sel0 0 pwl(0n 0 10n 0 10.1n {vdd} 17.5n {vdd} 17.6n 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0 30n 0 30.1n {vdd} 37.5n {vdd} 37.6n 0 40n 0 40.1n {vdd} 45n {vdd} 45.1n 0)
vsrc_wl0 src_wl0 0 pwl(0n 0 12.5n 0 12.6n {vdd} 15n {vdd} 15.1n 0 20n 0 20.1n {vdd} 22.5n {vdd} 22.6n 0 32.5n 0 32.6n {vdd} 35n {vdd} 35.1n 0 40n 0 40.1n {vdd} 42.5n {vdd} 42.6n 0)
vsrc_wen src_wen 0 pwl(0n 0 12.5n 0 12.6n {vdd} 15n {vdd} 15.1n 0 32.5n 0 32.6n {vdd} 35n {vdd} 35.1n 0)
vsrc_d src_d 0 pwl(0n 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0)
vsrc_share src_share 0 pwl(0n 0)
vsrc_recycle src_recycle 0 pwl(0n 0)
vsrc_go src_go 0 pwl(0n 0 20n 0 20.1n {vdd} 22.5n {vdd} 22.6n 0 40n 0 40.1n {vdd} 42.5n {vdd} 42.6n 0)
vsrc_sel_n0 src_sel_n0 0 pwl(0n {vdd} 10n {vdd} 10.1n 0 17.5n 0 17.6n {vdd} 20n {vdd} 20.1n 0 25n 0 25.1n {vdd} 30n {vdd} 30.1n 0 37.5n 0 37.6n {vdd} 40n {vdd} 40.1n 0 45n 0 45.1n {vdd})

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

.save v(go) v(sae) v(bl0) v(br0) v(q) v(vdd)
.tran 10p 50n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata sense.dat v(go) v(sae) v(bl0) v(br0) v(q) v(vdd)
.endc

.end
