v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M1: replica precharge, restores the line between reads} 0 -380 0 0 0.2 0.2 {}
T {M2 to M9: four read stacks at the cell's access and pull-down sizes, so the line falls with the cell's read current} 0 -355 0 0 0.2 0.2 {}
T {C1: replica line load, sets the shortest replica delay} 0 -330 0 0 0.2 0.2 {}
T {M10, M11: trip inverter, strong regular-vt pull-up so the falling line trips it early} 0 -305 0 0 0.2 0.2 {}
T {M12, M13: buffer, skewed to pull fire_n down into the driver gate} 0 -280 0 0 0.2 0.2 {}
T {M14, M15: sae driver, pull-up for the drawn sae wiring of four slices and the sense amplifier tails; the pull-down only resets} 0 -255 0 0 0.2 0.2 {}
N 120 -130 120 -160 {}
N 120 -70 120 0 {}
N 0 -100 80 -100 {}
N 40 -100 40 50 {}
N 40 50 80 50 {}
N 120 -100 150 -100 {}
N 120 0 120 20 {}
N 120 80 120 110 {}
N 120 170 120 220 {}
N 120 50 150 50 {}
N 120 140 150 140 {}
N 80 140 60 140 {}
N 300 0 300 20 {}
N 300 80 300 110 {}
N 300 170 300 220 {}
N 300 50 330 50 {}
N 300 140 330 140 {}
N 260 140 240 140 {}
N 260 50 240 50 {}
N 480 0 480 20 {}
N 480 80 480 110 {}
N 480 170 480 220 {}
N 480 50 510 50 {}
N 480 140 510 140 {}
N 440 140 420 140 {}
N 440 50 420 50 {}
N 660 0 660 20 {}
N 660 80 660 110 {}
N 660 170 660 220 {}
N 660 50 690 50 {}
N 660 140 690 140 {}
N 620 140 600 140 {}
N 620 50 600 50 {}
N 120 0 300 0 {}
N 300 0 480 0 {}
N 480 0 660 0 {}
N 660 0 840 0 {}
N 840 0 980 0 {}
N 840 60 840 220 {}
N 1080 -130 1080 -160 {}
N 1080 130 1080 220 {}
N 1080 -70 1080 0 {}
N 1080 0 1080 70 {}
N 1040 -100 1040 0 {}
N 1040 0 1040 100 {}
N 1040 0 980 0 {}
N 1080 -100 1110 -100 {}
N 1080 100 1110 100 {}
N 1080 0 1140 0 {}
N 1240 -130 1240 -160 {}
N 1240 130 1240 220 {}
N 1240 -70 1240 0 {}
N 1240 0 1240 70 {}
N 1200 -100 1200 0 {}
N 1200 0 1200 100 {}
N 1200 0 1140 0 {}
N 1240 -100 1270 -100 {}
N 1240 100 1270 100 {}
N 1240 0 1300 0 {}
N 1400 -130 1400 -160 {}
N 1400 130 1400 220 {}
N 1400 -70 1400 0 {}
N 1400 0 1400 70 {}
N 1360 -100 1360 0 {}
N 1360 0 1360 100 {}
N 1360 0 1300 0 {}
N 1400 -100 1430 -100 {}
N 1400 100 1430 100 {}
N 1400 0 1480 0 {}
N 40 -160 1420 -160 {}
N 40 220 1420 220 {}
C {lab_pin.sym} 150 -100 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 -100 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 50 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 140 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 150 50 2 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 150 140 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 140 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 120 95 0 0 {name=l5 sig_type=std_logic lab=stack0}
C {sky130_fd_pr/nfet_01v8.sym} 280 50 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 140 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 330 50 2 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 330 140 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 140 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 50 0 0 {name=l9 sig_type=std_logic lab=go}
C {lab_wire.sym} 300 95 0 0 {name=l10 sig_type=std_logic lab=stack1}
C {sky130_fd_pr/nfet_01v8.sym} 460 50 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 460 140 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 510 50 2 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 510 140 2 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 140 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 50 0 0 {name=l14 sig_type=std_logic lab=go}
C {lab_wire.sym} 480 95 0 0 {name=l15 sig_type=std_logic lab=stack2}
C {sky130_fd_pr/nfet_01v8.sym} 640 50 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 140 0 0 {name=M9 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 690 50 2 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 690 140 2 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 140 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 50 0 0 {name=l19 sig_type=std_logic lab=go}
C {lab_wire.sym} 660 95 0 0 {name=l20 sig_type=std_logic lab=stack3}
C {lab_wire.sym} 210 0 0 0 {name=l21 sig_type=std_logic lab=replica}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 30 0 0 {name=C1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -100 0 0 {name=M10 W=1.68 L=0.15 nf=1 mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1060 100 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1110 -100 2 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1110 100 2 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1120 0 0 0 {name=l24 sig_type=std_logic lab=fire}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1220 -100 0 0 {name=M12 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 100 0 0 {name=M13 W=4.2 L=0.15 nf=1 mult=1
ad=1.218 as=1.218 pd=8.98 ps=8.98
nrd=0.069 nrs=0.069 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -100 2 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1270 100 2 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1280 0 0 0 {name=l27 sig_type=std_logic lab=fire_n}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1380 -100 0 0 {name=M14 W=12.6 L=0.15 nf=1 mult=1
ad=3.654 as=3.654 pd=25.78 ps=25.78
nrd=0.023 nrs=0.023 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 100 0 0 {name=M15 W=2.1 L=0.15 nf=1 mult=1
ad=0.609 as=0.609 pd=4.78 ps=4.78
nrd=0.1381 nrs=0.1381 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1430 -100 2 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1430 100 2 0 {name=l29 sig_type=std_logic lab=vss}
C {ipin.sym} 0 -100 0 0 {name=p1 lab=go}
C {opin.sym} 1480 0 0 0 {name=p2 lab=sae}
C {iopin.sym} 40 -160 2 0 {name=p3 lab=vdd}
C {iopin.sym} 40 220 2 0 {name=p4 lab=vss}
