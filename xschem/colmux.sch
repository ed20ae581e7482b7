v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nmos half (M1, M3, ...): carries the write pull-down to the cell, W = 1} 100 -220 0 0 0.3 0.3 {}
T {pmos half (M2, M4, ...): passes read levels near vdd, W = 1} 100 -180 0 0 0.3 0.3 {}
N 120 -30 120 -60 {}
N 120 -60 300 -60 {}
N 300 -60 300 -30 {}
N 210 -60 210 -100 {}
N 120 30 120 60 {}
N 120 60 300 60 {}
N 300 60 300 30 {}
N 210 60 210 100 {}
N 80 0 60 0 {}
N 340 0 360 0 {}
N 120 0 160 0 {}
N 300 0 260 0 {}
N 120 290 120 260 {}
N 120 260 300 260 {}
N 300 260 300 290 {}
N 210 260 210 220 {}
N 120 350 120 380 {}
N 120 380 300 380 {}
N 300 380 300 350 {}
N 210 380 210 420 {}
N 80 320 60 320 {}
N 340 320 360 320 {}
N 120 320 160 320 {}
N 300 320 260 320 {}
N 600 -30 600 -60 {}
N 600 -60 780 -60 {}
N 780 -60 780 -30 {}
N 690 -60 690 -100 {}
N 600 30 600 60 {}
N 600 60 780 60 {}
N 780 60 780 30 {}
N 690 60 690 100 {}
N 560 0 540 0 {}
N 820 0 840 0 {}
N 600 0 640 0 {}
N 780 0 740 0 {}
N 600 290 600 260 {}
N 600 260 780 260 {}
N 780 260 780 290 {}
N 690 260 690 220 {}
N 600 350 600 380 {}
N 600 380 780 380 {}
N 780 380 780 350 {}
N 690 380 690 420 {}
N 560 320 540 320 {}
N 820 320 840 320 {}
N 600 320 640 320 {}
N 780 320 740 320 {}
N 1080 -30 1080 -60 {}
N 1080 -60 1260 -60 {}
N 1260 -60 1260 -30 {}
N 1170 -60 1170 -100 {}
N 1080 30 1080 60 {}
N 1080 60 1260 60 {}
N 1260 60 1260 30 {}
N 1170 60 1170 100 {}
N 1040 0 1020 0 {}
N 1300 0 1320 0 {}
N 1080 0 1120 0 {}
N 1260 0 1220 0 {}
N 1080 290 1080 260 {}
N 1080 260 1260 260 {}
N 1260 260 1260 290 {}
N 1170 260 1170 220 {}
N 1080 350 1080 380 {}
N 1080 380 1260 380 {}
N 1260 380 1260 350 {}
N 1170 380 1170 420 {}
N 1040 320 1020 320 {}
N 1300 320 1320 320 {}
N 1080 320 1120 320 {}
N 1260 320 1220 320 {}
N 1560 -30 1560 -60 {}
N 1560 -60 1740 -60 {}
N 1740 -60 1740 -30 {}
N 1650 -60 1650 -100 {}
N 1560 30 1560 60 {}
N 1560 60 1740 60 {}
N 1740 60 1740 30 {}
N 1650 60 1650 100 {}
N 1520 0 1500 0 {}
N 1780 0 1800 0 {}
N 1560 0 1600 0 {}
N 1740 0 1700 0 {}
N 1560 290 1560 260 {}
N 1560 260 1740 260 {}
N 1740 260 1740 290 {}
N 1650 260 1650 220 {}
N 1560 350 1560 380 {}
N 1560 380 1740 380 {}
N 1740 380 1740 350 {}
N 1650 380 1650 420 {}
N 1520 320 1500 320 {}
N 1780 320 1800 320 {}
N 1560 320 1600 320 {}
N 1740 320 1700 320 {}
N 210 100 1860 100 {}
N 210 420 1860 420 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 2 0 {name=M2 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 0 0 0 {name=l1 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 360 0 2 0 {name=l2 sig_type=std_logic lab=sel_n0}
C {lab_pin.sym} 160 0 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 320 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 320 320 2 0 {name=M4 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 320 0 0 {name=l5 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 360 320 2 0 {name=l6 sig_type=std_logic lab=sel_n0}
C {lab_pin.sym} 160 320 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 320 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 580 0 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 2 0 {name=M6 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 0 0 0 {name=l9 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 840 0 2 0 {name=l10 sig_type=std_logic lab=sel_n1}
C {lab_pin.sym} 640 0 2 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 580 320 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 320 2 0 {name=M8 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 320 0 0 {name=l13 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 840 320 2 0 {name=l14 sig_type=std_logic lab=sel_n1}
C {lab_pin.sym} 640 320 2 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 320 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1060 0 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 2 0 {name=M10 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 0 0 0 {name=l17 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 1320 0 2 0 {name=l18 sig_type=std_logic lab=sel_n2}
C {lab_pin.sym} 1120 0 2 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1060 320 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1280 320 2 0 {name=M12 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 320 0 0 {name=l21 sig_type=std_logic lab=sel2}
C {lab_pin.sym} 1320 320 2 0 {name=l22 sig_type=std_logic lab=sel_n2}
C {lab_pin.sym} 1120 320 2 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 320 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1540 0 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1760 0 2 0 {name=M14 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 0 0 0 {name=l25 sig_type=std_logic lab=sel3}
C {lab_pin.sym} 1800 0 2 0 {name=l26 sig_type=std_logic lab=sel_n3}
C {lab_pin.sym} 1600 0 2 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1540 320 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1760 320 2 0 {name=M16 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 320 0 0 {name=l29 sig_type=std_logic lab=sel3}
C {lab_pin.sym} 1800 320 2 0 {name=l30 sig_type=std_logic lab=sel_n3}
C {lab_pin.sym} 1600 320 2 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 320 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {iopin.sym} 210 -100 3 0 {name=p1 lab=bl0}
C {iopin.sym} 690 -100 3 0 {name=p2 lab=bl1}
C {iopin.sym} 1170 -100 3 0 {name=p3 lab=bl2}
C {iopin.sym} 1650 -100 3 0 {name=p4 lab=bl3}
C {iopin.sym} 210 220 3 0 {name=p5 lab=br0}
C {iopin.sym} 690 220 3 0 {name=p6 lab=br1}
C {iopin.sym} 1170 220 3 0 {name=p7 lab=br2}
C {iopin.sym} 1650 220 3 0 {name=p8 lab=br3}
C {ipin.sym} -200 -200 0 0 {name=p9 lab=sel0}
C {ipin.sym} -200 -160 0 0 {name=p10 lab=sel1}
C {ipin.sym} -200 -120 0 0 {name=p11 lab=sel2}
C {ipin.sym} -200 -80 0 0 {name=p12 lab=sel3}
C {ipin.sym} -200 -40 0 0 {name=p13 lab=sel_n0}
C {ipin.sym} -200 0 0 0 {name=p14 lab=sel_n1}
C {ipin.sym} -200 40 0 0 {name=p15 lab=sel_n2}
C {ipin.sym} -200 80 0 0 {name=p16 lab=sel_n3}
C {iopin.sym} 1860 100 0 0 {name=p17 lab=dl}
C {iopin.sym} 1860 420 0 0 {name=p18 lab=dlb}
C {iopin.sym} -200 160 0 0 {name=p19 lab=vdd}
C {iopin.sym} -200 200 0 0 {name=p20 lab=vss}
