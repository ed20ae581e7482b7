v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first stage at inverter size, a light load on the nor3} 60 -180 0 0 0.2 0.2 {}
T {second stage three times larger for 8 fF of word line and four access gates} 360 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -100 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -100 0 0 {name=M3 W=2.52 L=0.15 nf=1 mult=1
ad=0.7308 as=0.7308 pd=5.62 ps=5.62
nrd=0.1151 nrs=0.1151 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M4 W=1.26 L=0.15 nf=1 mult=1
ad=0.3654 as=0.3654 pd=3.1 ps=3.1
nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l1 lab=n1}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 -130 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=n1}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=a}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 320 -70 0 0 {name=l9 lab=y}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=n1}
C {lab_pin.sym} 320 -130 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 320 -100 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 320 70 0 0 {name=l13 lab=y}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=n1}
C {lab_pin.sym} 320 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 100 0 0 {name=l16 lab=vss}
C {ipin.sym} -400 -400 0 0 {name=p17 lab=a}
C {opin.sym} -400 -430 0 0 {name=p18 lab=y}
C {iopin.sym} -400 -460 0 0 {name=p19 lab=vdd}
C {iopin.sym} -400 -490 0 0 {name=p20 lab=vss}
