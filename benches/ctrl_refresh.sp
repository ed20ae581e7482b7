ctrl_refresh: routed eupcram_ctrl on transistors through reset, a warm-up and an idle of 522 clock periods with one pump refresh

* supplies
vvdd vdd 0 pwl(0 0 1n {vdd})
vvddl vddl 0 pwl(0 0 1n {vdd})

* stimulus: reset, then no request
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 2.4n 5n)
vrst_n rst_n_source 0 pwl(0 0 13.75n 0 13.85n {vdd})

* input drivers
* The thirteen inputs that stay low share one buffer. A buffer of their own
* each cost an eighth of the run's time and changed no figure.
xclk_driver clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xrst_n_driver rst_n_source 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
xlow_driver 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_2

xctrl clk rst_n low low low low low low low low low low low low low
+ ready a_5 a_4 a_3 a_2 a_1 a_0 d_3 d_2 d_1 d_0 pre_n col_en wl_en wen share recycle clear rd
+ vddl 0 eupcram_ctrl

* output loads
cpre_n pre_n 0 120f
ccol_en col_en 0 25f
cwl_en wl_en 0 25f
cwen wen 0 25f
cshare share 0 25f
crecycle recycle 0 25f
cclear clear 0 25f
crd rd 0 10f
cready ready 0 10f
ca_5 a_5 0 15f
ca_4 a_4 0 15f
ca_3 a_3 0 15f
ca_2 a_2 0 15f
ca_1 a_1 0 15f
ca_0 a_0 0 15f
cd_3 d_3 0 15f
cd_2 d_2 0 15f
cd_1 d_1 0 15f
cd_0 d_0 0 15f

.control
set num_threads=1
save clk rst_n pre_n col_en wl_en wen share recycle clear rd ready vddl i(vvddl)
* 522 periods after reset release. The step bound keeps the flip-flops' inner nodes resolved,
* because with 1 ns or 0.5 ns the divider miscounted (design notes, refresh bench miscounting
* with a coarse step). The trapezoidal rule reads the idle current 2.3 uA high at this bound.
option method=gear
tran 20p 2625n 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata ctrl_refresh.dat v(clk) v(rst_n) v(pre_n) v(col_en) v(wl_en) v(wen) v(share) v(recycle) v(clear) v(rd) v(ready) v(vddl) i(vvddl)
.endc

.end
