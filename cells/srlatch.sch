v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/schgen.py from srlatch.cir; edit that file, not this one.} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=sb}
C {ipin.sym} -300 40 0 0 {name=p1 lab=rb}
C {opin.sym} -300 80 0 0 {name=p2 lab=q}
C {opin.sym} -300 120 0 0 {name=p3 lab=qb}
C {iopin.sym} -300 160 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 20 30 0 1 {name=l0D lab=q}
C {lab_pin.sym} -20 0 0 0 {name=l0G lab=sb}
C {lab_pin.sym} 20 -30 0 1 {name=l0S lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l0B lab=vdd}
T {sets q when sb falls} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 420 30 0 1 {name=l1D lab=q}
C {lab_pin.sym} 380 0 0 0 {name=l1G lab=qb}
C {lab_pin.sym} 420 -30 0 1 {name=l1S lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l1B lab=vdd}
T {feedback, holds q high} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 820 -30 0 1 {name=l2D lab=q}
C {lab_pin.sym} 780 0 0 0 {name=l2G lab=qb}
C {lab_pin.sym} 820 30 0 1 {name=l2S lab=ns}
C {lab_pin.sym} 820 0 0 1 {name=l2B lab=vss}
T {feedback, holds q low} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 1220 -30 0 1 {name=l3D lab=ns}
C {lab_pin.sym} 1180 0 0 0 {name=l3G lab=sb}
C {lab_pin.sym} 1220 30 0 1 {name=l3S lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l3B lab=vss}
T {sb at the grounded end, so its gate load does not depend on the stored state} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 1620 30 0 1 {name=l4D lab=qb}
C {lab_pin.sym} 1580 0 0 0 {name=l4G lab=rb}
C {lab_pin.sym} 1620 -30 0 1 {name=l4S lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l4B lab=vdd}
T {matched to M1} 1660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 2020 30 0 1 {name=l5D lab=qb}
C {lab_pin.sym} 1980 0 0 0 {name=l5G lab=q}
C {lab_pin.sym} 2020 -30 0 1 {name=l5S lab=vdd}
C {lab_pin.sym} 2020 0 0 1 {name=l5B lab=vdd}
T {matched to M2} 2060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 20 170 0 1 {name=l6D lab=qb}
C {lab_pin.sym} -20 200 0 0 {name=l6G lab=q}
C {lab_pin.sym} 20 230 0 1 {name=l6S lab=nr}
C {lab_pin.sym} 20 200 0 1 {name=l6B lab=vss}
T {matched to M3} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 420 170 0 1 {name=l7D lab=nr}
C {lab_pin.sym} 380 200 0 0 {name=l7G lab=rb}
C {lab_pin.sym} 420 230 0 1 {name=l7S lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l7B lab=vss}
T {matched to M4} 460 240 0 0 0.2 0.2 {}
C {capa.sym} 800 200 0 0 {name=Cw1 m=1 value=10f}
C {lab_pin.sym} 800 170 0 1 {name=l8p lab=q}
C {lab_pin.sym} 800 230 0 1 {name=l8m lab=vss}
T {wire estimate, route to the logic} 860 240 0 0 0.2 0.2 {}
C {capa.sym} 1200 200 0 0 {name=Cw2 m=1 value=2f}
C {lab_pin.sym} 1200 170 0 1 {name=l9p lab=qb}
C {lab_pin.sym} 1200 230 0 1 {name=l9m lab=vss}
T {wire estimate} 1260 240 0 0 0.2 0.2 {}
C {capa.sym} 1600 200 0 0 {name=Cw3 m=1 value=0.5f}
C {lab_pin.sym} 1600 170 0 1 {name=l10p lab=ns}
C {lab_pin.sym} 1600 230 0 1 {name=l10m lab=vss}
T {wire estimate} 1660 240 0 0 0.2 0.2 {}
C {capa.sym} 2000 200 0 0 {name=Cw4 m=1 value=0.5f}
C {lab_pin.sym} 2000 170 0 1 {name=l11p lab=nr}
C {lab_pin.sym} 2000 230 0 1 {name=l11m lab=vss}
T {wire estimate} 2060 240 0 0 0.2 0.2 {}
