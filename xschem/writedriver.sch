v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M1, M2: data select, steer the write} 300 -290 0 0 0.2 0.2 {}
T {and the pump onto the low-going line} 300 -265 0 0 0.2 0.2 {}
T {M3: stacked with M1 or M2, flips the cell} 300 240 0 0 0.2 0.2 {}
T {through the mux within 0.4 ns at sf} 300 265 0 0 0.2 0.2 {}
T {M4, M5: minimum,} -40 -290 0 0 0.2 0.2 {}
T {drive one gate} -40 -265 0 0 0.2 0.2 {}
N 0 0 40 0 {}
N 40 0 80 0 {}
N 80 -60 80 0 {}
N 80 0 80 60 {}
N 120 -30 120 0 {}
N 120 0 120 30 {}
N 120 0 300 0 {}
N 300 0 300 -60 {}
N 300 -60 340 -60 {}
N 40 0 40 200 {}
N 40 200 520 200 {}
N 520 200 520 -60 {}
N 520 -60 540 -60 {}
N 380 -90 380 -180 {}
N 380 -180 760 -180 {}
N 580 -90 580 -140 {}
N 580 -140 760 -140 {}
N 380 -30 380 0 {}
N 380 0 580 0 {}
N 580 0 580 -30 {}
N 580 0 760 0 {}
N 440 30 440 0 {}
N 0 120 380 120 {}
N 380 120 380 60 {}
N 380 60 400 60 {}
N 60 -120 160 -120 {}
N 120 -90 120 -120 {}
N 100 160 500 160 {}
N 120 90 120 160 {}
N 440 90 440 160 {}
N 120 -60 160 -60 {}
N 120 60 160 60 {}
N 380 -60 420 -60 {}
N 580 -60 620 -60 {}
N 440 60 480 60 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -60 0 0 {name=M1 W=1.5 L=0.15 nf=1 mult=1
ad=0.435 as=0.435 pd=3.58 ps=3.58
nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 -60 0 0 {name=M2 W=1.5 L=0.15 nf=1 mult=1
ad=0.435 as=0.435 pd=3.58 ps=3.58
nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 60 0 0 {name=M3 W=1.5 L=0.15 nf=1 mult=1
ad=0.435 as=0.435 pd=3.58 ps=3.58
nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 -60 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 220 0 0 0 {name=l1 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 160 -60 2 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 60 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -60 2 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -60 2 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 60 2 0 {name=l6 sig_type=std_logic lab=vss}
C {iopin.sym} 760 -180 0 0 {name=p1 lab=dl}
C {iopin.sym} 760 -140 0 0 {name=p2 lab=dlb}
C {iopin.sym} 760 0 0 0 {name=p3 lab=steer}
C {ipin.sym} 0 0 0 0 {name=p4 lab=d}
C {ipin.sym} 0 120 0 0 {name=p5 lab=wen}
C {iopin.sym} 60 -120 2 0 {name=p6 lab=vdd}
C {iopin.sym} 100 160 2 0 {name=p7 lab=vss}
