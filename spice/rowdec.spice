.subckt rowdec a5 a4 a3 a2 a1 a0 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 wl32 wl33 wl34 wl35 wl36 wl37 wl38 wl39 wl40 wl41 wl42 wl43 wl44 wl45 wl46 wl47 wl48 wl49 wl50 wl51 wl52 wl53 wl54 wl55 wl56 wl57 wl58 wl59 wl60 wl61 wl62 wl63 vdd vss

* address complements
xinv_a0 a0 a0_n vdd vss inv
xinv_a1 a1 a1_n vdd vss inv
xinv_a2 a2 a2_n vdd vss inv
xinv_a3 a3 a3_n vdd vss inv
xinv_a4 a4 a4_n vdd vss inv
xinv_a5 a5 a5_n vdd vss inv

* row predecode, active low
xpre_54_0 a5_n a4_n p54_n0 vdd vss nand2
xpre_54_1 a5_n a4 p54_n1 vdd vss nand2
xpre_54_2 a5 a4_n p54_n2 vdd vss nand2
xpre_54_3 a5 a4 p54_n3 vdd vss nand2
xpre_32_0 a3_n a2_n p32_n0 vdd vss nand2
xpre_32_1 a3_n a2 p32_n1 vdd vss nand2
xpre_32_2 a3 a2_n p32_n2 vdd vss nand2
xpre_32_3 a3 a2 p32_n3 vdd vss nand2

* column predecode, gated by wl_en so the final gates see the pulse last
* each gated line drives 16 final gates, so three nand2 repeats share it
xdec_10_0 a1_n a0_n d10_n0 vdd vss nand2
xinv_10_0 d10_n0 d10_0 vdd vss inv
xpre_10_0_0 d10_0 wl_en p10_n0 vdd vss nand2
xpre_10_0_1 d10_0 wl_en p10_n0 vdd vss nand2
xpre_10_0_2 d10_0 wl_en p10_n0 vdd vss nand2
xdec_10_1 a1_n a0 d10_n1 vdd vss nand2
xinv_10_1 d10_n1 d10_1 vdd vss inv
xpre_10_1_0 d10_1 wl_en p10_n1 vdd vss nand2
xpre_10_1_1 d10_1 wl_en p10_n1 vdd vss nand2
xpre_10_1_2 d10_1 wl_en p10_n1 vdd vss nand2
xdec_10_2 a1 a0_n d10_n2 vdd vss nand2
xinv_10_2 d10_n2 d10_2 vdd vss inv
xpre_10_2_0 d10_2 wl_en p10_n2 vdd vss nand2
xpre_10_2_1 d10_2 wl_en p10_n2 vdd vss nand2
xpre_10_2_2 d10_2 wl_en p10_n2 vdd vss nand2
xdec_10_3 a1 a0 d10_n3 vdd vss nand2
xinv_10_3 d10_n3 d10_3 vdd vss inv
xpre_10_3_0 d10_3 wl_en p10_n3 vdd vss nand2
xpre_10_3_1 d10_3 wl_en p10_n3 vdd vss nand2
xpre_10_3_2 d10_3 wl_en p10_n3 vdd vss nand2

