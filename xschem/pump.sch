v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {s1, twice minimum so the share time constant stays under 0.3 ns at ss} 60 -60 0 0 0.2 0.2 {}
T {s2, as s1} 460 -60 0 0 0.2 0.2 {}
T {s3, charges c1 alone with its source at the share level} 860 -60 0 0 0.2 0.2 {}
T {s4, source rises to the share level in recycle} 1260 -60 0 0 0.2 0.2 {}
T {s5, carries the share current of c2 to vss} 60 240 0 0 0.2 0.2 {}
T {clear, used at reset only, minimum} 460 240 0 0 0.2 0.2 {}
T {clear} 860 240 0 0 0.2 0.2 {}
T {clear} 1260 240 0 0 0.2 0.2 {}
T {c1, 6.2 um square for a near 5, bottom plate on vss so its parasitic is shorted} 60 540 0 0 0.2 0.2 {}
T {c2, as c1, bottom plate on out so its parasitic charge stays with the line} 460 540 0 0 0.2 0.2 {}
T {holds out while every switch is open, keeps switch charge injection off the rails} 860 540 0 0 0.2 0.2 {}
T {select gating, all minimum to save drive charge} 1260 540 0 0 0.2 0.2 {}
T {minimum} 60 840 0 0 0.2 0.2 {}
T {minimum} 460 840 0 0 0.2 0.2 {}
T {minimum} 860 840 0 0 0.2 0.2 {}
T {minimum} 1260 840 0 0 0.2 0.2 {}
T {minimum} 60 1140 0 0 0.2 0.2 {}
T {minimum} 460 1140 0 0 0.2 0.2 {}
T {minimum} 860 1140 0 0 0.2 0.2 {}
T {minimum} 1260 1140 0 0 0.2 0.2 {}
T {minimum} 60 1440 0 0 0.2 0.2 {}
T {minimum} 460 1440 0 0 0.2 0.2 {}
T {minimum} 860 1440 0 0 0.2 0.2 {}
T {minimum} 1260 1440 0 0 0.2 0.2 {}
T {minimum} 60 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 W=1.26 L=0.15 nf=1 mult=1
ad=0.3654 as=0.3654 pd=3.1 ps=3.1
nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C1 model=cap_mim_m3_1 W=6.2 L=6.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=C2 model=cap_mim_m3_1 W=6.2 L=6.2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=C3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 600 0 0 {name=M9 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 900 0 0 {name=M10 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 900 0 0 {name=M13 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 1200 0 0 {name=M15 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 1200 0 0 {name=M16 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 1500 0 0 {name=M19 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 1500 0 0 {name=M20 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=dl}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pick_dl}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=out}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=dlb}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=pick_dlb}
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
C {lab_pin.sym} 1220 570 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l40 lab=share}
C {lab_pin.sym} 1220 630 0 0 {name=l41 lab=idle_a}
C {lab_pin.sym} 1220 600 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 20 870 0 0 {name=l43 lab=idle_a}
C {lab_pin.sym} -20 900 0 0 {name=l44 lab=recycle}
C {lab_pin.sym} 20 930 0 0 {name=l45 lab=idle}
C {lab_pin.sym} 20 900 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 420 870 0 0 {name=l47 lab=idle}
C {lab_pin.sym} 380 900 0 0 {name=l48 lab=share}
C {lab_pin.sym} 420 930 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 420 900 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 820 870 0 0 {name=l51 lab=idle}
C {lab_pin.sym} 780 900 0 0 {name=l52 lab=recycle}
C {lab_pin.sym} 820 930 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 820 900 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1220 870 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1180 900 0 0 {name=l56 lab=d}
C {lab_pin.sym} 1220 930 0 0 {name=l57 lab=d_n}
C {lab_pin.sym} 1220 900 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 20 1170 0 0 {name=l59 lab=d_n}
C {lab_pin.sym} -20 1200 0 0 {name=l60 lab=d}
C {lab_pin.sym} 20 1230 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 420 1170 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 380 1200 0 0 {name=l64 lab=idle}
C {lab_pin.sym} 420 1230 0 0 {name=l65 lab=pick_dl_a}
C {lab_pin.sym} 420 1200 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 820 1170 0 0 {name=l67 lab=pick_dl_a}
C {lab_pin.sym} 780 1200 0 0 {name=l68 lab=d}
C {lab_pin.sym} 820 1230 0 0 {name=l69 lab=pick_dl}
C {lab_pin.sym} 820 1200 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 1220 1170 0 0 {name=l71 lab=pick_dl}
C {lab_pin.sym} 1180 1200 0 0 {name=l72 lab=d}
C {lab_pin.sym} 1220 1230 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 20 1470 0 0 {name=l75 lab=pick_dl}
C {lab_pin.sym} -20 1500 0 0 {name=l76 lab=idle}
C {lab_pin.sym} 20 1530 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 20 1500 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 420 1470 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 380 1500 0 0 {name=l80 lab=idle}
C {lab_pin.sym} 420 1530 0 0 {name=l81 lab=pick_dlb_a}
C {lab_pin.sym} 420 1500 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 820 1470 0 0 {name=l83 lab=pick_dlb_a}
C {lab_pin.sym} 780 1500 0 0 {name=l84 lab=d_n}
C {lab_pin.sym} 820 1530 0 0 {name=l85 lab=pick_dlb}
C {lab_pin.sym} 820 1500 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 1220 1470 0 0 {name=l87 lab=pick_dlb}
C {lab_pin.sym} 1180 1500 0 0 {name=l88 lab=d_n}
C {lab_pin.sym} 1220 1530 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1220 1500 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 20 1770 0 0 {name=l91 lab=pick_dlb}
C {lab_pin.sym} -20 1800 0 0 {name=l92 lab=idle}
C {lab_pin.sym} 20 1830 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 20 1800 0 0 {name=l94 lab=vss}
C {iopin.sym} -400 -250 0 0 {name=p1 lab=dl}
C {iopin.sym} -400 -300 0 0 {name=p2 lab=dlb}
C {ipin.sym} -400 -350 0 0 {name=p3 lab=d}
C {ipin.sym} -400 -400 0 0 {name=p4 lab=share}
C {ipin.sym} -400 -450 0 0 {name=p5 lab=recycle}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=clear}
C {iopin.sym} -400 -550 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -600 0 0 {name=p8 lab=vss}
