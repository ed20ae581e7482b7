.subckt coldec a1 a0 col_en sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3 vdd vss

xinv_a1 a1 a1_n vdd vss inv
xinv_a0 a0 a0_n vdd vss inv

xdec_0 a1_n a0_n dec_n0 vdd vss nand2
xinv_dec_0 dec_n0 dec0 vdd vss inv
xsel_0 dec0 col_en sel_n0 vdd vss nand2
xinv_sel_0 sel_n0 sel0 vdd vss inv

xdec_1 a1_n a0 dec_n1 vdd vss nand2
xinv_dec_1 dec_n1 dec1 vdd vss inv
xsel_1 dec1 col_en sel_n1 vdd vss nand2
xinv_sel_1 sel_n1 sel1 vdd vss inv

xdec_2 a1 a0_n dec_n2 vdd vss nand2
xinv_dec_2 dec_n2 dec2 vdd vss inv
xsel_2 dec2 col_en sel_n2 vdd vss nand2
xinv_sel_2 sel_n2 sel2 vdd vss inv

xdec_3 a1 a0 dec_n3 vdd vss nand2
xinv_dec_3 dec_n3 dec3 vdd vss inv
xsel_3 dec3 col_en sel_n3 vdd vss nand2
xinv_sel_3 sel_n3 sel3 vdd vss inv

* wire load estimates, four bit slices on each select
cwire_sel0 sel0 vss 10f
cwire_sel_n0 sel_n0 vss 10f
cwire_sel1 sel1 vss 10f
cwire_sel_n1 sel_n1 vss 10f
cwire_sel2 sel2 vss 10f
cwire_sel_n2 sel_n2 vss 10f
cwire_sel3 sel3 vss 10f
cwire_sel_n3 sel_n3 vss 10f
.ends coldec
