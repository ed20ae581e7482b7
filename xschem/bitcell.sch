v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pull-up at L = 0.25, as the 0.15 pfet leaks about 15 nA at ff and 125 C against 0.4 nA here} -40 -120 0 0 0.2 0.2 {}
T {pull-down twice the access width, a cell ratio of 2 for read stability} -40 80 0 0 0.2 0.2 {}
T {mirror of M1} 260 -120 0 0 0.2 0.2 {}
T {mirror of M2} 260 80 0 0 0.2 0.2 {}
T {minimum access device, still strong enough to overpower the long pull-up in a write} -360 -20 0 0 0.2 0.2 {}
T {mirror of M5} 560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -100 0 0 {name=M1 W=0.42 L=0.25 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -100 100 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M3 W=0.42 L=0.25 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -400 0 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -130 0 0 {name=p1 lab=vdd}
C {lab_pin.sym} -120 -100 0 0 {name=p2 lab=qb}
C {lab_pin.sym} -80 -70 0 0 {name=p3 lab=q}
C {lab_pin.sym} -80 -100 0 0 {name=p4 lab=vdd}
C {lab_pin.sym} -80 70 0 0 {name=p5 lab=q}
C {lab_pin.sym} -120 100 0 0 {name=p6 lab=qb}
C {lab_pin.sym} -80 130 0 0 {name=p7 lab=vss}
C {lab_pin.sym} -80 100 0 0 {name=p8 lab=vss}
C {lab_pin.sym} 220 -130 0 0 {name=p9 lab=vdd}
C {lab_pin.sym} 180 -100 0 0 {name=p10 lab=q}
C {lab_pin.sym} 220 -70 0 0 {name=p11 lab=qb}
C {lab_pin.sym} 220 -100 0 0 {name=p12 lab=vdd}
C {lab_pin.sym} 220 70 0 0 {name=p13 lab=qb}
C {lab_pin.sym} 180 100 0 0 {name=p14 lab=q}
C {lab_pin.sym} 220 130 0 0 {name=p15 lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=p16 lab=vss}
C {lab_pin.sym} -380 -30 0 0 {name=p17 lab=bl}
C {lab_pin.sym} -420 0 0 0 {name=p18 lab=wl}
C {lab_pin.sym} -380 30 0 0 {name=p19 lab=q}
C {lab_pin.sym} -380 0 0 0 {name=p20 lab=vss}
C {lab_pin.sym} 520 -30 0 0 {name=p21 lab=br}
C {lab_pin.sym} 480 0 0 0 {name=p22 lab=wl}
C {lab_pin.sym} 520 30 0 0 {name=p23 lab=qb}
C {lab_pin.sym} 520 0 0 0 {name=p24 lab=vss}
C {iopin.sym} -600 -300 0 0 {name=p25 lab=bl}
C {iopin.sym} -600 -250 0 0 {name=p26 lab=br}
C {ipin.sym} -600 -200 0 0 {name=p27 lab=wl}
C {iopin.sym} -600 -150 0 0 {name=p28 lab=vdd}
C {iopin.sym} -600 -100 0 0 {name=p29 lab=vss}
