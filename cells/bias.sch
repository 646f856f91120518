v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/schgen.py from bias.cir; edit that file, not this one.} 0 -200 0 0 0.4 0.4 {}
C {opin.sym} -300 0 0 0 {name=p0 lab=ibias}
C {iopin.sym} -300 40 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 80 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 20 -30 0 1 {name=l0D lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l0G lab=n1}
C {lab_pin.sym} 20 30 0 1 {name=l0S lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l0B lab=vss}
T {diode, W/L 4 for 5 uA near moderate inversion; long for matching to M2} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 420 -30 0 1 {name=l1D lab=pg}
C {lab_pin.sym} 380 0 0 0 {name=l1G lab=n1}
C {lab_pin.sym} 420 30 0 1 {name=l1S lab=rs}
C {lab_pin.sym} 420 0 0 1 {name=l1B lab=vss}
T {four times M1, repeated} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 820 -30 0 1 {name=l2D lab=pg}
C {lab_pin.sym} 780 0 0 0 {name=l2G lab=n1}
C {lab_pin.sym} 820 30 0 1 {name=l2S lab=rs}
C {lab_pin.sym} 820 0 0 1 {name=l2B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 1220 -30 0 1 {name=l3D lab=pg}
C {lab_pin.sym} 1180 0 0 0 {name=l3G lab=n1}
C {lab_pin.sym} 1220 30 0 1 {name=l3S lab=rs}
C {lab_pin.sym} 1220 0 0 1 {name=l3B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M5 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 1620 -30 0 1 {name=l4D lab=pg}
C {lab_pin.sym} 1580 0 0 0 {name=l4G lab=n1}
C {lab_pin.sym} 1620 30 0 1 {name=l4S lab=rs}
C {lab_pin.sym} 1620 0 0 1 {name=l4B lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=R1 W=0.35 L=10.1 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=l5P lab=rs}
C {lab_pin.sym} 2000 30 0 1 {name=l5M lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=l5B lab=vss}
T {10 kohm (about 1 kohm a square at 0.35 um) sets gm near 1/R; poly keeps gm within +-12% over corners} 2060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M6 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 20 230 0 1 {name=l6D lab=n1}
C {lab_pin.sym} -20 200 0 0 {name=l6G lab=pg}
C {lab_pin.sym} 20 170 0 1 {name=l6S lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l6B lab=vdd}
T {mirror top, long for output resistance} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M7 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 420 230 0 1 {name=l7D lab=pg}
C {lab_pin.sym} 380 200 0 0 {name=l7G lab=pg}
C {lab_pin.sym} 420 170 0 1 {name=l7S lab=vdd}
C {lab_pin.sym} 420 200 0 1 {name=l7B lab=vdd}
T {diode side of the mirror} 460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=M8 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 820 230 0 1 {name=l8D lab=ibias}
C {lab_pin.sym} 780 200 0 0 {name=l8G lab=pg}
C {lab_pin.sym} 820 170 0 1 {name=l8S lab=vdd}
C {lab_pin.sym} 820 200 0 1 {name=l8B lab=vdd}
T {5 uA} 860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=M9 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 1220 230 0 1 {name=l9D lab=ibias}
C {lab_pin.sym} 1180 200 0 0 {name=l9G lab=pg}
C {lab_pin.sym} 1220 170 0 1 {name=l9S lab=vdd}
C {lab_pin.sym} 1220 200 0 1 {name=l9B lab=vdd}
T {5 uA} 1260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=M10 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {lab_pin.sym} 1620 230 0 1 {name=l10D lab=sx}
C {lab_pin.sym} 1580 200 0 0 {name=l10G lab=vss}
C {lab_pin.sym} 1620 170 0 1 {name=l10S lab=vdd}
C {lab_pin.sym} 1620 200 0 1 {name=l10B lab=vdd}
T {weak pull-up, under 0.5 uA once running} 1660 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=M11 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 2020 170 0 1 {name=l11D lab=sx}
C {lab_pin.sym} 1980 200 0 0 {name=l11G lab=n1}
C {lab_pin.sym} 2020 230 0 1 {name=l11S lab=vss}
C {lab_pin.sym} 2020 200 0 1 {name=l11B lab=vss}
T {pulls sx low once the core conducts} 2060 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M12 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {lab_pin.sym} 20 370 0 1 {name=l12D lab=pg}
C {lab_pin.sym} -20 400 0 0 {name=l12G lab=sx}
C {lab_pin.sym} 20 430 0 1 {name=l12S lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l12B lab=vss}
T {pulls the mirror gate down while sx is high; to ground, because cold PMOS thresholds near 1 V leave a kick into n1 stuck} 60 440 0 0 0.2 0.2 {}
C {capa.sym} 400 400 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 400 370 0 1 {name=l13p lab=n1}
C {lab_pin.sym} 400 430 0 1 {name=l13m lab=vss}
T {gate line to five devices} 460 440 0 0 0.2 0.2 {}
C {capa.sym} 800 400 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 800 370 0 1 {name=l14p lab=pg}
C {lab_pin.sym} 800 430 0 1 {name=l14m lab=vdd}
T {gate line to four devices} 860 440 0 0 0.2 0.2 {}
C {capa.sym} 1200 400 0 0 {name=Cw3 m=1 value=3f}
C {lab_pin.sym} 1200 370 0 1 {name=l15p lab=rs}
C {lab_pin.sym} 1200 430 0 1 {name=l15m lab=vss}
T {resistor head} 1260 440 0 0 0.2 0.2 {}
C {capa.sym} 1600 400 0 0 {name=Cw4 m=1 value=1f}
C {lab_pin.sym} 1600 370 0 1 {name=l16p lab=sx}
C {lab_pin.sym} 1600 430 0 1 {name=l16m lab=vss}
T {local} 1660 440 0 0 0.2 0.2 {}
C {capa.sym} 2000 400 0 0 {name=Cw5 m=1 value=20f}
C {lab_pin.sym} 2000 370 0 1 {name=l17p lab=ibias}
C {lab_pin.sym} 2000 430 0 1 {name=l17m lab=vss}
T {line across to the amplifier} 2060 440 0 0 0.2 0.2 {}
