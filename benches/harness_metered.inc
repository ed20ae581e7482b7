* generated from spice/eupcram.spice and benches/harness.inc by benches/post/metering.py, do not edit
* macro netlist above the leaf cells
.include $ROOT/spice/rowdec.spice
.include $ROOT/spice/coldec.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/bitslice.spice
.include $ROOT/spice/wlreplica.spice

* KLU sets up a matrix of this size minutes faster than the default solver
.options klu

* supplies, ramped from zero
vvdd vdd 0 pwl(0 0 1n {vdd})
vvpre vpre 0 pwl(0 0 1n {vdd})
vvddl vddl 0 pwl(0 0 1n {vdd})

.include $ROOT/benches/drivers.inc

* the macro's blocks, each supply pin and sequencer line metered
vmeter_ctrl_vddl vddl vddl_ctrl 0
vline_pre_n pre_n_ctrl pre_n 0
vline_wl_en wl_en_ctrl wl_en 0
vline_share share_ctrl share 0
vline_recycle recycle_ctrl recycle 0
vline_col_en col_en_ctrl col_en 0
vline_wen wen_ctrl wen 0
vline_rd rd_ctrl rd 0
vline_clear clear_ctrl clear 0
xctrl clk rst_n req we mode addr5 addr4 addr3 addr2 addr1 addr0 din3 din2 din1 din0 ready a5 a4 a3 a2 a1 a0 d3
+ d2 d1 d0 pre_n_ctrl col_en_ctrl wl_en_ctrl wen_ctrl share_ctrl recycle_ctrl clear_ctrl rd_ctrl vddl_ctrl 0
+ eupcram_ctrl
vmeter_rowdec_vdd vdd vdd_rowdec 0
xrowdec a5 a4 a3 a2 a1 a0 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16
+ wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 wl32 wl33 wl34 wl35 wl36 wl37
+ wl38 wl39 wl40 wl41 wl42 wl43 wl44 wl45 wl46 wl47 wl48 wl49 wl50 wl51 wl52 wl53 wl54 wl55 wl56 wl57 wl58
+ wl59 wl60 wl61 wl62 wl63 vdd_rowdec 0 rowdec
vmeter_coldec_vdd vdd vdd_coldec 0
xcoldec a1 a0 col_en sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3 vdd_coldec 0 coldec
vmeter_replica_vdd vdd vdd_replica 0
xreplica rd go vdd_replica 0 wlreplica
vmeter_timer_vdd vdd vdd_timer 0
xtimer go sae vdd_timer 0 sensetimer
vmeter_column_0_0_vdd vdd vdd_column_0_0 0
vmeter_column_0_0_vpre vpre vpre_column_0_0 0
xcolumn_0_0 bl_0_0 br_0_0 wl0 wl4 wl8 wl12 wl16 wl20 wl24 wl28 wl32 wl36 wl40 wl44 wl48 wl52 wl56 wl60 pre_n
+ vpre_column_0_0 vdd_column_0_0 0 column
vmeter_column_0_1_vdd vdd vdd_column_0_1 0
vmeter_column_0_1_vpre vpre vpre_column_0_1 0
xcolumn_0_1 bl_0_1 br_0_1 wl1 wl5 wl9 wl13 wl17 wl21 wl25 wl29 wl33 wl37 wl41 wl45 wl49 wl53 wl57 wl61 pre_n
+ vpre_column_0_1 vdd_column_0_1 0 column
vmeter_column_0_2_vdd vdd vdd_column_0_2 0
vmeter_column_0_2_vpre vpre vpre_column_0_2 0
xcolumn_0_2 bl_0_2 br_0_2 wl2 wl6 wl10 wl14 wl18 wl22 wl26 wl30 wl34 wl38 wl42 wl46 wl50 wl54 wl58 wl62 pre_n
+ vpre_column_0_2 vdd_column_0_2 0 column
vmeter_column_0_3_vdd vdd vdd_column_0_3 0
vmeter_column_0_3_vpre vpre vpre_column_0_3 0
xcolumn_0_3 bl_0_3 br_0_3 wl3 wl7 wl11 wl15 wl19 wl23 wl27 wl31 wl35 wl39 wl43 wl47 wl51 wl55 wl59 wl63 pre_n
+ vpre_column_0_3 vdd_column_0_3 0 column
vmeter_slice_0_vdd vdd vdd_slice_0 0
vmeter_slice_0_vpre vpre vpre_slice_0 0
xslice_0 bl_0_0 br_0_0 bl_0_1 br_0_1 bl_0_2 br_0_2 bl_0_3 br_0_3 sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2
+ sel_n3 d0 wen share recycle clear pre_n sae rst_n dout0 vdd_slice_0 vpre_slice_0 0 bitslice
vmeter_column_1_0_vdd vdd vdd_column_1_0 0
vmeter_column_1_0_vpre vpre vpre_column_1_0 0
xcolumn_1_0 bl_1_0 br_1_0 wl0 wl4 wl8 wl12 wl16 wl20 wl24 wl28 wl32 wl36 wl40 wl44 wl48 wl52 wl56 wl60 pre_n
+ vpre_column_1_0 vdd_column_1_0 0 column
vmeter_column_1_1_vdd vdd vdd_column_1_1 0
vmeter_column_1_1_vpre vpre vpre_column_1_1 0
xcolumn_1_1 bl_1_1 br_1_1 wl1 wl5 wl9 wl13 wl17 wl21 wl25 wl29 wl33 wl37 wl41 wl45 wl49 wl53 wl57 wl61 pre_n
+ vpre_column_1_1 vdd_column_1_1 0 column
vmeter_column_1_2_vdd vdd vdd_column_1_2 0
vmeter_column_1_2_vpre vpre vpre_column_1_2 0
xcolumn_1_2 bl_1_2 br_1_2 wl2 wl6 wl10 wl14 wl18 wl22 wl26 wl30 wl34 wl38 wl42 wl46 wl50 wl54 wl58 wl62 pre_n
+ vpre_column_1_2 vdd_column_1_2 0 column
vmeter_column_1_3_vdd vdd vdd_column_1_3 0
vmeter_column_1_3_vpre vpre vpre_column_1_3 0
xcolumn_1_3 bl_1_3 br_1_3 wl3 wl7 wl11 wl15 wl19 wl23 wl27 wl31 wl35 wl39 wl43 wl47 wl51 wl55 wl59 wl63 pre_n
+ vpre_column_1_3 vdd_column_1_3 0 column
vmeter_slice_1_vdd vdd vdd_slice_1 0
vmeter_slice_1_vpre vpre vpre_slice_1 0
xslice_1 bl_1_0 br_1_0 bl_1_1 br_1_1 bl_1_2 br_1_2 bl_1_3 br_1_3 sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2
+ sel_n3 d1 wen share recycle clear pre_n sae rst_n dout1 vdd_slice_1 vpre_slice_1 0 bitslice
vmeter_column_2_0_vdd vdd vdd_column_2_0 0
vmeter_column_2_0_vpre vpre vpre_column_2_0 0
xcolumn_2_0 bl_2_0 br_2_0 wl0 wl4 wl8 wl12 wl16 wl20 wl24 wl28 wl32 wl36 wl40 wl44 wl48 wl52 wl56 wl60 pre_n
+ vpre_column_2_0 vdd_column_2_0 0 column
vmeter_column_2_1_vdd vdd vdd_column_2_1 0
vmeter_column_2_1_vpre vpre vpre_column_2_1 0
xcolumn_2_1 bl_2_1 br_2_1 wl1 wl5 wl9 wl13 wl17 wl21 wl25 wl29 wl33 wl37 wl41 wl45 wl49 wl53 wl57 wl61 pre_n
+ vpre_column_2_1 vdd_column_2_1 0 column
vmeter_column_2_2_vdd vdd vdd_column_2_2 0
vmeter_column_2_2_vpre vpre vpre_column_2_2 0
xcolumn_2_2 bl_2_2 br_2_2 wl2 wl6 wl10 wl14 wl18 wl22 wl26 wl30 wl34 wl38 wl42 wl46 wl50 wl54 wl58 wl62 pre_n
+ vpre_column_2_2 vdd_column_2_2 0 column
vmeter_column_2_3_vdd vdd vdd_column_2_3 0
vmeter_column_2_3_vpre vpre vpre_column_2_3 0
xcolumn_2_3 bl_2_3 br_2_3 wl3 wl7 wl11 wl15 wl19 wl23 wl27 wl31 wl35 wl39 wl43 wl47 wl51 wl55 wl59 wl63 pre_n
+ vpre_column_2_3 vdd_column_2_3 0 column
vmeter_slice_2_vdd vdd vdd_slice_2 0
vmeter_slice_2_vpre vpre vpre_slice_2 0
xslice_2 bl_2_0 br_2_0 bl_2_1 br_2_1 bl_2_2 br_2_2 bl_2_3 br_2_3 sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2
+ sel_n3 d2 wen share recycle clear pre_n sae rst_n dout2 vdd_slice_2 vpre_slice_2 0 bitslice
vmeter_column_3_0_vdd vdd vdd_column_3_0 0
vmeter_column_3_0_vpre vpre vpre_column_3_0 0
xcolumn_3_0 bl_3_0 br_3_0 wl0 wl4 wl8 wl12 wl16 wl20 wl24 wl28 wl32 wl36 wl40 wl44 wl48 wl52 wl56 wl60 pre_n
+ vpre_column_3_0 vdd_column_3_0 0 column
vmeter_column_3_1_vdd vdd vdd_column_3_1 0
vmeter_column_3_1_vpre vpre vpre_column_3_1 0
xcolumn_3_1 bl_3_1 br_3_1 wl1 wl5 wl9 wl13 wl17 wl21 wl25 wl29 wl33 wl37 wl41 wl45 wl49 wl53 wl57 wl61 pre_n
+ vpre_column_3_1 vdd_column_3_1 0 column
vmeter_column_3_2_vdd vdd vdd_column_3_2 0
vmeter_column_3_2_vpre vpre vpre_column_3_2 0
xcolumn_3_2 bl_3_2 br_3_2 wl2 wl6 wl10 wl14 wl18 wl22 wl26 wl30 wl34 wl38 wl42 wl46 wl50 wl54 wl58 wl62 pre_n
+ vpre_column_3_2 vdd_column_3_2 0 column
vmeter_column_3_3_vdd vdd vdd_column_3_3 0
vmeter_column_3_3_vpre vpre vpre_column_3_3 0
xcolumn_3_3 bl_3_3 br_3_3 wl3 wl7 wl11 wl15 wl19 wl23 wl27 wl31 wl35 wl39 wl43 wl47 wl51 wl55 wl59 wl63 pre_n
+ vpre_column_3_3 vdd_column_3_3 0 column
vmeter_slice_3_vdd vdd vdd_slice_3 0
vmeter_slice_3_vpre vpre vpre_slice_3 0
xslice_3 bl_3_0 br_3_0 bl_3_1 br_3_1 bl_3_2 br_3_2 bl_3_3 br_3_3 sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2
+ sel_n3 d3 wen share recycle clear pre_n sae rst_n dout3 vdd_slice_3 vpre_slice_3 0 bitslice
cwire_pre_n pre_n 0 30f
cwire_col_en col_en 0 10f
cwire_wl_en wl_en 0 10f
cwire_wen wen 0 10f
cwire_share share 0 10f
cwire_recycle recycle 0 10f
cwire_clear clear 0 10f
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

