eupcram bit slice alone with its four columns, recycling writes against fast writes
.include $ROOT/spice/column.spice
.include $ROOT/spice/bitslice.spice

* supplies, one precharge source for each column and one for the data lines
vvdd vdd 0 pwl(0 0 1n {vdd})
vvbench vbench 0 pwl(0 0 1n {vdd})
vvslice vslice 0 pwl(0 0 1n {vdd})
vvpre_c0 vpre_c0 0 pwl(0 0 1n {vdd})
vvpre_c1 vpre_c1 0 pwl(0 0 1n {vdd})
vvpre_c2 vpre_c2 0 pwl(0 0 1n {vdd})
vvpre_c3 vpre_c3 0 pwl(0 0 1n {vdd})
vvpre_dl vpre_dl 0 pwl(0 0 1n {vdd})

* control drivers
xdrive_rst_n src_rst_n 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
xdrive_clear src_clear 0 0 vbench vbench clear_line sky130_fd_sc_hd__buf_2
xdrive_pre_n src_pre_n 0 0 vbench vbench pre_n sky130_fd_sc_hd__buf_8
xdrive_wen src_wen 0 0 vbench vbench wen sky130_fd_sc_hd__buf_2
xdrive_share src_share 0 0 vbench vbench share_line sky130_fd_sc_hd__buf_2
xdrive_recycle src_recycle 0 0 vbench vbench recycle_line sky130_fd_sc_hd__buf_2
xdrive_d src_d 0 0 vbench vbench d sky130_fd_sc_hd__buf_1
xdrive_sel0 src_sel0 0 0 vbench vbench sel0 sky130_fd_sc_hd__buf_2
xdrive_sel1 src_sel1 0 0 vbench vbench sel1 sky130_fd_sc_hd__buf_2
xdrive_sel2 src_sel2 0 0 vbench vbench sel2 sky130_fd_sc_hd__buf_2
xdrive_sel3 src_sel3 0 0 vbench vbench sel3 sky130_fd_sc_hd__buf_2
xdrive_sel_n0 src_sel_n0 0 0 vbench vbench sel_n0 sky130_fd_sc_hd__buf_2
xdrive_sel_n1 src_sel_n1 0 0 vbench vbench sel_n1 sky130_fd_sc_hd__buf_2
xdrive_sel_n2 src_sel_n2 0 0 vbench vbench sel_n2 sky130_fd_sc_hd__buf_2
xdrive_sel_n3 src_sel_n3 0 0 vbench vbench sel_n3 sky130_fd_sc_hd__buf_2
xdrive_sae 0 0 0 vbench vbench sae sky130_fd_sc_hd__buf_2

* the pump's control lines metered into the slice, each with a quarter of the macro's wire
vmeter_share share_line share 0
vmeter_recycle recycle_line recycle 0
vmeter_clear clear_line clear 0
cwire_share share 0 2.5f
cwire_recycle recycle 0 2.5f
cwire_clear clear 0 2.5f

* word lines through the macro's driver, with the other bits' cells as load
xdrive_wl0 src_wl0 0 0 vbench vbench wl_in0 sky130_fd_sc_hd__buf_2
xdrive_wl1 src_wl1 0 0 vbench vbench wl_in1 sky130_fd_sc_hd__buf_2
xdrive_wl2 src_wl2 0 0 vbench vbench wl_in2 sky130_fd_sc_hd__buf_2
xdrive_wl3 src_wl3 0 0 vbench vbench wl_in3 sky130_fd_sc_hd__buf_2
xword_0 wl_in0 wl0 vdd 0 wldriver
xword_1 wl_in1 wl1 vdd 0 wldriver
xword_2 wl_in2 wl2 vdd 0 wldriver
xword_3 wl_in3 wl3 vdd 0 wldriver
xwordload_0_1 vdd vdd wl0 vdd 0 bitcell
xwordload_0_2 vdd vdd wl0 vdd 0 bitcell
xwordload_0_3 vdd vdd wl0 vdd 0 bitcell
xwordload_1_1 vdd vdd wl1 vdd 0 bitcell
xwordload_1_2 vdd vdd wl1 vdd 0 bitcell
xwordload_1_3 vdd vdd wl1 vdd 0 bitcell
xwordload_2_1 vdd vdd wl2 vdd 0 bitcell
xwordload_2_2 vdd vdd wl2 vdd 0 bitcell
xwordload_2_3 vdd vdd wl2 vdd 0 bitcell
xwordload_3_1 vdd vdd wl3 vdd 0 bitcell
xwordload_3_2 vdd vdd wl3 vdd 0 bitcell
xwordload_3_3 vdd vdd wl3 vdd 0 bitcell
cwire_wl0 wl0 0 8f
cwire_wl1 wl1 0 8f
cwire_wl2 wl2 0 8f
cwire_wl3 wl3 0 8f

* the four columns of the bit, row 0 of each opened by the traffic
xcolumn_0 bl_0 br_0 wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n vpre_c0 vdd 0 column
xcolumn_1 bl_1 br_1 wl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n vpre_c1 vdd 0 column
xcolumn_2 bl_2 br_2 wl2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n vpre_c2 vdd 0 column
xcolumn_3 bl_3 br_3 wl3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n vpre_c3 vdd 0 column

xslice bl_0 br_0 bl_1 br_1 bl_2 br_2 bl_3 br_3
+ sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3 d wen share recycle clear pre_n sae rst_n q
+ vslice vpre_dl 0 bitslice

* output load
xcapture 0 q 0 0 vbench vbench capture sky130_fd_sc_hd__dfxtp_1
cload q 0 10f

.include $ROOT/benches/stimulus/slice.inc
.save v(share) v(recycle) v(clear) v(pre_n) v(wen) v(d) v(wl0) v(wl1) v(wl2) v(wl3)
.save v(bl_0) v(br_0) v(bl_1) v(br_1) v(bl_2) v(br_2) v(bl_3) v(br_3)
.save v(xslice.dl) v(xslice.dlb) v(xslice.xpump.out) v(xslice.xpump.cap1) v(xslice.xpump.cap2)
.save i(vvpre_c0) i(vvpre_c1) i(vvpre_c2) i(vvpre_c3) i(vvpre_dl) i(vvslice)
.save i(vmeter_share) i(vmeter_recycle) i(vmeter_clear)
* tight charge tolerance, because the default lets the step skip over switch edges and moves a write's charge by 1 %
.options chgtol=1e-16
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata slice.dat all
.endc
.end
