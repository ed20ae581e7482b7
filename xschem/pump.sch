v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {share switch from the steered line, share settles in 0.25 ns at ss} 60 -60 0 0 0.2 0.2 {}
T {return switch to the steered line, small for recycle line charge} 460 -60 0 0 0.2 0.2 {}
T {charges c1 alone with its source at the share level} 860 -60 0 0 0.2 0.2 {}
T {stacks c2 on c1 in recycle, as M2} 1260 -60 0 0 0.2 0.2 {}
T {carries the share current of c2 to vss} 60 240 0 0 0.2 0.2 {}
T {clear, used at reset and refresh only, minimum} 460 240 0 0 0.2 0.2 {}
T {clear} 860 240 0 0 0.2 0.2 {}
T {clear} 1260 240 0 0 0.2 0.2 {}
T {c1, 8 um square for a near 7 with two warm-up shares, bottom plate on vss so its parasitic is shorted} 60 540 0 0 0.2 0.2 {}
T {c2, as c1, bottom plate on out so its parasitic charge stays with the line} 460 540 0 0 0.2 0.2 {}
T {holds out and cap2 above -0.2 V when the share switches open} 860 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86
nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86
nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M5 W=0.64 L=0.15 nf=1 mult=1
ad=0.1856 as=0.1856 pd=1.86 ps=1.86
nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=C2 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=C3 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=steer}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=share}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=out}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=steer}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=recycle}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=out}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=out}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=share}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=cap1}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=cap2}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=recycle}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=cap1}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=cap2}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=share}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 420 270 0 0 {name=l21 lab=out}
C {lab_pin.sym} 380 300 0 0 {name=l22 lab=clear}
C {lab_pin.sym} 420 330 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 820 270 0 0 {name=l25 lab=cap1}
C {lab_pin.sym} 780 300 0 0 {name=l26 lab=clear}
C {lab_pin.sym} 820 330 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 1220 270 0 0 {name=l29 lab=cap2}
C {lab_pin.sym} 1180 300 0 0 {name=l30 lab=clear}
C {lab_pin.sym} 1220 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 0 570 0 0 {name=l33 lab=cap1}
C {lab_pin.sym} 0 630 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 400 570 0 0 {name=l35 lab=cap2}
C {lab_pin.sym} 400 630 0 0 {name=l36 lab=out}
C {lab_pin.sym} 800 570 0 0 {name=l37 lab=out}
C {lab_pin.sym} 800 630 0 0 {name=l38 lab=vss}
C {iopin.sym} -400 -250 0 0 {name=p1 lab=steer}
C {ipin.sym} -400 -300 0 0 {name=p2 lab=share}
C {ipin.sym} -400 -350 0 0 {name=p3 lab=recycle}
C {ipin.sym} -400 -400 0 0 {name=p4 lab=clear}
C {iopin.sym} -400 -450 0 0 {name=p5 lab=vss}
