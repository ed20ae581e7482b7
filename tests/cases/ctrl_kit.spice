* small stand-in for the kit's cell file

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt sky130_fd_sc_hd__buf_2 A VGND VNB
+ VPB VPWR X
X0 mid A VGND VNB VPB VPWR sky130_fd_sc_hd__inv_1
X1 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 X mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 Y A between VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 between B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

.subckt sky130_fd_sc_hd__lpflow_isobufsrc_1 A SLEEP KAPWR VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

.subckt sky130_fd_sc_hd__odd_1 A VGND VNB VPB VPWR X
X0 A X VGND VNB VPB VPWR missing_block
.ends

.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ends
