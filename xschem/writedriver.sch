v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {data select, steers the write and the pump onto dl} 60 -60 0 0 0.2 0.2 {}
T {as M1, onto dlb} 460 -60 0 0 0.2 0.2 {}
T {stack of two with M1 or M2, flips the cell through the mux within 0.4 ns at sf} 860 -60 0 0 0.2 0.2 {}
T {minimum, drives one gate} 1260 -60 0 0 0.2 0.2 {}
T {minimum} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=1.5 L=0.15 nf=1 mult=1
ad=0.435 as=0.435 pd=3.58 ps=3.58
nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 W=1.5 L=0.15 nf=1 mult=1
ad=0.435 as=0.435 pd=3.58 ps=3.58
nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 W=1.5 L=0.15 nf=1 mult=1
ad=0.435 as=0.435 pd=3.58 ps=3.58
nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 0 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=dl}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=d_n}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=steer}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=dlb}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=d}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=steer}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=steer}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=wen}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=d}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=d_n}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=d_n}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=d}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=vss}
C {iopin.sym} -400 -250 0 0 {name=p1 lab=dl}
C {iopin.sym} -400 -300 0 0 {name=p2 lab=dlb}
C {iopin.sym} -400 -350 0 0 {name=p3 lab=steer}
C {ipin.sym} -400 -400 0 0 {name=p4 lab=d}
C {ipin.sym} -400 -450 0 0 {name=p5 lab=wen}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -550 0 0 {name=p7 lab=vss}
