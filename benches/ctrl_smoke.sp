ctrl_smoke: routed eupcram_ctrl on transistors through reset, writes, reads and a mid-write reset

* supplies
vvdd vdd 0 pwl(0 0 1n {vdd})
vvddl vddl 0 pwl(0 0 1n {vdd})

* stimulus, changing at falling clock edges, in the order of OPERATIONS in benches/post/ctrl_smoke.py
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 2.4n 5n)
vrst_n rst_n_source 0 pwl(0 0 13.75n 0 13.85n {vdd} 123.25n {vdd} 123.35n 0 128.75n 0 128.85n {vdd})
vreq req_source 0 pwl(0 0 32.5n 0 32.6n {vdd} 37.5n {vdd} 37.6n 0 52.5n 0 52.6n {vdd} 57.5n {vdd} 57.6n 0 62.5n 0 62.6n {vdd} 67.5n {vdd} 67.6n 0 72.5n 0 72.6n {vdd} 77.5n {vdd} 77.6n 0 87.5n 0 87.6n {vdd} 102.5n {vdd} 102.6n 0 112.5n 0 112.6n {vdd} 117.5n {vdd} 117.6n 0)
vwe we_source 0 pwl(0 0 32.5n 0 32.6n {vdd} 52.5n {vdd} 52.6n 0 62.5n 0 62.6n {vdd} 72.5n {vdd} 72.6n 0 87.5n 0 87.6n {vdd} 92.5n {vdd} 92.6n 0 112.5n 0 112.6n {vdd})
vmode mode_source 0 pwl(0 0 32.5n 0 32.6n {vdd} 62.5n {vdd} 62.6n 0 87.5n 0 87.6n {vdd} 92.5n {vdd} 92.6n 0 112.5n 0 112.6n {vdd})
vaddr_5 addr_5_source 0 pwl(0 0 32.5n 0 32.6n {vdd} 62.5n {vdd} 62.6n 0 87.5n 0 87.6n {vdd} 92.5n {vdd} 92.6n 0 112.5n 0 112.6n {vdd})
vaddr_4 addr_4_source 0 pwl(0 0 62.5n 0 62.6n {vdd} 92.5n {vdd} 92.6n 0)
vaddr_3 addr_3_source 0 pwl(0 0 32.5n 0 32.6n {vdd} 62.5n {vdd} 62.6n 0 87.5n 0 87.6n {vdd} 92.5n {vdd} 92.6n 0)
vaddr_2 addr_2_source 0 pwl(0 0 32.5n 0 32.6n {vdd} 62.5n {vdd} 62.6n 0 92.5n 0 92.6n {vdd})
vaddr_1 addr_1_source 0 pwl(0 0 62.5n 0 62.6n {vdd} 87.5n {vdd} 87.6n 0 92.5n 0 92.6n {vdd})
vaddr_0 addr_0_source 0 pwl(0 0 32.5n 0 32.6n {vdd} 62.5n {vdd} 62.6n 0 92.5n 0 92.6n {vdd} 112.5n {vdd} 112.6n 0)
vdin_3 din_3_source 0 pwl(0 0 32.5n 0 32.6n {vdd} 62.5n {vdd} 62.6n 0 87.5n 0 87.6n {vdd} 92.5n {vdd} 92.6n 0 112.5n 0 112.6n {vdd})
vdin_2 din_2_source 0 pwl(0 0 62.5n 0 62.6n {vdd} 92.5n {vdd} 92.6n 0)
vdin_1 din_1_source 0 pwl(0 0 32.5n 0 32.6n {vdd} 62.5n {vdd} 62.6n 0 92.5n 0 92.6n {vdd} 112.5n {vdd} 112.6n 0)
vdin_0 din_0_source 0 pwl(0 0 62.5n 0 62.6n {vdd} 87.5n {vdd} 87.6n 0 92.5n 0 92.6n {vdd})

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
save clk rst_n pre_n col_en wl_en wen share recycle clear rd ready a_5 a_4 a_3 a_2 a_1 a_0 d_3 d_2 d_1 d_0 vddl i(vvddl)
tran 20p 156n
set wr_singlescale
set wr_vecnames
wrdata ctrl_smoke.dat v(clk) v(rst_n) v(pre_n) v(col_en) v(wl_en) v(wen) v(share) v(recycle) v(clear) v(rd) v(ready) v(a_5) v(a_4) v(a_3) v(a_2) v(a_1) v(a_0) v(d_3) v(d_2) v(d_1) v(d_0) v(vddl) i(vvddl)
.endc

.end
