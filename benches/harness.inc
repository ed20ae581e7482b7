* macro netlist above the leaf cells
.include $ROOT/spice/rowdec.spice
.include $ROOT/spice/coldec.spice
.include $ROOT/spice/column.spice
.include $ROOT/spice/bitslice.spice
.include $ROOT/spice/wlreplica.spice
.include $ROOT/spice/eupcram.spice

* KLU sets up a matrix of this size minutes faster than the default solver
.options klu

* supplies, ramped from zero
vvdd vdd 0 pwl(0 0 1n {vdd})
vvpre vpre 0 pwl(0 0 1n {vdd})
vvddl vddl 0 pwl(0 0 1n {vdd})

.include $ROOT/benches/drivers.inc

xmem clk rst_n req we mode addr5 addr4 addr3 addr2 addr1 addr0 din3 din2 din1 din0
+ dout3 dout2 dout1 dout0 ready vdd vpre vddl 0 eupcram

* output loads
xcapture3 clk dout3 0 0 vbench vbench capture3 sky130_fd_sc_hd__dfxtp_1
xcapture2 clk dout2 0 0 vbench vbench capture2 sky130_fd_sc_hd__dfxtp_1
xcapture1 clk dout1 0 0 vbench vbench capture1 sky130_fd_sc_hd__dfxtp_1
xcapture0 clk dout0 0 0 vbench vbench capture0 sky130_fd_sc_hd__dfxtp_1
cload3 dout3 0 10f
cload2 dout2 0 10f
cload1 dout1 0 10f
cload0 dout0 0 10f