* final gates and drivers
xgate_0 p54_n0 p32_n0 p10_n0 sel_wl0 vdd vss nor3
xdrive_0 sel_wl0 wl0 vdd vss wldriver
xgate_1 p54_n0 p32_n0 p10_n1 sel_wl1 vdd vss nor3
xdrive_1 sel_wl1 wl1 vdd vss wldriver
xgate_2 p54_n0 p32_n0 p10_n2 sel_wl2 vdd vss nor3
xdrive_2 sel_wl2 wl2 vdd vss wldriver
xgate_3 p54_n0 p32_n0 p10_n3 sel_wl3 vdd vss nor3
xdrive_3 sel_wl3 wl3 vdd vss wldriver
xgate_4 p54_n0 p32_n1 p10_n0 sel_wl4 vdd vss nor3
xdrive_4 sel_wl4 wl4 vdd vss wldriver
xgate_5 p54_n0 p32_n1 p10_n1 sel_wl5 vdd vss nor3
xdrive_5 sel_wl5 wl5 vdd vss wldriver
xgate_6 p54_n0 p32_n1 p10_n2 sel_wl6 vdd vss nor3
xdrive_6 sel_wl6 wl6 vdd vss wldriver
xgate_7 p54_n0 p32_n1 p10_n3 sel_wl7 vdd vss nor3
xdrive_7 sel_wl7 wl7 vdd vss wldriver
xgate_8 p54_n0 p32_n2 p10_n0 sel_wl8 vdd vss nor3
xdrive_8 sel_wl8 wl8 vdd vss wldriver
xgate_9 p54_n0 p32_n2 p10_n1 sel_wl9 vdd vss nor3
xdrive_9 sel_wl9 wl9 vdd vss wldriver
xgate_10 p54_n0 p32_n2 p10_n2 sel_wl10 vdd vss nor3
xdrive_10 sel_wl10 wl10 vdd vss wldriver
xgate_11 p54_n0 p32_n2 p10_n3 sel_wl11 vdd vss nor3
xdrive_11 sel_wl11 wl11 vdd vss wldriver
xgate_12 p54_n0 p32_n3 p10_n0 sel_wl12 vdd vss nor3
xdrive_12 sel_wl12 wl12 vdd vss wldriver
xgate_13 p54_n0 p32_n3 p10_n1 sel_wl13 vdd vss nor3
xdrive_13 sel_wl13 wl13 vdd vss wldriver
xgate_14 p54_n0 p32_n3 p10_n2 sel_wl14 vdd vss nor3
xdrive_14 sel_wl14 wl14 vdd vss wldriver
xgate_15 p54_n0 p32_n3 p10_n3 sel_wl15 vdd vss nor3
xdrive_15 sel_wl15 wl15 vdd vss wldriver
xgate_16 p54_n1 p32_n0 p10_n0 sel_wl16 vdd vss nor3
xdrive_16 sel_wl16 wl16 vdd vss wldriver
xgate_17 p54_n1 p32_n0 p10_n1 sel_wl17 vdd vss nor3
xdrive_17 sel_wl17 wl17 vdd vss wldriver
xgate_18 p54_n1 p32_n0 p10_n2 sel_wl18 vdd vss nor3
xdrive_18 sel_wl18 wl18 vdd vss wldriver
xgate_19 p54_n1 p32_n0 p10_n3 sel_wl19 vdd vss nor3
xdrive_19 sel_wl19 wl19 vdd vss wldriver
xgate_20 p54_n1 p32_n1 p10_n0 sel_wl20 vdd vss nor3
xdrive_20 sel_wl20 wl20 vdd vss wldriver
xgate_21 p54_n1 p32_n1 p10_n1 sel_wl21 vdd vss nor3
xdrive_21 sel_wl21 wl21 vdd vss wldriver
xgate_22 p54_n1 p32_n1 p10_n2 sel_wl22 vdd vss nor3
xdrive_22 sel_wl22 wl22 vdd vss wldriver
xgate_23 p54_n1 p32_n1 p10_n3 sel_wl23 vdd vss nor3
xdrive_23 sel_wl23 wl23 vdd vss wldriver
xgate_24 p54_n1 p32_n2 p10_n0 sel_wl24 vdd vss nor3
xdrive_24 sel_wl24 wl24 vdd vss wldriver
xgate_25 p54_n1 p32_n2 p10_n1 sel_wl25 vdd vss nor3
xdrive_25 sel_wl25 wl25 vdd vss wldriver
xgate_26 p54_n1 p32_n2 p10_n2 sel_wl26 vdd vss nor3
xdrive_26 sel_wl26 wl26 vdd vss wldriver
xgate_27 p54_n1 p32_n2 p10_n3 sel_wl27 vdd vss nor3
xdrive_27 sel_wl27 wl27 vdd vss wldriver
xgate_28 p54_n1 p32_n3 p10_n0 sel_wl28 vdd vss nor3
xdrive_28 sel_wl28 wl28 vdd vss wldriver
xgate_29 p54_n1 p32_n3 p10_n1 sel_wl29 vdd vss nor3
xdrive_29 sel_wl29 wl29 vdd vss wldriver
xgate_30 p54_n1 p32_n3 p10_n2 sel_wl30 vdd vss nor3
xdrive_30 sel_wl30 wl30 vdd vss wldriver
xgate_31 p54_n1 p32_n3 p10_n3 sel_wl31 vdd vss nor3
xdrive_31 sel_wl31 wl31 vdd vss wldriver
xgate_32 p54_n2 p32_n0 p10_n0 sel_wl32 vdd vss nor3
xdrive_32 sel_wl32 wl32 vdd vss wldriver
xgate_33 p54_n2 p32_n0 p10_n1 sel_wl33 vdd vss nor3
xdrive_33 sel_wl33 wl33 vdd vss wldriver
xgate_34 p54_n2 p32_n0 p10_n2 sel_wl34 vdd vss nor3
xdrive_34 sel_wl34 wl34 vdd vss wldriver
xgate_35 p54_n2 p32_n0 p10_n3 sel_wl35 vdd vss nor3
xdrive_35 sel_wl35 wl35 vdd vss wldriver
xgate_36 p54_n2 p32_n1 p10_n0 sel_wl36 vdd vss nor3
xdrive_36 sel_wl36 wl36 vdd vss wldriver
xgate_37 p54_n2 p32_n1 p10_n1 sel_wl37 vdd vss nor3
xdrive_37 sel_wl37 wl37 vdd vss wldriver
xgate_38 p54_n2 p32_n1 p10_n2 sel_wl38 vdd vss nor3
xdrive_38 sel_wl38 wl38 vdd vss wldriver
xgate_39 p54_n2 p32_n1 p10_n3 sel_wl39 vdd vss nor3
xdrive_39 sel_wl39 wl39 vdd vss wldriver
xgate_40 p54_n2 p32_n2 p10_n0 sel_wl40 vdd vss nor3
xdrive_40 sel_wl40 wl40 vdd vss wldriver
xgate_41 p54_n2 p32_n2 p10_n1 sel_wl41 vdd vss nor3
xdrive_41 sel_wl41 wl41 vdd vss wldriver
xgate_42 p54_n2 p32_n2 p10_n2 sel_wl42 vdd vss nor3
xdrive_42 sel_wl42 wl42 vdd vss wldriver
xgate_43 p54_n2 p32_n2 p10_n3 sel_wl43 vdd vss nor3
xdrive_43 sel_wl43 wl43 vdd vss wldriver
xgate_44 p54_n2 p32_n3 p10_n0 sel_wl44 vdd vss nor3
xdrive_44 sel_wl44 wl44 vdd vss wldriver
xgate_45 p54_n2 p32_n3 p10_n1 sel_wl45 vdd vss nor3
xdrive_45 sel_wl45 wl45 vdd vss wldriver
xgate_46 p54_n2 p32_n3 p10_n2 sel_wl46 vdd vss nor3
xdrive_46 sel_wl46 wl46 vdd vss wldriver
xgate_47 p54_n2 p32_n3 p10_n3 sel_wl47 vdd vss nor3
xdrive_47 sel_wl47 wl47 vdd vss wldriver
xgate_48 p54_n3 p32_n0 p10_n0 sel_wl48 vdd vss nor3
xdrive_48 sel_wl48 wl48 vdd vss wldriver
xgate_49 p54_n3 p32_n0 p10_n1 sel_wl49 vdd vss nor3
xdrive_49 sel_wl49 wl49 vdd vss wldriver
xgate_50 p54_n3 p32_n0 p10_n2 sel_wl50 vdd vss nor3
xdrive_50 sel_wl50 wl50 vdd vss wldriver
xgate_51 p54_n3 p32_n0 p10_n3 sel_wl51 vdd vss nor3
xdrive_51 sel_wl51 wl51 vdd vss wldriver
xgate_52 p54_n3 p32_n1 p10_n0 sel_wl52 vdd vss nor3
xdrive_52 sel_wl52 wl52 vdd vss wldriver
xgate_53 p54_n3 p32_n1 p10_n1 sel_wl53 vdd vss nor3
xdrive_53 sel_wl53 wl53 vdd vss wldriver
xgate_54 p54_n3 p32_n1 p10_n2 sel_wl54 vdd vss nor3
xdrive_54 sel_wl54 wl54 vdd vss wldriver
xgate_55 p54_n3 p32_n1 p10_n3 sel_wl55 vdd vss nor3
xdrive_55 sel_wl55 wl55 vdd vss wldriver
xgate_56 p54_n3 p32_n2 p10_n0 sel_wl56 vdd vss nor3
xdrive_56 sel_wl56 wl56 vdd vss wldriver
xgate_57 p54_n3 p32_n2 p10_n1 sel_wl57 vdd vss nor3
xdrive_57 sel_wl57 wl57 vdd vss wldriver
xgate_58 p54_n3 p32_n2 p10_n2 sel_wl58 vdd vss nor3
xdrive_58 sel_wl58 wl58 vdd vss wldriver
xgate_59 p54_n3 p32_n2 p10_n3 sel_wl59 vdd vss nor3
xdrive_59 sel_wl59 wl59 vdd vss wldriver
xgate_60 p54_n3 p32_n3 p10_n0 sel_wl60 vdd vss nor3
xdrive_60 sel_wl60 wl60 vdd vss wldriver
xgate_61 p54_n3 p32_n3 p10_n1 sel_wl61 vdd vss nor3
xdrive_61 sel_wl61 wl61 vdd vss wldriver
xgate_62 p54_n3 p32_n3 p10_n2 sel_wl62 vdd vss nor3
xdrive_62 sel_wl62 wl62 vdd vss wldriver
xgate_63 p54_n3 p32_n3 p10_n3 sel_wl63 vdd vss nor3
xdrive_63 sel_wl63 wl63 vdd vss wldriver

