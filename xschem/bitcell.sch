v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M1, M3: pull-up at L = 0.25, as the 0.15 pfet leaks about 15 nA at ff, 125 C against 0.4 nA} 90 -320 0 0 0.2 0.2 {}
T {M5, M6: minimum access device, still strong enough to overpower the long pull-up in a write} 90 -290 0 0 0.2 0.2 {}
T {M2, M4: pull-down at twice the access width, a cell ratio of 2 for read stability} 90 260 0 0 0.2 0.2 {}
N 280 -70 280 -20 {}
N 280 -20 280 0 {}
N 280 0 280 70 {}
N 280 0 170 0 {}
N 280 -20 580 -20 {}
N 580 -100 580 -20 {}
N 580 -20 580 100 {}
N 540 -70 540 0 {}
N 540 0 540 20 {}
N 540 20 540 70 {}
N 540 0 650 0 {}
N 540 20 240 20 {}
N 240 -100 240 20 {}
N 240 20 240 100 {}
N 200 -160 620 -160 {}
N 280 -130 280 -160 {}
N 540 -130 540 -160 {}
N 200 160 620 160 {}
N 280 130 280 160 {}
N 540 130 540 160 {}
N 40 -200 740 -200 {}
N 140 -40 140 -200 {}
N 680 -40 680 -200 {}
N 60 -340 60 300 {}
N 110 0 60 0 {}
N 760 -340 760 300 {}
N 710 0 760 0 {}
N 280 -100 320 -100 {}
N 280 100 320 100 {}
N 540 -100 500 -100 {}
N 540 100 500 100 {}
N 140 0 140 40 {}
N 680 0 680 40 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -100 0 0 {name=M1 W=0.42 L=0.25 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 260 100 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 -100 0 1 {name=M3 W=0.42 L=0.25 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 100 0 1 {name=M4 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 140 -20 3 1 {name=M5 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 -20 1 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 210 0 0 0 {name=l1 sig_type=std_logic lab=q}
C {lab_wire.sym} 620 0 0 0 {name=l2 sig_type=std_logic lab=qb}
C {lab_pin.sym} 320 -100 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 100 2 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 -100 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 100 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 40 3 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 40 3 0 {name=l8 sig_type=std_logic lab=vss}
C {iopin.sym} 60 -340 3 0 {name=p1 lab=bl}
C {iopin.sym} 760 -340 3 0 {name=p2 lab=br}
C {ipin.sym} 40 -200 0 0 {name=p3 lab=wl}
C {iopin.sym} 200 -160 2 0 {name=p4 lab=vdd}
C {iopin.sym} 200 160 2 0 {name=p5 lab=vss}
