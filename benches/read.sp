eupcram read access from the clock pin
.include $ROOT/benches/harness.inc
.include $ROOT/benches/stimulus/read.inc
.save v(clk) v(dout3) v(dout2) v(dout1) v(dout0) v(xmem.wl42) v(xmem.sae) v(xmem.bl_0_2) v(xmem.br_0_2)
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata read.dat all
.endc
.end
