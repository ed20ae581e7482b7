v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica precharge, off while go is high} 60 -60 0 0 0.2 0.2 {}
T {replica access, four times the cell's, so sae fires after about 1 V of split at ss, 125 C} 460 -60 0 0 0.2 0.2 {}
T {replica pull-down, four times the cell's} 860 -60 0 0 0.2 0.2 {}
T {as M2} 1260 -60 0 0 0.2 0.2 {}
T {as M3} 60 240 0 0 0.2 0.2 {}
T {replica load, the smallest mim} 460 240 0 0 0.2 0.2 {}
T {trip point near vdd/2} 860 240 0 0 0.2 0.2 {}
T {trip inverter} 1260 240 0 0 0.2 0.2 {}
T {buffer} 60 540 0 0 0.2 0.2 {}
T {buffer} 460 540 0 0 0.2 0.2 {}
T {drives the sense amplifier tail and reset gates} 860 540 0 0 0.2 0.2 {}
T {sae driver, for the extracted sae wiring of four slices} 1260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 W=1.68 L=0.25 nf=1 mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 W=3.36 L=0.25 nf=1 mult=1
ad=0.9744 as=0.9744 pd=7.3 ps=7.3
nrd=0.0863 nrs=0.0863 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 W=1.68 L=0.25 nf=1 mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M5 W=3.36 L=0.25 nf=1 mult=1
ad=0.9744 as=0.9744 pd=7.3 ps=7.3
nrd=0.0863 nrs=0.0863 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=C1 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 300 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 600 0 0 {name=M8 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 600 0 0 {name=M10 W=4.2 L=0.15 nf=1 mult=1
ad=1.218 as=1.218 pd=8.98 ps=8.98
nrd=0.069 nrs=0.069 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M11 W=2.1 L=0.15 nf=1 mult=1
ad=0.609 as=0.609 pd=4.78 ps=4.78
nrd=0.1381 nrs=0.1381 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=go}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=replica}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=replica}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=go}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=stack0}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=stack0}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=replica}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=go}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=stack1}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=stack1}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 400 270 0 0 {name=l21 lab=replica}
C {lab_pin.sym} 400 330 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 820 270 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 780 300 0 0 {name=l24 lab=replica}
C {lab_pin.sym} 820 330 0 0 {name=l25 lab=fire}
C {lab_pin.sym} 820 300 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1220 270 0 0 {name=l27 lab=fire}
C {lab_pin.sym} 1180 300 0 0 {name=l28 lab=replica}
C {lab_pin.sym} 1220 330 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 20 570 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l32 lab=fire}
C {lab_pin.sym} 20 630 0 0 {name=l33 lab=fire_n}
C {lab_pin.sym} 20 600 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 420 570 0 0 {name=l35 lab=fire_n}
C {lab_pin.sym} 380 600 0 0 {name=l36 lab=fire}
C {lab_pin.sym} 420 630 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 820 570 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 780 600 0 0 {name=l40 lab=fire_n}
C {lab_pin.sym} 820 630 0 0 {name=l41 lab=sae}
C {lab_pin.sym} 820 600 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1220 570 0 0 {name=l43 lab=sae}
C {lab_pin.sym} 1180 600 0 0 {name=l44 lab=fire_n}
C {lab_pin.sym} 1220 630 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l46 lab=vss}
C {ipin.sym} -400 -250 0 0 {name=p1 lab=go}
C {opin.sym} -400 -300 0 0 {name=p2 lab=sae}
C {iopin.sym} -400 -350 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -400 0 0 {name=p4 lab=vss}
