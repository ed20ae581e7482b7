.subckt eupcram clk rst_n req we mode addr5 addr4 addr3 addr2 addr1 addr0 din3 din2 din1 din0
+ dout3 dout2 dout1 dout0 ready vdd vpre vddl vss

* sequencer on its own supply
xctrl clk rst_n req we mode addr5 addr4 addr3 addr2 addr1 addr0 din3 din2 din1 din0 ready
+ a5 a4 a3 a2 a1 a0 d3 d2 d1 d0 pre_n col_en wl_en wen share recycle clear rd vddl vss eupcram_ctrl

* decoders
xrowdec a5 a4 a3 a2 a1 a0 wl_en
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 wl32 wl33 wl34 wl35 wl36 wl37 wl38 wl39 wl40 wl41 wl42 wl43 wl44 wl45 wl46 wl47 wl48 wl49 wl50 wl51 wl52 wl53 wl54 wl55 wl56 wl57 wl58 wl59 wl60 wl61 wl62 wl63
+ vdd vss rowdec
xcoldec a1 a0 col_en sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3 vdd vss coldec
* sense timing starts from a replica word line, so sae tracks the decoder
xreplica rd go vdd vss wlreplica
xtimer go sae vdd vss sensetimer

* bit 0
xcolumn_0_0 bl_0_0 br_0_0
+ wl0 wl4 wl8 wl12 wl16 wl20 wl24 wl28 wl32 wl36 wl40 wl44 wl48 wl52 wl56 wl60
+ pre_n vpre vdd vss column
xcolumn_0_1 bl_0_1 br_0_1
+ wl1 wl5 wl9 wl13 wl17 wl21 wl25 wl29 wl33 wl37 wl41 wl45 wl49 wl53 wl57 wl61
+ pre_n vpre vdd vss column
xcolumn_0_2 bl_0_2 br_0_2
+ wl2 wl6 wl10 wl14 wl18 wl22 wl26 wl30 wl34 wl38 wl42 wl46 wl50 wl54 wl58 wl62
+ pre_n vpre vdd vss column
xcolumn_0_3 bl_0_3 br_0_3
+ wl3 wl7 wl11 wl15 wl19 wl23 wl27 wl31 wl35 wl39 wl43 wl47 wl51 wl55 wl59 wl63
+ pre_n vpre vdd vss column
xslice_0 bl_0_0 br_0_0 bl_0_1 br_0_1 bl_0_2 br_0_2 bl_0_3 br_0_3
+ sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3 d0 wen share recycle clear pre_n sae rst_n dout0
+ vdd vpre vss bitslice

* bit 1
xcolumn_1_0 bl_1_0 br_1_0
+ wl0 wl4 wl8 wl12 wl16 wl20 wl24 wl28 wl32 wl36 wl40 wl44 wl48 wl52 wl56 wl60
+ pre_n vpre vdd vss column
xcolumn_1_1 bl_1_1 br_1_1
+ wl1 wl5 wl9 wl13 wl17 wl21 wl25 wl29 wl33 wl37 wl41 wl45 wl49 wl53 wl57 wl61
+ pre_n vpre vdd vss column
xcolumn_1_2 bl_1_2 br_1_2
+ wl2 wl6 wl10 wl14 wl18 wl22 wl26 wl30 wl34 wl38 wl42 wl46 wl50 wl54 wl58 wl62
+ pre_n vpre vdd vss column
xcolumn_1_3 bl_1_3 br_1_3
+ wl3 wl7 wl11 wl15 wl19 wl23 wl27 wl31 wl35 wl39 wl43 wl47 wl51 wl55 wl59 wl63
+ pre_n vpre vdd vss column
xslice_1 bl_1_0 br_1_0 bl_1_1 br_1_1 bl_1_2 br_1_2 bl_1_3 br_1_3
+ sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3 d1 wen share recycle clear pre_n sae rst_n dout1
+ vdd vpre vss bitslice

* bit 2
xcolumn_2_0 bl_2_0 br_2_0
+ wl0 wl4 wl8 wl12 wl16 wl20 wl24 wl28 wl32 wl36 wl40 wl44 wl48 wl52 wl56 wl60
+ pre_n vpre vdd vss column
xcolumn_2_1 bl_2_1 br_2_1
+ wl1 wl5 wl9 wl13 wl17 wl21 wl25 wl29 wl33 wl37 wl41 wl45 wl49 wl53 wl57 wl61
+ pre_n vpre vdd vss column
xcolumn_2_2 bl_2_2 br_2_2
+ wl2 wl6 wl10 wl14 wl18 wl22 wl26 wl30 wl34 wl38 wl42 wl46 wl50 wl54 wl58 wl62
+ pre_n vpre vdd vss column
xcolumn_2_3 bl_2_3 br_2_3
+ wl3 wl7 wl11 wl15 wl19 wl23 wl27 wl31 wl35 wl39 wl43 wl47 wl51 wl55 wl59 wl63
+ pre_n vpre vdd vss column
xslice_2 bl_2_0 br_2_0 bl_2_1 br_2_1 bl_2_2 br_2_2 bl_2_3 br_2_3
+ sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3 d2 wen share recycle clear pre_n sae rst_n dout2
+ vdd vpre vss bitslice

* bit 3
xcolumn_3_0 bl_3_0 br_3_0
+ wl0 wl4 wl8 wl12 wl16 wl20 wl24 wl28 wl32 wl36 wl40 wl44 wl48 wl52 wl56 wl60
+ pre_n vpre vdd vss column
xcolumn_3_1 bl_3_1 br_3_1
+ wl1 wl5 wl9 wl13 wl17 wl21 wl25 wl29 wl33 wl37 wl41 wl45 wl49 wl53 wl57 wl61
+ pre_n vpre vdd vss column
xcolumn_3_2 bl_3_2 br_3_2
+ wl2 wl6 wl10 wl14 wl18 wl22 wl26 wl30 wl34 wl38 wl42 wl46 wl50 wl54 wl58 wl62
+ pre_n vpre vdd vss column
xcolumn_3_3 bl_3_3 br_3_3
+ wl3 wl7 wl11 wl15 wl19 wl23 wl27 wl31 wl35 wl39 wl43 wl47 wl51 wl55 wl59 wl63
+ pre_n vpre vdd vss column
xslice_3 bl_3_0 br_3_0 bl_3_1 br_3_1 bl_3_2 br_3_2 bl_3_3 br_3_3
+ sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3 d3 wen share recycle clear pre_n sae rst_n dout3
+ vdd vpre vss bitslice

* wire load estimates
cwire_pre_n pre_n vss 30f
cwire_col_en col_en vss 10f
cwire_wl_en wl_en vss 10f
cwire_wen wen vss 10f
cwire_share share vss 10f
cwire_recycle recycle vss 10f
cwire_clear clear vss 10f
cwire_rd rd vss 10f
cwire_sae sae vss 10f
cwire_a0 a0 vss 10f
cwire_a1 a1 vss 10f
cwire_a2 a2 vss 10f
cwire_a3 a3 vss 10f
cwire_a4 a4 vss 10f
cwire_a5 a5 vss 10f
cwire_d0 d0 vss 10f
cwire_d1 d1 vss 10f
cwire_d2 d2 vss 10f
cwire_d3 d3 vss 10f
.ends eupcram
