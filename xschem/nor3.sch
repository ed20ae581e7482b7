v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {three series pfets at 1.26 keep the word-line rise near one inverter delay} 60 -380 0 0 0.2 0.2 {}
T {minimum nfets, the output only drives the word-line driver} 60 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -300 0 0 {name=M1 W=1.26 L=0.15 nf=1 mult=1
ad=0.3654 as=0.3654 pd=3.1 ps=3.1
nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -200 0 0 {name=M2 W=1.26 L=0.15 nf=1 mult=1
ad=0.3654 as=0.3654 pd=3.1 ps=3.1
nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -100 0 0 {name=M3 W=1.26 L=0.15 nf=1 mult=1
ad=0.3654 as=0.3654 pd=3.1 ps=3.1
nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -270 0 0 {name=l1 lab=m1}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 -330 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=l5 lab=m2}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=b}
C {lab_pin.sym} 20 -230 0 0 {name=l7 lab=m1}
C {lab_pin.sym} 20 -200 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 20 -70 0 0 {name=l9 lab=y}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=c}
C {lab_pin.sym} 20 -130 0 0 {name=l11 lab=m2}
C {lab_pin.sym} 20 -100 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 20 70 0 0 {name=l13 lab=y}
C {lab_pin.sym} -20 100 0 0 {name=l14 lab=a}
C {lab_pin.sym} 20 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 220 70 0 0 {name=l17 lab=y}
C {lab_pin.sym} 180 100 0 0 {name=l18 lab=b}
C {lab_pin.sym} 220 130 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 420 70 0 0 {name=l21 lab=y}
C {lab_pin.sym} 380 100 0 0 {name=l22 lab=c}
C {lab_pin.sym} 420 130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 100 0 0 {name=l24 lab=vss}
C {ipin.sym} -400 -400 0 0 {name=p25 lab=a}
C {ipin.sym} -400 -430 0 0 {name=p26 lab=b}
C {ipin.sym} -400 -460 0 0 {name=p27 lab=c}
C {opin.sym} -400 -490 0 0 {name=p28 lab=y}
C {iopin.sym} -400 -520 0 0 {name=p29 lab=vdd}
C {iopin.sym} -400 -550 0 0 {name=p30 lab=vss}
