v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/schgen.py from bootstrap.cir; edit that file, not this one.} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=vin}
C {ipin.sym} -300 40 0 0 {name=p1 lab=trk}
C {ipin.sym} -300 80 0 0 {name=p2 lab=trkb}
C {iopin.sym} -300 120 0 0 {name=p3 lab=b3}
C {iopin.sym} -300 160 0 0 {name=p4 lab=b2}
C {iopin.sym} -300 200 0 0 {name=p5 lab=b1}
C {iopin.sym} -300 240 0 0 {name=p6 lab=b0}
C {iopin.sym} -300 280 0 0 {name=p7 lab=bd}
C {iopin.sym} -300 320 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 360 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l0c0 lab=boost}
C {lab_pin.sym} 0 30 0 1 {name=l0c1 lab=low}
T {150 fF, five times the gate load, so the gate reaches vin + 0.83 vdd} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 420 30 0 1 {name=l1D lab=boost}
C {lab_pin.sym} 380 0 0 0 {name=l1G lab=gate}
C {lab_pin.sym} 420 -30 0 1 {name=l1S lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l1B lab=boost}
T {recharges the boost top to vdd in 13 cycles of hold; well on the boosted node} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 820 -30 0 1 {name=l2D lab=low}
C {lab_pin.sym} 780 0 0 0 {name=l2G lab=trkb}
C {lab_pin.sym} 820 30 0 1 {name=l2S lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l2B lab=vss}
T {holds the boost bottom at ground in hold} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 1220 30 0 1 {name=l3D lab=gate}
C {lab_pin.sym} 1180 0 0 0 {name=l3G lab=pg}
C {lab_pin.sym} 1220 -30 0 1 {name=l3S lab=boost}
C {lab_pin.sym} 1220 0 0 1 {name=l3B lab=boost}
T {passes the boosted top onto the 30 fF gate in 0.1 ns, and stays weak against the turn-off path} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58}
C {lab_pin.sym} 1620 30 0 1 {name=l4D lab=pg}
C {lab_pin.sym} 1580 0 0 0 {name=l4G lab=gate}
C {lab_pin.sym} 1620 -30 0 1 {name=l4S lab=boost}
C {lab_pin.sym} 1620 0 0 1 {name=l4B lab=boost}
T {pulls M3 off in hold, while the gate is low} 1660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M5 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58}
C {lab_pin.sym} 2020 -30 0 1 {name=l5D lab=pg}
C {lab_pin.sym} 1980 0 0 0 {name=l5G lab=trk}
C {lab_pin.sym} 2020 30 0 1 {name=l5S lab=low}
C {lab_pin.sym} 2020 0 0 1 {name=l5B lab=vss}
T {kicks M3 on from the grounded bottom plate at the start of tracking} 2060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M6 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58}
C {lab_pin.sym} 20 170 0 1 {name=l6D lab=pg}
C {lab_pin.sym} -20 200 0 0 {name=l6G lab=gate}
C {lab_pin.sym} 20 230 0 1 {name=l6S lab=low}
C {lab_pin.sym} 20 200 0 1 {name=l6B lab=vss}
T {keeps M3's gate at vin, so M3 never sees more than vdd} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 420 170 0 1 {name=l7D lab=vin}
C {lab_pin.sym} 380 200 0 0 {name=l7G lab=gate}
C {lab_pin.sym} 420 230 0 1 {name=l7S lab=low}
C {lab_pin.sym} 420 200 0 1 {name=l7B lab=vss}
T {lifts the boost bottom to vin while tracking} 460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 820 170 0 1 {name=l8D lab=gate}
C {lab_pin.sym} 780 200 0 0 {name=l8G lab=vdd}
C {lab_pin.sym} 820 230 0 1 {name=l8S lab=mid}
C {lab_pin.sym} 820 200 0 1 {name=l8B lab=vss}
T {cascode: the boosted gate never puts more than vdd across M9; twice M3 so the turn-off wins} 860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 1220 170 0 1 {name=l9D lab=mid}
C {lab_pin.sym} 1180 200 0 0 {name=l9G lab=trkb}
C {lab_pin.sym} 1220 230 0 1 {name=l9S lab=vss}
C {lab_pin.sym} 1220 200 0 1 {name=l9B lab=vss}
T {pulls the gate down in 0.2 ns at the end of tracking against M3} 1260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=M10 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 1620 170 0 1 {name=l10D lab=vin}
C {lab_pin.sym} 1580 200 0 0 {name=l10G lab=gate}
C {lab_pin.sym} 1620 230 0 1 {name=l10S lab=b3}
C {lab_pin.sym} 1620 200 0 1 {name=l10B lab=vss}
T {8 units: 8 um total keeps the parallel on-resistance under 300 ohm at ss_cold} 1660 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 2020 170 0 1 {name=l11D lab=vin}
C {lab_pin.sym} 1980 200 0 0 {name=l11G lab=gate}
C {lab_pin.sym} 2020 230 0 1 {name=l11S lab=b2}
C {lab_pin.sym} 2020 200 0 1 {name=l11B lab=vss}
T {4 units, same time constant as the 8-unit switch} 2060 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 20 370 0 1 {name=l12D lab=vin}
C {lab_pin.sym} -20 400 0 0 {name=l12G lab=gate}
C {lab_pin.sym} 20 430 0 1 {name=l12S lab=b1}
C {lab_pin.sym} 20 400 0 1 {name=l12B lab=vss}
T {2 units} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M13 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58}
C {lab_pin.sym} 420 370 0 1 {name=l13D lab=vin}
C {lab_pin.sym} 380 400 0 0 {name=l13G lab=gate}
C {lab_pin.sym} 420 430 0 1 {name=l13S lab=b0}
C {lab_pin.sym} 420 400 0 1 {name=l13B lab=vss}
T {1 unit} 460 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M14 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58}
C {lab_pin.sym} 820 370 0 1 {name=l14D lab=vin}
C {lab_pin.sym} 780 400 0 0 {name=l14G lab=gate}
C {lab_pin.sym} 820 430 0 1 {name=l14S lab=bd}
C {lab_pin.sym} 820 400 0 1 {name=l14B lab=vss}
T {dummy unit} 860 440 0 0 0.2 0.2 {}
C {capa.sym} 1200 400 0 0 {name=Cw1 m=1 value=6f}
C {lab_pin.sym} 1200 370 0 1 {name=l15p lab=gate}
C {lab_pin.sym} 1200 430 0 1 {name=l15m lab=vss}
T {gate line along five switches} 1260 440 0 0 0.2 0.2 {}
C {capa.sym} 1600 400 0 0 {name=Cw2 m=1 value=2f}
C {lab_pin.sym} 1600 370 0 1 {name=l16p lab=boost}
C {lab_pin.sym} 1600 430 0 1 {name=l16m lab=vss}
T {boost top plate routing} 1660 440 0 0 0.2 0.2 {}
C {capa.sym} 2000 400 0 0 {name=Cw3 m=1 value=2f}
C {lab_pin.sym} 2000 370 0 1 {name=l17p lab=low}
C {lab_pin.sym} 2000 430 0 1 {name=l17m lab=vss}
T {boost bottom plate routing} 2060 440 0 0 0.2 0.2 {}
C {capa.sym} 0 600 0 0 {name=Cw4 m=1 value=4f}
C {lab_pin.sym} 0 570 0 1 {name=l18p lab=vin}
C {lab_pin.sym} 0 630 0 1 {name=l18m lab=vss}
T {input bus along the switches} 60 640 0 0 0.2 0.2 {}
