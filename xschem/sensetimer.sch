v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M1: replica precharge, off while go is high} 0 -380 0 0 0.2 0.2 {}
T {M2, M4: replica access, four times the cell's, with no added load} 0 -355 0 0 0.2 0.2 {}
T {M3, M5: replica pull-down, four times the cell's} 0 -330 0 0 0.2 0.2 {}
T {M6, M7: trip inverter, trip point near vdd/2} 0 -280 0 0 0.2 0.2 {}
T {M8, M9: buffer} 0 -255 0 0 0.2 0.2 {}
T {M10, M11: sae driver, for the extracted sae wiring of four slices and the sense amplifier tails and reset gates} 0 -230 0 0 0.2 0.2 {}
N 120 -130 120 -160 {}
N 120 -70 120 0 {}
N 120 0 300 0 {}
N 300 0 400 0 {}
N 120 0 120 20 {}
N 300 0 300 20 {}
N 120 80 120 110 {}
N 300 80 300 110 {}
N 120 170 120 220 {}
N 300 170 300 220 {}
N 0 -100 80 -100 {}
N 40 -100 40 50 {}
N 40 50 80 50 {}
N 260 50 240 50 {}
N 80 140 60 140 {}
N 260 140 240 140 {}
N 120 -100 150 -100 {}
N 120 50 150 50 {}
N 120 140 150 140 {}
N 300 50 330 50 {}
N 300 140 330 140 {}
N 500 -130 500 -160 {}
N 500 130 500 220 {}
N 500 -70 500 0 {}
N 500 0 500 70 {}
N 460 -100 460 0 {}
N 460 0 460 100 {}
N 460 0 400 0 {}
N 500 0 560 0 {}
N 500 -100 530 -100 {}
N 500 100 530 100 {}
N 660 -130 660 -160 {}
N 660 130 660 220 {}
N 660 -70 660 0 {}
N 660 0 660 70 {}
N 620 -100 620 0 {}
N 620 0 620 100 {}
N 620 0 560 0 {}
N 660 0 720 0 {}
N 660 -100 690 -100 {}
N 660 100 690 100 {}
N 820 -130 820 -160 {}
N 820 130 820 220 {}
N 820 -70 820 0 {}
N 820 0 820 70 {}
N 780 -100 780 0 {}
N 780 0 780 100 {}
N 780 0 720 0 {}
N 820 0 900 0 {}
N 820 -100 850 -100 {}
N 820 100 850 100 {}
N 40 -160 840 -160 {}
N 40 220 840 220 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 -100 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 50 0 0 {name=M2 W=1.68 L=0.25 nf=1 mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 140 0 0 {name=M3 W=3.36 L=0.25 nf=1 mult=1
ad=0.9744 as=0.9744 pd=7.3 ps=7.3
nrd=0.0863 nrs=0.0863 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 50 0 0 {name=M4 W=1.68 L=0.25 nf=1 mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 140 0 0 {name=M5 W=3.36 L=0.25 nf=1 mult=1
ad=0.9744 as=0.9744 pd=7.3 ps=7.3
nrd=0.0863 nrs=0.0863 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 480 -100 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 100 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 640 -100 0 0 {name=M8 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 100 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 -100 0 0 {name=M10 W=4.2 L=0.15 nf=1 mult=1
ad=1.218 as=1.218 pd=8.98 ps=8.98
nrd=0.069 nrs=0.069 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M11 W=2.1 L=0.15 nf=1 mult=1
ad=0.609 as=0.609 pd=4.78 ps=4.78
nrd=0.1381 nrs=0.1381 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 350 0 0 0 {name=l1 sig_type=std_logic lab=replica}
C {lab_wire.sym} 120 95 0 0 {name=l2 sig_type=std_logic lab=stack0}
C {lab_wire.sym} 300 95 0 0 {name=l3 sig_type=std_logic lab=stack1}
C {lab_pin.sym} 240 50 0 0 {name=l4 sig_type=std_logic lab=go}
C {lab_pin.sym} 60 140 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 140 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 150 -100 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 150 50 2 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 150 140 2 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 330 50 2 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 330 140 2 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 530 -100 2 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 530 100 2 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 690 -100 2 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 690 100 2 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 850 -100 2 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 850 100 2 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_wire.sym} 540 0 0 0 {name=l18 sig_type=std_logic lab=fire}
C {lab_wire.sym} 700 0 0 0 {name=l19 sig_type=std_logic lab=fire_n}
C {ipin.sym} 0 -100 0 0 {name=p1 lab=go}
C {opin.sym} 900 0 0 0 {name=p2 lab=sae}
C {iopin.sym} 40 -160 2 0 {name=p3 lab=vdd}
C {iopin.sym} 40 220 2 0 {name=p4 lab=vss}
