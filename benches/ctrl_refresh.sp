ctrl_refresh: routed eupcram_ctrl on transistors through reset, a warm-up and an idle of 522 clock periods with one pump refresh

* supplies
vvdd vdd 0 pwl(0 0 1n {vdd})
vvddl vddl 0 pwl(0 0 1n {vdd})

* stimulus: reset, then no request; every other input stays low
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 2.4n 5n)
vrst_n rst_n_source 0 pwl(0 0 13.75n 0 13.85n {vdd})
vreq req_source 0 0
vwe we_source 0 0
vmode mode_source 0 0
vaddr_5 addr_5_source 0 0
vaddr_4 addr_4_source 0 0
vaddr_3 addr_3_source 0 0
vaddr_2 addr_2_source 0 0
vaddr_1 addr_1_source 0 0
vaddr_0 addr_0_source 0 0
vdin_3 din_3_source 0 0
vdin_2 din_2_source 0 0
vdin_1 din_1_source 0 0
vdin_0 din_0_source 0 0

* input drivers
xclk_driver clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xrst_n_driver rst_n_source 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
xreq_driver req_source 0 0 vdd vdd req sky130_fd_sc_hd__buf_2
xwe_driver we_source 0 0 vdd vdd we sky130_fd_sc_hd__buf_2
xmode_driver mode_source 0 0 vdd vdd mode sky130_fd_sc_hd__buf_2
xaddr_5_driver addr_5_source 0 0 vdd vdd addr_5 sky130_fd_sc_hd__buf_2
xaddr_4_driver addr_4_source 0 0 vdd vdd addr_4 sky130_fd_sc_hd__buf_2
xaddr_3_driver addr_3_source 0 0 vdd vdd addr_3 sky130_fd_sc_hd__buf_2
xaddr_2_driver addr_2_source 0 0 vdd vdd addr_2 sky130_fd_sc_hd__buf_2
xaddr_1_driver addr_1_source 0 0 vdd vdd addr_1 sky130_fd_sc_hd__buf_2
xaddr_0_driver addr_0_source 0 0 vdd vdd addr_0 sky130_fd_sc_hd__buf_2
xdin_3_driver din_3_source 0 0 vdd vdd din_3 sky130_fd_sc_hd__buf_2
xdin_2_driver din_2_source 0 0 vdd vdd din_2 sky130_fd_sc_hd__buf_2
xdin_1_driver din_1_source 0 0 vdd vdd din_1 sky130_fd_sc_hd__buf_2
xdin_0_driver din_0_source 0 0 vdd vdd din_0 sky130_fd_sc_hd__buf_2

xctrl clk rst_n req we mode addr_5 addr_4 addr_3 addr_2 addr_1 addr_0 din_3 din_2 din_1 din_0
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
* 522 periods after reset release. The step bound keeps the flip-flops' inner nodes resolved:
* with 1 ns or 0.5 ns the divider miscounted in simulation (doc/notes.rst). Gear integration
* gives the same figures as the trapezoidal rule here in a fifth less time.
option method=gear
tran 20p 2625n 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata ctrl_refresh.dat v(clk) v(rst_n) v(pre_n) v(col_en) v(wl_en) v(wen) v(share) v(recycle) v(clear) v(rd) v(ready) v(vddl) i(vvddl)
.endc

.end
