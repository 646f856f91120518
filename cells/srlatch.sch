v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT INVERTER} 60 -320 0 0 0.3 0.3 {}
T {INPUT INVERTER} 1700 -320 0 1 0.3 0.3 {}
T {NOR LATCH} 800 -320 0 0 0.3 0.3 {}
T {The comparator outputs see only these inverters, whose state at every evaluation is the same,
so the stored bit cannot load one side more than the other and bias the next decision.} 60 290 0 0 0.25 0.25 {}
T {set pulse when sb falls} 190 -195 0 0 0.2 0.2 {}
T {small, so the comparator
output load stays near 2 fF} 190 95 0 0 0.2 0.2 {}
T {matched to M1} 1570 -195 0 1 0.2 0.2 {}
T {matched to M2} 1570 95 0 1 0.2 0.2 {}
T {series pull-up of q, twice
the NMOS for a symmetric edge} 1290 -241 0 1 0.2 0.2 {}
T {feedback} 990 -95 0 0 0.2 0.2 {}
T {clears q when rb falls} 1290 140 0 1 0.2 0.2 {}
T {feedback} 990 140 0 0 0.2 0.2 {}
T {matched to M5} 470 -215 0 0 0.2 0.2 {}
T {matched to M6} 770 -95 0 1 0.2 0.2 {}
T {clears qb when sb falls} 470 140 0 0 0.2 0.2 {}
T {matched to M8} 770 140 0 1 0.2 0.2 {}
N 40 -280 1580 -280 {lab=vdd}
N 40 260 1580 260 {lab=vss}
N 40 -40 140 -40 {lab=sb}
N 140 -160 140 60 {lab=sb}
N 180 -160 180 -190 {lab=vdd}
N 180 -190 180 -280 {lab=vdd}
N 180 60 180 90 {lab=vss}
N 180 90 180 260 {lab=vss}
N 180 -130 180 30 {lab=s}
N 180 -40 400 -40 {lab=s}
N 400 -180 400 100 {lab=s}
N 400 -180 420 -180 {lab=s}
N 400 100 420 100 {lab=s}
N 460 -180 460 -210 {lab=vdd}
N 460 -210 460 -280 {lab=vdd}
N 460 -150 460 -120 {lab=nqb}
N 460 -120 780 -120 {lab=nqb}
N 780 -120 780 -90 {lab=nqb}
N 460 100 460 130 {lab=vss}
N 460 130 460 260 {lab=vss}
N 780 100 780 130 {lab=vss}
N 780 130 780 260 {lab=vss}
N 780 -30 780 70 {lab=qb}
N 460 70 460 40 {lab=qb}
N 460 40 780 40 {lab=qb}
N 820 -60 840 -60 {lab=q}
N 820 100 840 100 {lab=q}
N 840 -60 840 200 {lab=q}
N 780 -10 920 -10 {lab=qb}
N 920 -60 920 200 {lab=qb}
N 920 -60 940 -60 {lab=qb}
N 920 100 940 100 {lab=qb}
N 840 20 980 20 {lab=q}
N 980 -30 980 70 {lab=q}
N 1300 70 1300 40 {lab=q}
N 980 40 1300 40 {lab=q}
N 980 100 980 130 {lab=vss}
N 980 130 980 260 {lab=vss}
N 980 -120 980 -90 {lab=nq}
N 980 -120 1300 -120 {lab=nq}
N 1300 -150 1300 -120 {lab=nq}
N 1300 -180 1300 -210 {lab=vdd}
N 1300 -210 1300 -280 {lab=vdd}
N 1300 100 1300 130 {lab=vss}
N 1300 130 1300 260 {lab=vss}
N 1340 -180 1360 -180 {lab=r}
N 1340 100 1360 100 {lab=r}
N 1360 -180 1360 100 {lab=r}
N 1360 -40 1580 -40 {lab=r}
N 1580 -130 1580 30 {lab=r}
N 1580 -160 1580 -190 {lab=vdd}
N 1580 -190 1580 -280 {lab=vdd}
N 1580 60 1580 90 {lab=vss}
N 1580 90 1580 260 {lab=vss}
N 1620 -160 1620 60 {lab=rb}
N 1620 -40 1720 -40 {lab=rb}
C {ipin.sym} 40 -40 0 0 {name=p0 lab=sb}
C {ipin.sym} 1720 -40 0 1 {name=p1 lab=rb}
C {opin.sym} 840 200 0 1 {name=p2 lab=q}
C {opin.sym} 920 200 0 0 {name=p3 lab=qb}
C {iopin.sym} 40 -280 0 1 {name=p4 lab=vdd}
C {iopin.sym} 40 260 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 160 -160 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {sky130_fd_pr/nfet_01v8.sym} 160 60 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -160 0 1 {name=M3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {sky130_fd_pr/nfet_01v8.sym} 1600 60 0 1 {name=M4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -180 0 1 {name=M5 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {sky130_fd_pr/pfet_01v8.sym} 960 -60 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
N 980 -60 1060 -60 {lab=vdd}
C {lab_pin.sym} 1060 -60 0 1 {name=l1 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1320 100 0 1 {name=M7 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {sky130_fd_pr/nfet_01v8.sym} 960 100 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {sky130_fd_pr/pfet_01v8.sym} 440 -180 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {sky130_fd_pr/pfet_01v8.sym} 800 -60 0 1 {name=M10 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
N 700 -60 780 -60 {lab=vdd}
C {lab_pin.sym} 700 -60 0 0 {name=l2 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 440 100 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 1 {name=M12 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_wire.sym} 260 -40 0 1 {name=l9 lab=s}
C {lab_wire.sym} 1500 -40 0 0 {name=l10 lab=r}
C {lab_wire.sym} 680 -120 0 1 {name=l11 lab=nqb}
C {lab_wire.sym} 1080 -120 0 0 {name=l12 lab=nq}
