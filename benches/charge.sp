eupcram bit-line charge of one bit, recycling writes against fast writes
.include $ROOT/spice/rowdec.spice
.include $ROOT/spice/coldec.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/bitslice.spice
.include $ROOT/spice/wlreplica.spice

.options klu

* supplies, one precharge source for each column and one for the data lines
vvdd vdd 0 pwl(0 0 1n {vdd})
vvddl vddl 0 pwl(0 0 1n {vdd})
vvslice vslice 0 pwl(0 0 1n {vdd})
vvpre_c0 vpre_c0 0 pwl(0 0 1n {vdd})
vvpre_c1 vpre_c1 0 pwl(0 0 1n {vdd})
vvpre_c2 vpre_c2 0 pwl(0 0 1n {vdd})
vvpre_c3 vpre_c3 0 pwl(0 0 1n {vdd})
vvpre_dl vpre_dl 0 pwl(0 0 1n {vdd})

.include $ROOT/benches/drivers.inc

xctrl clk rst_n req we mode addr5 addr4 addr3 addr2 addr1 addr0 din3 din2 din1 din0 ready
+ a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 pre_n col_en wl_en wen share recycle clear rd vddl 0 eupcram_ctrl
xrowdec a5 a4 a3 a2 a1 a0 wl_en
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 wl32 wl33 wl34 wl35 wl36 wl37 wl38 wl39 wl40 wl41 wl42 wl43 wl44 wl45 wl46 wl47 wl48 wl49 wl50 wl51 wl52 wl53 wl54 wl55 wl56 wl57 wl58 wl59 wl60 wl61 wl62 wl63
+ vdd 0 rowdec
xcoldec a1 a0 col_en sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3 vdd 0 coldec
xreplica rd go vdd 0 wlreplica
xtimer go sae vdd 0 sensetimer

xcolumn_0 bl_0 br_0
+ wl0 wl4 wl8 wl12 wl16 wl20 wl24 wl28 wl32 wl36 wl40 wl44 wl48 wl52 wl56 wl60
+ pre_n vpre_c0 vdd 0 column
xcolumn_1 bl_1 br_1
+ wl1 wl5 wl9 wl13 wl17 wl21 wl25 wl29 wl33 wl37 wl41 wl45 wl49 wl53 wl57 wl61
+ pre_n vpre_c1 vdd 0 column
xcolumn_2 bl_2 br_2
+ wl2 wl6 wl10 wl14 wl18 wl22 wl26 wl30 wl34 wl38 wl42 wl46 wl50 wl54 wl58 wl62
+ pre_n vpre_c2 vdd 0 column
xcolumn_3 bl_3 br_3
+ wl3 wl7 wl11 wl15 wl19 wl23 wl27 wl31 wl35 wl39 wl43 wl47 wl51 wl55 wl59 wl63
+ pre_n vpre_c3 vdd 0 column
xslice bl_0 br_0 bl_1 br_1 bl_2 br_2 bl_3 br_3
+ sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3 d0 wen share_bit recycle_bit clear_bit pre_n sae rst_n dout0
+ vslice vpre_dl 0 bitslice
xcapture0 clk dout0 0 0 vbench vbench capture0 sky130_fd_sc_hd__dfxtp_1
cload0 dout0 0 10f

* the other three bits' cells on the word lines that the traffic opens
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

* wire load estimates of the macro's control lines
cwire_pre_n pre_n 0 30f
cwire_col_en col_en 0 10f
cwire_wl_en wl_en 0 10f
cwire_wen wen 0 10f
cwire_share share 0 7.5f
cwire_recycle recycle 0 7.5f
cwire_clear clear 0 7.5f

* the pump's control lines metered into this bit, with its quarter of each wire
vmeter_share share share_bit 0
vmeter_recycle recycle recycle_bit 0
vmeter_clear clear clear_bit 0
cwire_share_bit share_bit 0 2.5f
cwire_recycle_bit recycle_bit 0 2.5f
cwire_clear_bit clear_bit 0 2.5f
cwire_rd rd 0 10f
cwire_sae sae 0 10f
cwire_a0 a0 0 10f
cwire_a1 a1 0 10f
cwire_a2 a2 0 10f
cwire_a3 a3 0 10f
cwire_a4 a4 0 10f
cwire_a5 a5 0 10f
cwire_d0 d0 0 10f
cwire_d1 d1 0 10f
cwire_d2 d2 0 10f
cwire_d3 d3 0 10f

.include $ROOT/benches/stimulus/charge.inc

* The cells of the traffic are set opposite to their first write during reset, so that
* every write flips its cell without the fast writes that would otherwise set them.
vcellset cellset 0 pwl(0 1 6n 1 6.1n 0)
.model cellset_switch sw vt=0.5 ron=1k roff=1e15
sset_0 xcolumn_0.xcell0_qb 0 cellset 0 cellset_switch
sset_1 xcolumn_1.xcell0_q 0 cellset 0 cellset_switch
sset_2 xcolumn_2.xcell0_qb 0 cellset 0 cellset_switch
sset_3 xcolumn_3.xcell0_q 0 cellset 0 cellset_switch

.save v(share) v(recycle) v(clear) v(pre_n) v(wl0) v(wl1) v(wl2) v(wl3)
.save v(xslice.dl) v(xslice.dlb) v(xslice.xpump.out) v(xslice.xpump.cap1) v(xslice.xpump.cap2)
.save v(bl_0) v(br_0) v(bl_1) v(br_1) v(bl_2) v(br_2) v(bl_3) v(br_3)
.save i(vvpre_c0) i(vvpre_c1) i(vvpre_c2) i(vvpre_c3) i(vvpre_dl) i(vvslice)
.save i(vmeter_share) i(vmeter_recycle) i(vmeter_clear)
* tight charge tolerance, because the default lets the step skip over switch edges and moves a write's charge by 1 %
.options chgtol=1e-16
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata charge.dat all
.endc
.end
