v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M1, M2: first stage at inverter size, a light load on the nor3} 0 -250 0 0 0.2 0.2 {}
T {M3, M4: second stage three times larger for 8 fF of word line and four access gates} 0 -225 0 0 0.2 0.2 {}
N 120 -130 120 -160 {}
N 120 130 120 160 {}
N 120 -70 120 0 {}
N 120 0 120 70 {}
N 80 -100 80 0 {}
N 80 0 80 100 {}
N 80 0 0 0 {}
N 120 0 180 0 {}
N 120 -100 150 -100 {}
N 120 100 150 100 {}
N 320 -130 320 -160 {}
N 320 130 320 160 {}
N 320 -70 320 0 {}
N 320 0 320 70 {}
N 280 -100 280 0 {}
N 280 0 280 100 {}
N 280 0 180 0 {}
N 320 0 400 0 {}
N 320 -100 350 -100 {}
N 320 100 350 100 {}
N 40 -160 340 -160 {}
N 40 160 340 160 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 -100 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 150 -100 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 150 100 2 0 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -100 0 0 {name=M3 W=2.52 L=0.15 nf=1 mult=1
ad=0.7308 as=0.7308 pd=5.62 ps=5.62
nrd=0.1151 nrs=0.1151 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M4 W=1.26 L=0.15 nf=1 mult=1
ad=0.3654 as=0.3654 pd=3.1 ps=3.1
nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 350 -100 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 350 100 2 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_wire.sym} 160 0 0 0 {name=l5 sig_type=std_logic lab=n1}
C {ipin.sym} 0 0 0 0 {name=p1 lab=a}
C {opin.sym} 400 0 0 0 {name=p2 lab=y}
C {iopin.sym} 40 -160 2 0 {name=p3 lab=vdd}
C {iopin.sym} 40 160 2 0 {name=p4 lab=vss}
