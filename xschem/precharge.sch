v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {charges a bit line from 0 to vpre - 50 mV in 0.42 ns at ss, and a 20 fF data line in 0.65 ns} -140 -20 0 0 0.2 0.2 {}
T {mirror of M1} 260 -20 0 0 0.2 0.2 {}
T {equaliser at minimum width, as the two precharge devices do the charging} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 0 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -30 0 0 {name=p1 lab=vpre}
C {lab_pin.sym} -220 0 0 0 {name=p2 lab=pre_n}
C {lab_pin.sym} -180 30 0 0 {name=p3 lab=bl}
C {lab_pin.sym} -180 0 0 0 {name=p4 lab=vpre}
C {lab_pin.sym} 220 -30 0 0 {name=p5 lab=vpre}
C {lab_pin.sym} 180 0 0 0 {name=p6 lab=pre_n}
C {lab_pin.sym} 220 30 0 0 {name=p7 lab=br}
C {lab_pin.sym} 220 0 0 0 {name=p8 lab=vpre}
C {lab_pin.sym} 20 170 0 0 {name=p9 lab=bl}
C {lab_pin.sym} -20 200 0 0 {name=p10 lab=pre_n}
C {lab_pin.sym} 20 230 0 0 {name=p11 lab=br}
C {lab_pin.sym} 20 200 0 0 {name=p12 lab=vpre}
C {iopin.sym} -500 -300 0 0 {name=p13 lab=bl}
C {iopin.sym} -500 -250 0 0 {name=p14 lab=br}
C {ipin.sym} -500 -200 0 0 {name=p15 lab=pre_n}
C {iopin.sym} -500 -150 0 0 {name=p16 lab=vpre}
