v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nmos half, carries the write pull-down to the cell} 60 -60 0 0 0.2 0.2 {}
T {pmos half, passes read levels near vdd} 460 -60 0 0 0.2 0.2 {}
T {as M1} 860 -60 0 0 0.2 0.2 {}
T {as M2} 1260 -60 0 0 0.2 0.2 {}
T {as M1} 60 240 0 0 0.2 0.2 {}
T {as M2} 460 240 0 0 0.2 0.2 {}
T {as M1} 860 240 0 0 0.2 0.2 {}
T {as M2} 1260 240 0 0 0.2 0.2 {}
T {as M1} 60 540 0 0 0.2 0.2 {}
T {as M2} 460 540 0 0 0.2 0.2 {}
T {as M1} 860 540 0 0 0.2 0.2 {}
T {as M2} 1260 540 0 0 0.2 0.2 {}
T {as M1} 60 840 0 0 0.2 0.2 {}
T {as M2} 460 840 0 0 0.2 0.2 {}
T {as M1} 860 840 0 0 0.2 0.2 {}
T {as M2} 1260 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=M16 W=1 L=0.15 nf=1 mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=bl0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sel0}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=dl}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=dl}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=sel_n0}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=bl0}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=br0}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=sel0}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=dlb}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=dlb}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=sel_n0}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=br0}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=bl1}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=sel1}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=dl}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 420 270 0 0 {name=l21 lab=dl}
C {lab_pin.sym} 380 300 0 0 {name=l22 lab=sel_n1}
C {lab_pin.sym} 420 330 0 0 {name=l23 lab=bl1}
C {lab_pin.sym} 420 300 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 820 270 0 0 {name=l25 lab=br1}
C {lab_pin.sym} 780 300 0 0 {name=l26 lab=sel1}
C {lab_pin.sym} 820 330 0 0 {name=l27 lab=dlb}
C {lab_pin.sym} 820 300 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 1220 270 0 0 {name=l29 lab=dlb}
C {lab_pin.sym} 1180 300 0 0 {name=l30 lab=sel_n1}
C {lab_pin.sym} 1220 330 0 0 {name=l31 lab=br1}
C {lab_pin.sym} 1220 300 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 20 570 0 0 {name=l33 lab=bl2}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=sel2}
C {lab_pin.sym} 20 630 0 0 {name=l35 lab=dl}
C {lab_pin.sym} 20 600 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 420 570 0 0 {name=l37 lab=dl}
C {lab_pin.sym} 380 600 0 0 {name=l38 lab=sel_n2}
C {lab_pin.sym} 420 630 0 0 {name=l39 lab=bl2}
C {lab_pin.sym} 420 600 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 820 570 0 0 {name=l41 lab=br2}
C {lab_pin.sym} 780 600 0 0 {name=l42 lab=sel2}
C {lab_pin.sym} 820 630 0 0 {name=l43 lab=dlb}
C {lab_pin.sym} 820 600 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 1220 570 0 0 {name=l45 lab=dlb}
C {lab_pin.sym} 1180 600 0 0 {name=l46 lab=sel_n2}
C {lab_pin.sym} 1220 630 0 0 {name=l47 lab=br2}
C {lab_pin.sym} 1220 600 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 20 870 0 0 {name=l49 lab=bl3}
C {lab_pin.sym} -20 900 0 0 {name=l50 lab=sel3}
C {lab_pin.sym} 20 930 0 0 {name=l51 lab=dl}
C {lab_pin.sym} 20 900 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 420 870 0 0 {name=l53 lab=dl}
C {lab_pin.sym} 380 900 0 0 {name=l54 lab=sel_n3}
C {lab_pin.sym} 420 930 0 0 {name=l55 lab=bl3}
C {lab_pin.sym} 420 900 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 820 870 0 0 {name=l57 lab=br3}
C {lab_pin.sym} 780 900 0 0 {name=l58 lab=sel3}
C {lab_pin.sym} 820 930 0 0 {name=l59 lab=dlb}
C {lab_pin.sym} 820 900 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 1220 870 0 0 {name=l61 lab=dlb}
C {lab_pin.sym} 1180 900 0 0 {name=l62 lab=sel_n3}
C {lab_pin.sym} 1220 930 0 0 {name=l63 lab=br3}
C {lab_pin.sym} 1220 900 0 0 {name=l64 lab=vdd}
C {iopin.sym} -400 -250 0 0 {name=p1 lab=bl0}
C {iopin.sym} -400 -300 0 0 {name=p2 lab=bl1}
C {iopin.sym} -400 -350 0 0 {name=p3 lab=bl2}
C {iopin.sym} -400 -400 0 0 {name=p4 lab=bl3}
C {iopin.sym} -400 -450 0 0 {name=p5 lab=br0}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=br1}
C {iopin.sym} -400 -550 0 0 {name=p7 lab=br2}
C {iopin.sym} -400 -600 0 0 {name=p8 lab=br3}
C {ipin.sym} -400 -650 0 0 {name=p9 lab=sel0}
C {ipin.sym} -400 -700 0 0 {name=p10 lab=sel1}
C {ipin.sym} -400 -750 0 0 {name=p11 lab=sel2}
C {ipin.sym} -400 -800 0 0 {name=p12 lab=sel3}
C {ipin.sym} -400 -850 0 0 {name=p13 lab=sel_n0}
C {ipin.sym} -400 -900 0 0 {name=p14 lab=sel_n1}
C {ipin.sym} -400 -950 0 0 {name=p15 lab=sel_n2}
C {ipin.sym} -400 -1000 0 0 {name=p16 lab=sel_n3}
C {iopin.sym} -400 -1050 0 0 {name=p17 lab=dl}
C {iopin.sym} -400 -1100 0 0 {name=p18 lab=dlb}
C {iopin.sym} -400 -1150 0 0 {name=p19 lab=vdd}
C {iopin.sym} -400 -1200 0 0 {name=p20 lab=vss}
