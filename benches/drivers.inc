* bench supply for drivers and loads
vvbench vbench 0 pwl(0 0 1n {vdd})

* input drivers
xdrive_clk src_clk 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
xdrive_rst_n src_rst_n 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
xdrive_req src_req 0 0 vbench vbench req sky130_fd_sc_hd__buf_2
xdrive_we src_we 0 0 vbench vbench we sky130_fd_sc_hd__buf_2
xdrive_mode src_mode 0 0 vbench vbench mode sky130_fd_sc_hd__buf_2
xdrive_addr5 src_addr5 0 0 vbench vbench addr5 sky130_fd_sc_hd__buf_2
xdrive_addr4 src_addr4 0 0 vbench vbench addr4 sky130_fd_sc_hd__buf_2
xdrive_addr3 src_addr3 0 0 vbench vbench addr3 sky130_fd_sc_hd__buf_2
xdrive_addr2 src_addr2 0 0 vbench vbench addr2 sky130_fd_sc_hd__buf_2
xdrive_addr1 src_addr1 0 0 vbench vbench addr1 sky130_fd_sc_hd__buf_2
xdrive_addr0 src_addr0 0 0 vbench vbench addr0 sky130_fd_sc_hd__buf_2
xdrive_din3 src_din3 0 0 vbench vbench din3 sky130_fd_sc_hd__buf_2
xdrive_din2 src_din2 0 0 vbench vbench din2 sky130_fd_sc_hd__buf_2
xdrive_din1 src_din1 0 0 vbench vbench din1 sky130_fd_sc_hd__buf_2
xdrive_din0 src_din0 0 0 vbench vbench din0 sky130_fd_sc_hd__buf_2
