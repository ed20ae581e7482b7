v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M1: tail, sized for the drawn wiring of the latch nodes} 0 -480 0 0 0.25 0.25 {}
T {M2, M3: input pair, long for offset, wide to pull the drawn side nodes} 0 -450 0 0 0.25 0.25 {}
T {M4 to M7: cross-coupled pair, twice minimum for 17 fF of drawn wiring on out_a and out_b} 0 -420 0 0 0.25 0.25 {}
T {M8 to M11: reset, minimum} 0 -390 0 0 0.25 0.25 {}
T {M12 to M15, M16 to M21: output latch, doubled for the drawn wiring; M16 and M19 load out_b as M12 and M14 load out_a} 1000 -480 0 0 0.25 0.25 {}
T {M22, M23: minimum} 1000 -450 0 0 0.25 0.25 {}
T {M24 to M27: output nor, drives a flop and 10 fF} 1000 -420 0 0 0.25 0.25 {}
N -40 -300 2440 -300 {}
N -40 300 2440 300 {}
N 220 -230 220 -300 {}
N 480 -230 480 -300 {}
N 220 -170 220 -150 {}
N 220 -150 220 -130 {}
N 220 -130 220 -90 {}
N 480 -170 480 -130 {}
N 480 -130 480 -110 {}
N 480 -110 480 -90 {}
N 180 -200 180 -110 {}
N 180 -110 180 -60 {}
N 520 -200 520 -150 {}
N 520 -150 520 -60 {}
N 220 -150 520 -150 {}
N 480 -110 180 -110 {}
N 220 -30 220 20 {}
N 220 20 220 50 {}
N 480 -30 480 20 {}
N 480 20 480 50 {}
N 220 110 220 140 {}
N 220 140 480 140 {}
N 480 140 480 110 {}
N 350 140 350 170 {}
N 350 230 350 300 {}
N 180 80 160 80 {}
N 520 80 540 80 {}
N 310 200 290 200 {}
N 220 -200 250 -200 {}
N 480 -200 450 -200 {}
N 220 -60 250 -60 {}
N 480 -60 450 -60 {}
N 220 80 250 80 {}
N 480 80 450 80 {}
N 350 200 380 200 {}
N 80 -230 80 -300 {}
N 80 -170 80 -130 {}
N 80 -130 220 -130 {}
N 620 -230 620 -300 {}
N 620 -170 620 -130 {}
N 620 -130 480 -130 {}
N -40 -40 -40 -300 {}
N -40 20 220 20 {}
N 740 -40 740 -300 {}
N 740 20 480 20 {}
N 40 -200 20 -200 {}
N 660 -200 680 -200 {}
N -80 -10 -100 -10 {}
N 780 -10 800 -10 {}
N 80 -200 110 -200 {}
N 620 -200 590 -200 {}
N -40 -10 -10 -10 {}
N 740 -10 710 -10 {}
N 1020 -230 1020 -300 {}
N 1220 -230 1220 -300 {}
N 1020 -170 1020 -120 {}
N 1020 -120 1220 -120 {}
N 1220 -120 1220 -170 {}
N 1120 -120 1120 -30 {}
N 1120 30 1120 60 {}
N 1120 120 1120 300 {}
N 1220 -120 1280 -120 {}
N 980 -200 960 -200 {}
N 1180 -200 1160 -200 {}
N 1080 0 1060 0 {}
N 1080 90 1060 90 {}
N 1020 -200 1050 -200 {}
N 1220 -200 1250 -200 {}
N 1120 0 1150 0 {}
N 1120 90 1150 90 {}
N 1420 -230 1420 -300 {}
N 1620 -230 1620 -300 {}
N 1820 -230 1820 -300 {}
N 1420 -170 1420 -120 {}
N 1420 -120 1820 -120 {}
N 1820 -120 1820 -170 {}
N 1620 -170 1620 -120 {}
N 1620 -120 1620 -50 {}
N 1620 10 1620 40 {}
N 1620 100 1620 130 {}
N 1620 190 1620 300 {}
N 1820 -120 1880 -120 {}
N 1380 -200 1360 -200 {}
N 1580 -200 1560 -200 {}
N 1780 -200 1760 -200 {}
N 1580 -20 1560 -20 {}
N 1580 70 1560 70 {}
N 1580 160 1560 160 {}
N 1420 -200 1450 -200 {}
N 1620 -200 1650 -200 {}
N 1820 -200 1850 -200 {}
N 1620 -20 1650 -20 {}
N 1620 70 1650 70 {}
N 1620 160 1650 160 {}
N 2020 -230 2020 -300 {}
N 2020 130 2020 300 {}
N 2020 -170 2020 -50 {}
N 2020 -50 2020 70 {}
N 1980 -200 1980 -50 {}
N 1980 -50 1980 100 {}
N 1980 -50 1940 -50 {}
N 2020 -50 2080 -50 {}
N 2020 -200 2050 -200 {}
N 2020 100 2050 100 {}
N 2220 -230 2220 -300 {}
N 2220 -170 2220 -140 {}
N 2220 -80 2220 -20 {}
N 2220 -20 2220 40 {}
N 2220 -20 2420 -20 {}
N 2420 -20 2420 40 {}
N 2220 100 2220 300 {}
N 2420 100 2420 300 {}
N 2420 -20 2500 -20 {}
N 2180 -200 2160 -200 {}
N 2180 -110 2160 -110 {}
N 2180 70 2160 70 {}
N 2380 70 2360 70 {}
N 2220 -200 2250 -200 {}
N 2220 -110 2250 -110 {}
N 2220 70 2250 70 {}
N 2420 70 2450 70 {}
C {sky130_fd_pr/nfet_01v8.sym} 330 200 0 0 {name=M1 W=4 L=0.15 nf=1 mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 80 0 0 {name=M2 W=3 L=0.3 nf=1 mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58
nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 80 0 1 {name=M3 W=3 L=0.3 nf=1 mult=1
ad=0.87 as=0.87 pd=6.58 ps=6.58
nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 -60 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 -60 0 1 {name=M5 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -200 0 0 {name=M6 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -200 0 1 {name=M7 W=2 L=0.15 nf=1 mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 60 -200 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 640 -200 0 1 {name=M9 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -60 -10 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 760 -10 0 1 {name=M11 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 -200 0 0 {name=M12 W=1.68 L=0.15 nf=1 mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 -200 0 0 {name=M13 W=1.68 L=0.15 nf=1 mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M14 W=1.28 L=0.15 nf=1 mult=1
ad=0.3712 as=0.3712 pd=3.14 ps=3.14
nrd=0.2266 nrs=0.2266 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 90 0 0 {name=M15 W=1.28 L=0.15 nf=1 mult=1
ad=0.3712 as=0.3712 pd=3.14 ps=3.14
nrd=0.2266 nrs=0.2266 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -200 0 0 {name=M16 W=1.68 L=0.15 nf=1 mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 -200 0 0 {name=M17 W=1.68 L=0.15 nf=1 mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 -200 0 0 {name=M18 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -20 0 0 {name=M19 W=1.28 L=0.15 nf=1 mult=1
ad=0.3712 as=0.3712 pd=3.14 ps=3.14
nrd=0.2266 nrs=0.2266 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 70 0 0 {name=M20 W=1.68 L=0.15 nf=1 mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 160 0 0 {name=M21 W=1.68 L=0.15 nf=1 mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 -200 0 0 {name=M22 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2200 -200 0 0 {name=M24 W=3.36 L=0.15 nf=1 mult=1
ad=0.9744 as=0.9744 pd=7.3 ps=7.3
nrd=0.0863 nrs=0.0863 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2200 -110 0 0 {name=M25 W=3.36 L=0.15 nf=1 mult=1
ad=0.9744 as=0.9744 pd=7.3 ps=7.3
nrd=0.0863 nrs=0.0863 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2200 70 0 0 {name=M26 W=1.68 L=0.15 nf=1 mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 70 0 0 {name=M27 W=1.68 L=0.15 nf=1 mult=1
ad=0.4872 as=0.4872 pd=3.94 ps=3.94
nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 260 -150 0 0 {name=l1 sig_type=std_logic lab=out_a}
C {lab_wire.sym} 440 -110 0 0 {name=l2 sig_type=std_logic lab=out_b}
C {lab_wire.sym} 160 20 0 0 {name=l3 sig_type=std_logic lab=side_a}
C {lab_wire.sym} 560 20 0 0 {name=l4 sig_type=std_logic lab=side_b}
C {lab_wire.sym} 400 140 0 0 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 160 80 0 0 {name=l6 sig_type=std_logic lab=dl}
C {lab_pin.sym} 540 80 2 0 {name=l7 sig_type=std_logic lab=dlb}
C {lab_pin.sym} 290 200 0 0 {name=l8 sig_type=std_logic lab=sae}
C {lab_pin.sym} 250 -200 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 450 -200 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 250 -60 2 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 450 -60 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 250 80 2 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 450 80 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 200 2 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -200 0 0 {name=l16 sig_type=std_logic lab=sae}
C {lab_pin.sym} 680 -200 2 0 {name=l17 sig_type=std_logic lab=sae}
C {lab_pin.sym} -100 -10 0 0 {name=l18 sig_type=std_logic lab=sae}
C {lab_pin.sym} 800 -10 2 0 {name=l19 sig_type=std_logic lab=sae}
C {lab_pin.sym} 110 -200 2 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 590 -200 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -10 -10 2 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 710 -10 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 -120 2 0 {name=l24 sig_type=std_logic lab=held}
C {lab_wire.sym} 1120 45 0 0 {name=l25 sig_type=std_logic lab=held_a}
C {lab_pin.sym} 960 -200 0 0 {name=l26 sig_type=std_logic lab=out_a}
C {lab_pin.sym} 1160 -200 0 0 {name=l27 sig_type=std_logic lab=cleared}
C {lab_pin.sym} 1060 0 0 0 {name=l28 sig_type=std_logic lab=out_a}
C {lab_pin.sym} 1060 90 0 0 {name=l29 sig_type=std_logic lab=cleared}
C {lab_pin.sym} 1050 -200 2 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1250 -200 2 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1150 0 2 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1150 90 2 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 -120 2 0 {name=l34 sig_type=std_logic lab=cleared}
C {lab_wire.sym} 1620 25 0 0 {name=l35 sig_type=std_logic lab=cleared_a}
C {lab_wire.sym} 1620 115 0 0 {name=l36 sig_type=std_logic lab=cleared_b}
C {lab_pin.sym} 1360 -200 0 0 {name=l37 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 1560 -200 0 0 {name=l38 sig_type=std_logic lab=held}
C {lab_pin.sym} 1760 -200 0 0 {name=l39 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 1560 -20 0 0 {name=l40 sig_type=std_logic lab=out_b}
C {lab_pin.sym} 1560 70 0 0 {name=l41 sig_type=std_logic lab=held}
C {lab_pin.sym} 1560 160 0 0 {name=l42 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 1450 -200 2 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1650 -200 2 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1850 -200 2 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1650 -20 2 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1650 70 2 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1650 160 2 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 -50 0 0 {name=l49 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 2080 -50 2 0 {name=l50 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2050 -200 2 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2050 100 2 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2220 -155 0 0 {name=l53 sig_type=std_logic lab=q_a}
C {lab_pin.sym} 2160 -200 0 0 {name=l54 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2160 -110 0 0 {name=l55 sig_type=std_logic lab=cleared}
C {lab_pin.sym} 2160 70 0 0 {name=l56 sig_type=std_logic lab=cleared}
C {lab_pin.sym} 2360 70 0 0 {name=l57 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2250 -200 2 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2250 -110 2 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2250 70 2 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2450 70 2 0 {name=l61 sig_type=std_logic lab=vss}
C {iopin.sym} -200 -460 0 0 {name=p1 lab=dl}
C {iopin.sym} -200 -420 0 0 {name=p2 lab=dlb}
C {ipin.sym} -200 -380 0 0 {name=p3 lab=sae}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=rst_n}
C {opin.sym} 2500 -20 0 0 {name=p5 lab=q}
C {iopin.sym} -40 -300 2 0 {name=p6 lab=vdd}
C {iopin.sym} -40 300 2 0 {name=p7 lab=vss}