.save i(vmeter_ctrl_vddl) i(vline_pre_n) i(vline_wl_en) i(vline_share) i(vline_recycle) i(vline_col_en)
+ i(vline_wen) i(vline_rd) i(vline_clear) i(vmeter_rowdec_vdd) i(vmeter_coldec_vdd) i(vmeter_replica_vdd)
+ i(vmeter_timer_vdd) i(vmeter_column_0_0_vdd) i(vmeter_column_0_0_vpre) i(vmeter_column_0_1_vdd)
+ i(vmeter_column_0_1_vpre) i(vmeter_column_0_2_vdd) i(vmeter_column_0_2_vpre) i(vmeter_column_0_3_vdd)
+ i(vmeter_column_0_3_vpre) i(vmeter_slice_0_vdd) i(vmeter_slice_0_vpre) i(vmeter_column_1_0_vdd)
+ i(vmeter_column_1_0_vpre) i(vmeter_column_1_1_vdd) i(vmeter_column_1_1_vpre) i(vmeter_column_1_2_vdd)
+ i(vmeter_column_1_2_vpre) i(vmeter_column_1_3_vdd) i(vmeter_column_1_3_vpre) i(vmeter_slice_1_vdd)
+ i(vmeter_slice_1_vpre) i(vmeter_column_2_0_vdd) i(vmeter_column_2_0_vpre) i(vmeter_column_2_1_vdd)
+ i(vmeter_column_2_1_vpre) i(vmeter_column_2_2_vdd) i(vmeter_column_2_2_vpre) i(vmeter_column_2_3_vdd)
+ i(vmeter_column_2_3_vpre) i(vmeter_slice_2_vdd) i(vmeter_slice_2_vpre) i(vmeter_column_3_0_vdd)
+ i(vmeter_column_3_0_vpre) i(vmeter_column_3_1_vdd) i(vmeter_column_3_1_vpre) i(vmeter_column_3_2_vdd)
+ i(vmeter_column_3_2_vpre) i(vmeter_column_3_3_vdd) i(vmeter_column_3_3_vpre) i(vmeter_slice_3_vdd)
+ i(vmeter_slice_3_vpre)

* output loads
xcapture3 clk dout3 0 0 vbench vbench capture3 sky130_fd_sc_hd__dfxtp_1
xcapture2 clk dout2 0 0 vbench vbench capture2 sky130_fd_sc_hd__dfxtp_1
xcapture1 clk dout1 0 0 vbench vbench capture1 sky130_fd_sc_hd__dfxtp_1
xcapture0 clk dout0 0 0 vbench vbench capture0 sky130_fd_sc_hd__dfxtp_1
cload3 dout3 0 10f
cload2 dout2 0 10f
cload1 dout1 0 10f
cload0 dout0 0 10f
