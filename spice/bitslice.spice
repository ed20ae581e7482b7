.subckt bitslice bl0 br0 bl1 br1 bl2 br2 bl3 br3 sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3
+ d wen share recycle clear pre_n sae rst_n q vdd vpre vss
xmux bl0 bl1 bl2 bl3 br0 br1 br2 br3 sel0 sel1 sel2 sel3 sel_n0 sel_n1 sel_n2 sel_n3 dl dlb vdd vss colmux
xwrite dl dlb steer d wen vdd vss writedriver
xpump steer share recycle clear vss pump
xsense dl dlb sae rst_n q vdd vss senseamp
xpre dl dlb pre_n vpre precharge
.ends
