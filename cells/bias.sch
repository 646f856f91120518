v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {START-UP} 40 -370 0 0 0.3 0.3 {}
T {CONSTANT-GM CORE, K = 4} 560 -370 0 0 0.3 0.3 {}
T {OUTPUT TO THE AMPLIFIER, TWICE THE BRANCH CURRENT} 1460 -370 0 0 0.3 0.3 {}
T {diode, W/L 4 for 5 uA
near moderate inversion;
long for matching to M2} 630 100 0 1 0.2 0.2 {}
T {four times M1, repeated} 810 35 0 0 0.2 0.2 {}
T {10 kohm (about 1 kohm a square at 0.35 um)
sets gm near 1/R; poly keeps gm
within +-12% over corners} 1160 110 0 0 0.2 0.2 {}
T {mirror top, long for
output resistance} 630 -260 0 1 0.2 0.2 {}
T {diode side of the mirror} 810 -245 0 0 0.2 0.2 {}
T {5 uA} 1550 -245 0 0 0.2 0.2 {}
T {5 uA} 1730 -245 0 0 0.2 0.2 {}
T {weak pull-up, under
0.5 uA once running} 90 -260 0 0 0.2 0.2 {}
T {pulls sx low once
the core conducts} 70 40 0 1 0.2 0.2 {}
T {pulls the mirror gate down while
sx is high; to ground, because
cold PMOS thresholds near 1 V
leave a kick into n1 stuck} 370 40 0 0 0.2 0.2 {}
N 0 -320 1720 -320 {lab=vdd}
N 0 240 1060 240 {lab=vss}
N 640 -200 640 -230 {lab=vdd}
N 640 -230 640 -320 {lab=vdd}
N 640 -170 640 -30 {lab=n1}
N 640 0 640 30 {lab=vss}
N 640 30 640 240 {lab=vss}
N 680 0 680 -60 {lab=n1}
N 640 -60 1300 -60 {lab=n1}
N 760 -60 760 0 {lab=n1}
N 940 -60 940 0 {lab=n1}
N 1120 -60 1120 0 {lab=n1}
N 1300 -60 1300 0 {lab=n1}
N 680 -200 760 -200 {lab=pg}
N 760 -200 760 -140 {lab=pg}
N 760 -140 800 -140 {lab=pg}
N 800 -200 800 -230 {lab=vdd}
N 800 -230 800 -320 {lab=vdd}
N 800 -170 800 -30 {lab=pg}
N 800 -100 1340 -100 {lab=pg}
N 980 -30 980 -100 {lab=pg}
N 1160 -30 1160 -100 {lab=pg}
N 1340 -30 1340 -100 {lab=pg}
N 800 0 880 0 {lab=vss}
N 980 0 1060 0 {lab=vss}
N 1160 0 1240 0 {lab=vss}
N 1340 0 1420 0 {lab=vss}
N 800 30 800 80 {lab=rs}
N 980 30 980 80 {lab=rs}
N 1160 30 1160 80 {lab=rs}
N 1340 30 1340 80 {lab=rs}
N 800 80 1340 80 {lab=rs}
N 1060 80 1060 110 {lab=rs}
N 1060 170 1060 240 {lab=vss}
N 80 -200 80 -230 {lab=vdd}
N 80 -230 80 -320 {lab=vdd}
N 80 -170 80 -30 {lab=sx}
N 80 0 80 30 {lab=vss}
N 80 30 80 240 {lab=vss}
N 80 -100 300 -100 {lab=sx}
N 300 -100 300 0 {lab=sx}
N 300 0 320 0 {lab=sx}
N 360 0 360 30 {lab=vss}
N 360 30 360 240 {lab=vss}
N 360 -30 360 -130 {lab=pg}
N 1540 -200 1540 -230 {lab=vdd}
N 1540 -230 1540 -320 {lab=vdd}
N 1720 -200 1720 -230 {lab=vdd}
N 1720 -230 1720 -320 {lab=vdd}
N 1540 -170 1540 -120 {lab=ibias}
N 1720 -170 1720 -120 {lab=ibias}
N 1540 -120 1840 -120 {lab=ibias}
C {opin.sym} 1840 -120 0 0 {name=p0 lab=ibias}
C {iopin.sym} 0 -320 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 240 0 1 {name=p2 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 0 0 1 {name=M1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=M2 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 880 0 0 1 {name=l1 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M3 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 1060 0 0 1 {name=l2 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 0 0 0 {name=M4 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 1240 0 0 1 {name=l3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1320 0 0 0 {name=M5 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 1420 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1060 140 0 0 {name=R1 W=0.35 L=10.1 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 1040 140 0 0 {name=l5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 660 -200 0 1 {name=M6 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {sky130_fd_pr/pfet_01v8.sym} 780 -200 0 0 {name=M7 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -200 0 0 {name=M8 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 1500 -200 0 0 {name=l6 lab=pg}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -200 0 0 {name=M9 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 1680 -200 0 0 {name=l7 lab=pg}
C {sky130_fd_pr/pfet_01v8.sym} 60 -200 0 0 {name=M10 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {lab_pin.sym} 40 -200 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 1 {name=M11 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 120 0 0 1 {name=l9 lab=n1}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 0 {name=M12 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {lab_pin.sym} 360 -130 0 1 {name=l10 lab=pg}
C {lab_wire.sym} 720 -60 0 1 {name=l16 lab=n1}
C {lab_wire.sym} 1240 -100 0 1 {name=l17 lab=pg}
C {lab_wire.sym} 1240 80 0 1 {name=l18 lab=rs}
C {lab_wire.sym} 250 -100 0 1 {name=l19 lab=sx}
