v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {a copy of the precharge for the columns alone, so that longer columns can resize it without touching the data lines} 0 -275 0 0 0.2 0.2 {}
T {M1, M2: charge a bit line from 0 to vpre - 50 mV in 0.42 ns at ss} 0 -250 0 0 0.2 0.2 {}
T {M3: equaliser at minimum width, as the two precharge devices do the charging} 0 -225 0 0 0.2 0.2 {}
N 100 -160 400 -160 {}
N 140 -130 140 -160 {}
N 360 -130 360 -160 {}
N 140 -70 140 20 {}
N 140 20 140 160 {}
N 360 -70 360 20 {}
N 360 20 360 160 {}
N 140 20 220 20 {}
N 280 20 360 20 {}
N 250 60 250 100 {}
N 0 100 60 100 {}
N 60 100 250 100 {}
N 250 100 440 100 {}
N 60 100 60 -100 {}
N 60 -100 100 -100 {}
N 440 100 440 -100 {}
N 440 -100 400 -100 {}
N 250 20 250 -10 {}
N 140 -100 170 -100 {}
N 360 -100 330 -100 {}
C {sky130_fd_pr/pfet_01v8.sym} 120 -100 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 380 -100 0 1 {name=M2 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 250 40 3 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 250 -10 1 0 {name=l1 sig_type=std_logic lab=vpre}
C {lab_pin.sym} 170 -100 2 0 {name=l2 sig_type=std_logic lab=vpre}
C {lab_pin.sym} 330 -100 0 0 {name=l3 sig_type=std_logic lab=vpre}
C {iopin.sym} 140 160 1 0 {name=p1 lab=bl}
C {iopin.sym} 360 160 1 0 {name=p2 lab=br}
C {ipin.sym} 0 100 0 0 {name=p3 lab=pre_n}
C {iopin.sym} 100 -160 2 0 {name=p4 lab=vpre}
