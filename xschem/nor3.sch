v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M1 to M3: three series pfets at 1.26 keep the word-line rise near one inverter delay} 0 -400 0 0 0.2 0.2 {}
T {M4 to M6: minimum nfets, the output only drives the word-line driver} 0 -375 0 0 0.2 0.2 {}
N 40 -320 180 -320 {}
N 120 -290 120 -320 {}
N 120 -230 120 -200 {}
N 120 -140 120 -110 {}
N 120 -50 120 0 {}
N 120 0 220 0 {}
N 220 0 340 0 {}
N 340 0 460 0 {}
N 460 0 540 0 {}
N 220 0 220 50 {}
N 220 110 220 160 {}
N 340 0 340 50 {}
N 340 110 340 160 {}
N 460 0 460 50 {}
N 460 110 460 160 {}
N 40 160 500 160 {}
N 0 -260 80 -260 {}
N 0 -170 80 -170 {}
N 0 -80 80 -80 {}
N 180 80 160 80 {}
N 300 80 280 80 {}
N 420 80 400 80 {}
N 120 -260 150 -260 {}
N 120 -170 150 -170 {}
N 120 -80 150 -80 {}
N 220 80 250 80 {}
N 340 80 370 80 {}
N 460 80 490 80 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 -260 0 0 {name=M1 W=1.26 L=0.15 nf=1 mult=1
ad=0.3654 as=0.3654 pd=3.1 ps=3.1
nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 -170 0 0 {name=M2 W=1.26 L=0.15 nf=1 mult=1
ad=0.3654 as=0.3654 pd=3.1 ps=3.1
nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 -80 0 0 {name=M3 W=1.26 L=0.15 nf=1 mult=1
ad=0.3654 as=0.3654 pd=3.1 ps=3.1
nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 80 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 80 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 80 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 120 -215 0 0 {name=l1 sig_type=std_logic lab=m1}
C {lab_wire.sym} 120 -125 0 0 {name=l2 sig_type=std_logic lab=m2}
C {lab_pin.sym} 160 80 0 0 {name=l3 sig_type=std_logic lab=a}
C {lab_pin.sym} 280 80 0 0 {name=l4 sig_type=std_logic lab=b}
C {lab_pin.sym} 400 80 0 0 {name=l5 sig_type=std_logic lab=c}
C {lab_pin.sym} 150 -260 2 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 150 -170 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 150 -80 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 250 80 2 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 370 80 2 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 490 80 2 0 {name=l11 sig_type=std_logic lab=vss}
C {ipin.sym} 0 -260 0 0 {name=p1 lab=a}
C {ipin.sym} 0 -170 0 0 {name=p2 lab=b}
C {ipin.sym} 0 -80 0 0 {name=p3 lab=c}
C {opin.sym} 540 0 0 0 {name=p4 lab=y}
C {iopin.sym} 40 -320 2 0 {name=p5 lab=vdd}
C {iopin.sym} 40 160 2 0 {name=p6 lab=vss}
