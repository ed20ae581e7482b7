v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {each pfet alone matches the inverter pull-up} 60 -180 0 0 0.2 0.2 {}
T {series pair at twice the inverter nfet, so the fall matches the rise} 60 60 0 0 0.2 0.2 {}
T {predecode lines carry 16 nor3 inputs, so no minimum sizes here} 60 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -100 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -100 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l1 lab=y}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 -130 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 220 -70 0 0 {name=l5 lab=y}
C {lab_pin.sym} 180 -100 0 0 {name=l6 lab=b}
C {lab_pin.sym} 220 -130 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 220 -100 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 20 70 0 0 {name=l9 lab=y}
C {lab_pin.sym} -20 100 0 0 {name=l10 lab=a}
C {lab_pin.sym} 20 130 0 0 {name=l11 lab=mid}
C {lab_pin.sym} 20 100 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 20 170 0 0 {name=l13 lab=mid}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=b}
C {lab_pin.sym} 20 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l16 lab=vss}
C {ipin.sym} -400 -400 0 0 {name=p17 lab=a}
C {ipin.sym} -400 -430 0 0 {name=p18 lab=b}
C {opin.sym} -400 -460 0 0 {name=p19 lab=y}
C {iopin.sym} -400 -490 0 0 {name=p20 lab=vdd}
C {iopin.sym} -400 -520 0 0 {name=p21 lab=vss}
