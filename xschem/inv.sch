v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M1: pfet twice the nfet, so the input threshold sits near vdd/2} 0 -230 0 0 0.2 0.2 {}
T {M2: minimum nfet, one gate load on the predecode lines} 0 200 0 0 0.2 0.2 {}
N 120 -130 120 -160 {}
N 120 130 120 160 {}
N 120 -70 120 0 {}
N 120 0 120 70 {}
N 80 -100 80 0 {}
N 80 0 80 100 {}
N 80 0 0 0 {}
N 120 0 200 0 {}
N 120 -100 150 -100 {}
N 120 100 150 100 {}
N 40 -160 160 -160 {}
N 40 160 160 160 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 -100 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 150 -100 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 150 100 2 0 {name=l2 sig_type=std_logic lab=vss}
C {ipin.sym} 0 0 0 0 {name=p1 lab=a}
C {opin.sym} 200 0 0 0 {name=p2 lab=y}
C {iopin.sym} 40 -160 2 0 {name=p3 lab=vdd}
C {iopin.sym} 40 160 2 0 {name=p4 lab=vss}
