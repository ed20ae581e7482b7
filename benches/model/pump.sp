eupcram pump on the bit slice with one column, warm-up, recycling writes and fast writes
.include $ROOT/spice/column.spice
.include $ROOT/spice/bitslice.spice

* supplies, one precharge source for the written column, one for the data lines, one for the idle columns
vvdd vdd 0 pwl(0 0 1n {vdd})
vvbench vbench 0 pwl(0 0 1n {vdd})
vvslice vslice 0 pwl(0 0 1n {vdd})
vvpre_c0 vpre_c0 0 pwl(0 0 1n {vdd})
vvpre_dl vpre_dl 0 pwl(0 0 1n {vdd})
vvpre_idle vpre_idle 0 pwl(0 0 1n {vdd})

* control drivers
xdrive_rst_n src_rst_n 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
xdrive_clear src_clear 0 0 vbench vbench clear_line sky130_fd_sc_hd__buf_2
xdrive_pre_n src_pre_n 0 0 vbench vbench pre_n sky130_fd_sc_hd__buf_8
xdrive_wen src_wen 0 0 vbench vbench wen sky130_fd_sc_hd__buf_2
xdrive_share src_share 0 0 vbench vbench share_line sky130_fd_sc_hd__buf_2
xdrive_recycle src_recycle 0 0 vbench vbench recycle_line sky130_fd_sc_hd__buf_2
xdrive_d src_d 0 0 vbench vbench d sky130_fd_sc_hd__buf_1
xdrive_sel0 src_sel0 0 0 vbench vbench sel0 sky130_fd_sc_hd__buf_2
xdrive_sel_n0 src_sel_n0 0 0 vbench vbench sel_n0 sky130_fd_sc_hd__buf_2
xdrive_sae 0 0 0 vbench vbench sae sky130_fd_sc_hd__buf_2

* pump control lines, each with a quarter of the macro's wire
cwire_share share_line 0 2.5f
cwire_recycle recycle_line 0 2.5f
cwire_clear clear_line 0 2.5f

* word line through the macro's driver, with the other bits' cells as load
xdrive_wl0 src_wl0 0 0 vbench vbench wl_in0 sky130_fd_sc_hd__buf_2
xword_0 wl_in0 wl0 vdd 0 wldriver
xwordload_0_1 vdd vdd wl0 vdd 0 bitcell
xwordload_0_2 vdd vdd wl0 vdd 0 bitcell
xwordload_0_3 vdd vdd wl0 vdd 0 bitcell
cwire_wl0 wl0 0 8f

* column 0 written
xcolumn_0 bl_0 br_0 wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n vpre_c0 vdd 0 column
* the other three columns, never opened, metered together for their leakage
xcolumn_1 bl_1 br_1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n vpre_idle vdd 0 column
xcolumn_2 bl_2 br_2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n vpre_idle vdd 0 column
xcolumn_3 bl_3 br_3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n vpre_idle vdd 0 column

xslice bl_0 br_0 bl_1 br_1 bl_2 br_2 bl_3 br_3
+ sel0 0 0 0 sel_n0 vbench vbench vbench d wen share_line recycle_line clear_line pre_n sae rst_n q
+ vslice vpre_dl 0 bitslice

* output load
xcapture 0 q 0 0 vbench vbench capture sky130_fd_sc_hd__dfxtp_1
cload q 0 10f

.include $ROOT/benches/stimulus/pump.inc
.save v(share_line) v(recycle_line) v(pre_n) v(wen) v(d) v(wl0) v(bl_0) v(br_0)
.save v(xslice.dl) v(xslice.dlb) i(vvpre_c0) i(vvpre_dl) i(vvpre_idle)
* tight charge tolerance, as in the slice bench, because the default moves a write's charge by 1 %
.options chgtol=1e-16
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata pump.dat all
.endc
.end