* wire load estimates
cwire_p54_0 p54_n0 vss 10f
cwire_p54_1 p54_n1 vss 10f
cwire_p54_2 p54_n2 vss 10f
cwire_p54_3 p54_n3 vss 10f
cwire_p32_0 p32_n0 vss 10f
cwire_p32_1 p32_n1 vss 10f
cwire_p32_2 p32_n2 vss 10f
cwire_p32_3 p32_n3 vss 10f
cwire_p10_0 p10_n0 vss 10f
cwire_p10_1 p10_n1 vss 10f
cwire_p10_2 p10_n2 vss 10f
cwire_p10_3 p10_n3 vss 10f
* A word line crosses the four bits of the array, which is drawn one column at
* a time, so the column's extraction holds only the strap inside each cell.
cwire_wl0 wl0 vss 8f
cwire_wl1 wl1 vss 8f
cwire_wl2 wl2 vss 8f
cwire_wl3 wl3 vss 8f
cwire_wl4 wl4 vss 8f
cwire_wl5 wl5 vss 8f
cwire_wl6 wl6 vss 8f
cwire_wl7 wl7 vss 8f
cwire_wl8 wl8 vss 8f
cwire_wl9 wl9 vss 8f
cwire_wl10 wl10 vss 8f
cwire_wl11 wl11 vss 8f
cwire_wl12 wl12 vss 8f
cwire_wl13 wl13 vss 8f
cwire_wl14 wl14 vss 8f
cwire_wl15 wl15 vss 8f
cwire_wl16 wl16 vss 8f
cwire_wl17 wl17 vss 8f
cwire_wl18 wl18 vss 8f
cwire_wl19 wl19 vss 8f
cwire_wl20 wl20 vss 8f
cwire_wl21 wl21 vss 8f
cwire_wl22 wl22 vss 8f
cwire_wl23 wl23 vss 8f
cwire_wl24 wl24 vss 8f
cwire_wl25 wl25 vss 8f
cwire_wl26 wl26 vss 8f
cwire_wl27 wl27 vss 8f
cwire_wl28 wl28 vss 8f
cwire_wl29 wl29 vss 8f
cwire_wl30 wl30 vss 8f
cwire_wl31 wl31 vss 8f
cwire_wl32 wl32 vss 8f
cwire_wl33 wl33 vss 8f
cwire_wl34 wl34 vss 8f
cwire_wl35 wl35 vss 8f
cwire_wl36 wl36 vss 8f
cwire_wl37 wl37 vss 8f
cwire_wl38 wl38 vss 8f
cwire_wl39 wl39 vss 8f
cwire_wl40 wl40 vss 8f
cwire_wl41 wl41 vss 8f
cwire_wl42 wl42 vss 8f
cwire_wl43 wl43 vss 8f
cwire_wl44 wl44 vss 8f
cwire_wl45 wl45 vss 8f
cwire_wl46 wl46 vss 8f
cwire_wl47 wl47 vss 8f
cwire_wl48 wl48 vss 8f
cwire_wl49 wl49 vss 8f
cwire_wl50 wl50 vss 8f
cwire_wl51 wl51 vss 8f
cwire_wl52 wl52 vss 8f
cwire_wl53 wl53 vss 8f
cwire_wl54 wl54 vss 8f
cwire_wl55 wl55 vss 8f
cwire_wl56 wl56 vss 8f
cwire_wl57 wl57 vss 8f
cwire_wl58 wl58 vss 8f
cwire_wl59 wl59 vss 8f
cwire_wl60 wl60 vss 8f
cwire_wl61 wl61 vss 8f
cwire_wl62 wl62 vss 8f
cwire_wl63 wl63 vss 8f
.ends rowdec
