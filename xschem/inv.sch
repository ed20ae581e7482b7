v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfet twice the nfet, so the input threshold sits near vdd/2} 60 -120 0 0 0.2 0.2 {}
T {minimum nfet, one gate load on the predecode lines} 60 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -100 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=p1 lab=a}
C {lab_pin.sym} -20 100 0 0 {name=p2 lab=a}
C {lab_pin.sym} 20 -70 0 0 {name=p3 lab=y}
C {lab_pin.sym} 20 70 0 0 {name=p4 lab=y}
C {lab_pin.sym} 20 -130 0 0 {name=p5 lab=vdd}
C {lab_pin.sym} 20 -100 0 0 {name=p6 lab=vdd}
C {lab_pin.sym} 20 130 0 0 {name=p7 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=p8 lab=vss}
C {ipin.sym} -200 -200 0 0 {name=p9 lab=a}
C {opin.sym} 200 -200 0 0 {name=p10 lab=y}
C {iopin.sym} 200 -250 0 0 {name=p11 lab=vdd}
C {iopin.sym} 200 -300 0 0 {name=p12 lab=vss}
