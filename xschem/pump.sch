v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M1: share switch from the steered line, settles in 0.25 ns at ss} 160 -400 0 0 0.2 0.2 {}
T {M2, M4: return switches, small for recycle line charge} 160 -375 0 0 0.2 0.2 {}
T {M3: charges C1 alone with its source at the share level} 160 -350 0 0 0.2 0.2 {}
T {M5: carries the share current of C2 to vss} 160 -325 0 0 0.2 0.2 {}
T {M6 to M8: clear, used at reset and refresh only, minimum} 160 -300 0 0 0.2 0.2 {}
T {C1: 8 um square, a near 5 against the drawn line (7 against the schematic estimate),} 640 -400 0 0 0.2 0.2 {}
T {bottom plate on vss so its parasitic is shorted} 640 -375 0 0 0.2 0.2 {}
T {C2: as C1, bottom plate on out so its parasitic} 640 -350 0 0 0.2 0.2 {}
T {charge stays with the line} 640 -325 0 0 0.2 0.2 {}
T {C3: holds out and cap2 above -0.2 V when the share switches open} 640 -300 0 0 0.2 0.2 {}
N 0 -220 320 -220 {}
N 120 -180 120 -220 {}
N 320 -180 320 -220 {}
N 120 -120 120 -80 {}
N 120 -80 1060 -80 {}
N 320 -120 320 -80 {}
N 460 -50 460 -80 {}
N 460 10 460 60 {}
N 280 120 280 60 {}
N 280 60 550 60 {}
N 460 60 460 90 {}
N 700 -50 700 -80 {}
N 700 10 700 60 {}
N 700 60 700 90 {}
N 610 60 920 60 {}
N 920 60 920 90 {}
N 1060 -80 1060 -10 {}
N 140 -80 140 -10 {}
N 120 260 1060 260 {}
N 140 50 140 260 {}
N 280 180 280 260 {}
N 460 150 460 260 {}
N 700 150 700 260 {}
N 920 150 920 260 {}
N 1060 50 1060 260 {}
N 80 -150 60 -150 {}
N 280 -150 260 -150 {}
N 420 -20 400 -20 {}
N 100 20 80 20 {}
N 240 150 220 150 {}
N 740 120 760 120 {}
N 960 120 980 120 {}
N 580 20 580 0 {}
N 700 120 670 120 {}
N 920 120 890 120 {}
N 120 -150 150 -150 {}
N 320 -150 350 -150 {}
N 460 -20 490 -20 {}
N 140 20 170 20 {}
N 280 150 310 150 {}
N 580 60 580 120 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -150 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -150 0 0 {name=M2 W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86
nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 -20 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 40 1 0 {name=M4 W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86
nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 120 0 1 {name=M5 W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86
nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 120 20 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 260 150 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 940 120 0 1 {name=M8 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 120 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -20 2 0 {name=C2 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 20 0 0 {name=C3 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_wire.sym} 200 -80 0 0 {name=l1 sig_type=std_logic lab=out}
C {lab_wire.sym} 400 60 0 0 {name=l2 sig_type=std_logic lab=cap1}
C {lab_wire.sym} 800 60 0 0 {name=l3 sig_type=std_logic lab=cap2}
C {lab_pin.sym} 60 -150 0 0 {name=l4 sig_type=std_logic lab=share}
C {lab_pin.sym} 260 -150 0 0 {name=l5 sig_type=std_logic lab=recycle}
C {lab_pin.sym} 400 -20 0 0 {name=l6 sig_type=std_logic lab=share}
C {lab_pin.sym} 80 20 0 0 {name=l7 sig_type=std_logic lab=clear}
C {lab_pin.sym} 220 150 0 0 {name=l8 sig_type=std_logic lab=clear}
C {lab_pin.sym} 760 120 2 0 {name=l9 sig_type=std_logic lab=share}
C {lab_pin.sym} 980 120 2 0 {name=l10 sig_type=std_logic lab=clear}
C {lab_pin.sym} 580 0 1 0 {name=l11 sig_type=std_logic lab=recycle}
C {lab_pin.sym} 670 120 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 890 120 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 150 -150 2 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 350 -150 2 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 490 -20 2 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 20 2 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 310 150 2 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 120 3 0 {name=l19 sig_type=std_logic lab=vss}
C {iopin.sym} 0 -220 2 0 {name=p1 lab=steer}
C {ipin.sym} -40 -380 0 0 {name=p2 lab=share}
C {ipin.sym} -40 -340 0 0 {name=p3 lab=recycle}
C {ipin.sym} -40 -300 0 0 {name=p4 lab=clear}
C {iopin.sym} 120 260 2 0 {name=p5 lab=vss}
