v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M1, M2: each pfet alone matches the inverter pull-up} 0 -290 0 0 0.2 0.2 {}
T {M3, M4: series pair at twice the inverter nfet, so the fall matches the rise} 0 -265 0 0 0.2 0.2 {}
T {predecode lines carry 16 nor3 inputs, so no minimum sizes here} 0 -240 0 0 0.2 0.2 {}
N 40 -160 300 -160 {}
N 120 -130 120 -160 {}
N 280 -130 280 -160 {}
N 120 -70 120 -40 {}
N 120 -40 280 -40 {}
N 280 -40 280 -70 {}
N 200 -40 200 10 {}
N 280 -40 360 -40 {}
N 200 70 200 110 {}
N 200 170 200 220 {}
N 40 220 300 220 {}
N 0 -100 80 -100 {}
N 40 -100 40 40 {}
N 40 40 160 40 {}
N 0 140 160 140 {}
N 20 140 20 -180 {}
N 20 -180 240 -180 {}
N 240 -180 240 -100 {}
N 120 -100 150 -100 {}
N 280 -100 310 -100 {}
N 200 40 230 40 {}
N 200 140 230 140 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 -100 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 -100 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 40 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 140 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 200 90 0 0 {name=l1 sig_type=std_logic lab=mid}
C {lab_pin.sym} 150 -100 2 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 310 -100 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 230 40 2 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 230 140 2 0 {name=l5 sig_type=std_logic lab=vss}
C {ipin.sym} 0 -100 0 0 {name=p1 lab=a}
C {ipin.sym} 0 140 0 0 {name=p2 lab=b}
C {opin.sym} 360 -40 0 0 {name=p3 lab=y}
C {iopin.sym} 300 -160 0 0 {name=p4 lab=vdd}
C {iopin.sym} 300 220 0 0 {name=p5 lab=vss}
