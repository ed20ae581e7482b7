v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail, sized for the drawn wiring of the latch nodes} 60 -60 0 0 0.2 0.2 {}
T {input pair, long for offset, wide to pull the drawn side nodes} 460 -60 0 0 0.2 0.2 {}
T {as M2} 860 -60 0 0 0.2 0.2 {}
T {cross-coupled pair, twice minimum for 17 fF of drawn wiring on out_a and out_b} 1260 -60 0 0 0.2 0.2 {}
T {as M4} 60 240 0 0 0.2 0.2 {}
T {cross-coupled pair} 460 240 0 0 0.2 0.2 {}
T {as M6} 860 240 0 0 0.2 0.2 {}
T {reset, minimum} 1260 240 0 0 0.2 0.2 {}
T {reset, minimum} 60 540 0 0 0.2 0.2 {}
T {reset, minimum} 460 540 0 0 0.2 0.2 {}
T {reset, minimum} 860 540 0 0 0.2 0.2 {}
T {output latch, doubled for the drawn wiring} 1260 540 0 0 0.2 0.2 {}
T {as M12} 60 840 0 0 0.2 0.2 {}
T {two-high stack} 460 840 0 0 0.2 0.2 {}
T {as M14} 860 840 0 0 0.2 0.2 {}
T {loads out_b as M12 loads out_a} 1260 840 0 0 0.2 0.2 {}
T {minimum} 60 1140 0 0 0.2 0.2 {}
T {minimum} 460 1140 0 0 0.2 0.2 {}
T {as M14} 860 1140 0 0 0.2 0.2 {}
T {three-high stack} 1260 1140 0 0 0.2 0.2 {}
T {three-high stack} 60 1440 0 0 0.2 0.2 {}
T {minimum} 460 1440 0 0 0.2 0.2 {}
T {minimum} 860 1440 0 0 0.2 0.2 {}
T {output nor, drives a flop and 10 fF} 1260 1440 0 0 0.2 0.2 {}
T {output nor, drives a flop and 10 fF} 60 1740 0 0 0.2 0.2 {}
T {output nor} 460 1740 0 0 0.2 0.2 {}
T {output nor} 860 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 W=3 L=0.3 nf=1 mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58
nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 W=3 L=0.3 nf=1 mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58
nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 300 0 0 {name=M6 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 300 0 0 {name=M7 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 300 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 600 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 600 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 600 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 600 0 0 {name=M12 W=1.68 L=0.15 nf=1 mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 900 0 0 {name=M13 W=1.68 L=0.15 nf=1 mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=M14 W=1.28 L=0.15 nf=1 mult=1
ad=0.3712 as=0.3712 pd=3.14 ps=3.14
nrd=0.2266 nrs=0.2266 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=M15 W=1.28 L=0.15 nf=1 mult=1
ad=0.3712 as=0.3712 pd=3.14 ps=3.14
nrd=0.2266 nrs=0.2266 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 900 0 0 {name=M16 W=1.68 L=0.15 nf=1 mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1200 0 0 {name=M17 W=1.68 L=0.15 nf=1 mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 1200 0 0 {name=M18 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=M19 W=1.28 L=0.15 nf=1 mult=1
ad=0.3712 as=0.3712 pd=3.14 ps=3.14
nrd=0.2266 nrs=0.2266 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M20 W=1.68 L=0.15 nf=1 mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=M21 W=1.68 L=0.15 nf=1 mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 1500 0 0 {name=M22 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 1500 0 0 {name=M24 W=3.36 L=0.15 nf=1 mult=1
ad=0.9744 as=0.9744 pd=7.3 ps=7.3
nrd=0.0863 nrs=0.0863 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 1800 0 0 {name=M25 W=3.36 L=0.15 nf=1 mult=1
ad=0.9744 as=0.9744 pd=7.3 ps=7.3
nrd=0.0863 nrs=0.0863 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=M26 W=1.68 L=0.15 nf=1 mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=M27 W=1.68 L=0.15 nf=1 mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sae}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=side_a}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=dl}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=side_b}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=dlb}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=out_a}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=out_b}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=side_a}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=out_b}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=out_a}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=side_b}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 420 270 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 380 300 0 0 {name=l22 lab=out_b}
C {lab_pin.sym} 420 330 0 0 {name=l23 lab=out_a}
C {lab_pin.sym} 420 300 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 820 270 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 780 300 0 0 {name=l26 lab=out_a}
C {lab_pin.sym} 820 330 0 0 {name=l27 lab=out_b}
C {lab_pin.sym} 820 300 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 1220 270 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l30 lab=sae}
C {lab_pin.sym} 1220 330 0 0 {name=l31 lab=out_a}
C {lab_pin.sym} 1220 300 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 20 570 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=sae}
C {lab_pin.sym} 20 630 0 0 {name=l35 lab=out_b}
C {lab_pin.sym} 20 600 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 420 570 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l38 lab=sae}
C {lab_pin.sym} 420 630 0 0 {name=l39 lab=side_a}
C {lab_pin.sym} 420 600 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 820 570 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 780 600 0 0 {name=l42 lab=sae}
C {lab_pin.sym} 820 630 0 0 {name=l43 lab=side_b}
C {lab_pin.sym} 820 600 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 1220 570 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l46 lab=out_a}
C {lab_pin.sym} 1220 630 0 0 {name=l47 lab=held}
C {lab_pin.sym} 1220 600 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 20 870 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l50 lab=cleared}
C {lab_pin.sym} 20 930 0 0 {name=l51 lab=held}
C {lab_pin.sym} 20 900 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 420 870 0 0 {name=l53 lab=held}
C {lab_pin.sym} 380 900 0 0 {name=l54 lab=out_a}
C {lab_pin.sym} 420 930 0 0 {name=l55 lab=held_a}
C {lab_pin.sym} 420 900 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 820 870 0 0 {name=l57 lab=held_a}
C {lab_pin.sym} 780 900 0 0 {name=l58 lab=cleared}
C {lab_pin.sym} 820 930 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 820 900 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 1220 870 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1180 900 0 0 {name=l62 lab=out_b}
C {lab_pin.sym} 1220 930 0 0 {name=l63 lab=cleared}
C {lab_pin.sym} 1220 900 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 20 1170 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l66 lab=held}
C {lab_pin.sym} 20 1230 0 0 {name=l67 lab=cleared}
C {lab_pin.sym} 20 1200 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 420 1170 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 380 1200 0 0 {name=l70 lab=rst_n}
C {lab_pin.sym} 420 1230 0 0 {name=l71 lab=cleared}
C {lab_pin.sym} 420 1200 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} 820 1170 0 0 {name=l73 lab=cleared}
C {lab_pin.sym} 780 1200 0 0 {name=l74 lab=out_b}
C {lab_pin.sym} 820 1230 0 0 {name=l75 lab=cleared_a}
C {lab_pin.sym} 820 1200 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 1220 1170 0 0 {name=l77 lab=cleared_a}
C {lab_pin.sym} 1180 1200 0 0 {name=l78 lab=held}
C {lab_pin.sym} 1220 1230 0 0 {name=l79 lab=cleared_b}
C {lab_pin.sym} 1220 1200 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 20 1470 0 0 {name=l81 lab=cleared_b}
C {lab_pin.sym} -20 1500 0 0 {name=l82 lab=rst_n}
C {lab_pin.sym} 20 1530 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 20 1500 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 420 1470 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 380 1500 0 0 {name=l86 lab=rst_n}
C {lab_pin.sym} 420 1530 0 0 {name=l87 lab=rst}
C {lab_pin.sym} 420 1500 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 820 1470 0 0 {name=l89 lab=rst}
C {lab_pin.sym} 780 1500 0 0 {name=l90 lab=rst_n}
C {lab_pin.sym} 820 1530 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 820 1500 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 1220 1470 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1180 1500 0 0 {name=l94 lab=rst}
C {lab_pin.sym} 1220 1530 0 0 {name=l95 lab=q_a}
C {lab_pin.sym} 1220 1500 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 20 1770 0 0 {name=l97 lab=q_a}
C {lab_pin.sym} -20 1800 0 0 {name=l98 lab=cleared}
C {lab_pin.sym} 20 1830 0 0 {name=l99 lab=q}
C {lab_pin.sym} 20 1800 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} 420 1770 0 0 {name=l101 lab=q}
C {lab_pin.sym} 380 1800 0 0 {name=l102 lab=cleared}
C {lab_pin.sym} 420 1830 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 420 1800 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 820 1770 0 0 {name=l105 lab=q}
C {lab_pin.sym} 780 1800 0 0 {name=l106 lab=rst}
C {lab_pin.sym} 820 1830 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 820 1800 0 0 {name=l108 lab=vss}
C {iopin.sym} -400 -250 0 0 {name=p1 lab=dl}
C {iopin.sym} -400 -300 0 0 {name=p2 lab=dlb}
C {ipin.sym} -400 -350 0 0 {name=p3 lab=sae}
C {ipin.sym} -400 -400 0 0 {name=p4 lab=rst_n}
C {opin.sym} -400 -450 0 0 {name=p5 lab=q}
C {iopin.sym} -400 -500 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -550 0 0 {name=p7 lab=vss}
