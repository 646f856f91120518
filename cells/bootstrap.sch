v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BOOST CAPACITOR AND ITS CHARGE PATH} 0 -540 0 0 0.3 0.3 {}
T {TURN-ON PATH} 360 -540 0 0 0.3 0.3 {}
T {TURN-OFF PATH} 760 -540 0 0 0.3 0.3 {}
T {SAMPLING SWITCHES, SCALED 8:4:2:1:1} 1180 20 0 0 0.3 0.3 {}
T {230 fF, sized on the
extracted cell: the gate
reaches vin + 0.73 vdd,
and Ron stays under 300
ohm at ss, 1.62 V, 110 C} 90 -240 0 1 0.2 0.2 {}
T {recharges the boost top to vdd
in 13 cycles of hold; well on
the boosted node} 200 -410 0 0 0.2 0.2 {}
T {holds the boost bottom at ground
in hold, and lets go only once
M7 lifts it (at trk, the bottom
dipped to -0.32 V)} 110 75 0 0 0.2 0.2 {}
T {passes the boosted top onto
the 30 fF gate in 0.1 ns, and
stays weak against the
turn-off path} 820 -290 0 0 0.2 0.2 {}
T {pulls M3 off in hold,
while the gate is low} 330 -296 0 0 0.2 0.2 {}
T {kicks M3 on from the
grounded bottom plate at
the start of tracking} 570 -85 0 0 0.2 0.2 {}
T {keeps M3's gate at vin, so
M3 never sees more than vdd} 330 -85 0 0 0.2 0.2 {}
T {lifts the boost bottom
to vin while tracking} 430 75 0 0 0.2 0.2 {}
T {cascode: the boosted gate never
puts more than vdd across M9;
twice M3 so the turn-off wins; lvt,
so its own drain-source stays under
1.9 V at ss_cold with 1.2 V in} 1000 -140 0 0 0.2 0.2 {}
T {pulls the gate down in 0.2 ns at
the end of tracking against M3} 960 -15 0 0 0.2 0.2 {}
T {8 units: 8 um total keeps the
parallel on-resistance under
300 ohm at ss_cold} 1130 245 0 0 0.2 0.2 {}
T {4 units, same time
constant as the
8-unit switch} 1330 245 0 0 0.2 0.2 {}
T {2 units} 1530 245 0 0 0.2 0.2 {}
T {1 unit} 1730 245 0 0 0.2 0.2 {}
T {dummy unit} 1930 245 0 0 0.2 0.2 {}
N 0 -460 100 -460 {lab=vdd}
N 0 360 100 360 {lab=vss}
N 100 -410 100 -460 {lab=vdd}
N 100 -380 100 -350 {lab=boost}
N 100 -350 100 -300 {lab=boost}
N 100 -300 720 -300 {lab=boost}
N 100 -300 100 -200 {lab=boost}
N 100 -140 100 10 {lab=low}
N 100 70 100 360 {lab=vss}
N 100 40 100 70 {lab=vss}
N 100 -40 560 -40 {lab=low}
N 320 -270 320 -300 {lab=boost}
N 320 -240 320 -270 {lab=boost}
N 320 -210 320 -150 {lab=pg}
N 320 -180 660 -180 {lab=pg}
N 660 -180 660 -240 {lab=pg}
N 660 -240 680 -240 {lab=pg}
N 560 -150 560 -180 {lab=pg}
N 320 -90 320 -40 {lab=low}
N 560 -90 560 -40 {lab=low}
N 320 -120 420 -120 {lab=vss}
N 560 -120 660 -120 {lab=vss}
N 420 10 420 -40 {lab=low}
N 420 70 420 230 {lab=vin}
N 420 40 520 40 {lab=vss}
N 720 -270 720 -300 {lab=boost}
N 720 -240 720 -270 {lab=boost}
N 720 -210 720 80 {lab=gate}
N 860 -150 860 -180 {lab=gate}
N 720 -180 860 -180 {lab=gate}
N 860 -90 860 -30 {lab=mid}
N 860 -120 960 -120 {lab=vss}
N 860 0 860 30 {lab=vss}
N 860 30 860 50 {lab=vss}
N 720 80 1880 80 {lab=gate}
N 200 230 1920 230 {lab=vin}
N 1080 80 1080 180 {lab=gate}
N 1120 150 1120 120 {lab=b3}
N 1120 210 1120 230 {lab=vin}
N 1120 180 1220 180 {lab=vss}
N 1280 80 1280 180 {lab=gate}
N 1320 150 1320 120 {lab=b2}
N 1320 210 1320 230 {lab=vin}
N 1320 180 1420 180 {lab=vss}
N 1480 80 1480 180 {lab=gate}
N 1520 150 1520 120 {lab=b1}
N 1520 210 1520 230 {lab=vin}
N 1520 180 1620 180 {lab=vss}
N 1680 80 1680 180 {lab=gate}
N 1720 150 1720 120 {lab=b0}
N 1720 210 1720 230 {lab=vin}
N 1720 180 1820 180 {lab=vss}
N 1880 80 1880 180 {lab=gate}
N 1920 150 1920 120 {lab=bd}
N 1920 210 1920 230 {lab=vin}
N 1920 180 2020 180 {lab=vss}
C {ipin.sym} 200 230 0 0 {name=p0 lab=vin}
C {ipin.sym} -40 140 0 0 {name=p1 lab=trk}
C {ipin.sym} -40 180 0 0 {name=p2 lab=trkb}
C {opin.sym} 1120 120 0 0 {name=p3 lab=b3}
C {opin.sym} 1320 120 0 0 {name=p4 lab=b2}
C {opin.sym} 1520 120 0 0 {name=p5 lab=b1}
C {opin.sym} 1720 120 0 0 {name=p6 lab=b0}
C {opin.sym} 1920 120 0 0 {name=p7 lab=bd}
C {iopin.sym} 0 -460 0 1 {name=p8 lab=vdd}
C {iopin.sym} 0 360 0 1 {name=p9 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -170 0 0 {name=C1 model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 80 -380 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 60 -380 0 0 {name=l1 lab=gate}
C {sky130_fd_pr/nfet_01v8.sym} 80 40 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 60 40 0 0 {name=l2 lab=rel}
C {sky130_fd_pr/pfet_01v8.sym} 700 -240 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {sky130_fd_pr/pfet_01v8.sym} 300 -240 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58}
C {lab_pin.sym} 280 -240 0 0 {name=l3 lab=gate}
C {sky130_fd_pr/nfet_01v8.sym} 540 -120 0 0 {name=M5 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58}
C {lab_pin.sym} 520 -120 0 0 {name=l4 lab=trk}
C {lab_pin.sym} 660 -120 0 1 {name=l5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -120 0 0 {name=M6 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58}
C {lab_pin.sym} 280 -120 0 0 {name=l6 lab=gate}
C {lab_pin.sym} 420 -120 0 1 {name=l7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 40 2 1 {name=M7 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 380 40 0 0 {name=l8 lab=gate}
C {lab_pin.sym} 520 40 0 1 {name=l9 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 -120 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 820 -120 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 960 -120 0 1 {name=l11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=trkb}
C {lab_pin.sym} 860 50 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 180 2 1 {name=M10 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 1220 180 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 180 2 1 {name=M11 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 1420 180 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 180 2 1 {name=M12 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 1620 180 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 180 2 1 {name=M13 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58}
C {lab_pin.sym} 1820 180 0 1 {name=l17 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 180 2 1 {name=M14 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58}
C {lab_pin.sym} 2020 180 0 1 {name=l18 lab=vss}
C {lab_wire.sym} 160 -300 0 1 {name=l23 lab=boost}
C {lab_wire.sym} 200 -40 0 1 {name=l24 lab=low}
C {lab_wire.sym} 420 -180 0 1 {name=l25 lab=pg}
C {lab_wire.sym} 720 -60 0 1 {name=l26 lab=gate}
C {lab_wire.sym} 860 -60 0 1 {name=l27 lab=mid}
T {RELEASE OF THE BOOST BOTTOM} 1240 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -170 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -60 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
N 1320 -200 1320 -230 {lab=vdd}
C {lab_pin.sym} 1320 -230 0 1 {name=l60 lab=vdd}
N 1320 -170 1370 -170 {lab=vdd}
C {lab_pin.sym} 1370 -170 0 1 {name=l61 lab=vdd}
N 1320 -30 1320 0 {lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l62 lab=vss}
N 1320 -60 1370 -60 {lab=vss}
C {lab_pin.sym} 1370 -60 0 1 {name=l63 lab=vss}
N 1320 -140 1320 -90 {lab=rel}
N 1320 -115 1400 -115 {lab=rel}
C {lab_pin.sym} 1400 -115 0 1 {name=l64 lab=rel}
N 1280 -170 1280 -60 {lab=mid}
N 1220 -115 1280 -115 {lab=mid}
C {lab_pin.sym} 1220 -115 0 0 {name=l65 lab=mid}
T {weak, so the threshold
sits under the cascode
node at ss_cold} 1440 -200 0 0 0.2 0.2 {}
T {M2 lets go once the
cascode node follows
the gate up} 1440 -70 0 0 0.2 0.2 {}
C {ipin.sym} 200 270 0 0 {name=p10 lab=vinx}
T {dummies from the other input, off, so that a step of the input while holding reaches both sides' plates alike} 1060 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 520 0 0 {name=MX10 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 1120 490 0 1 {name=l40 lab=vinx}
C {lab_pin.sym} 1080 520 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 1120 550 0 1 {name=l42 lab=b3}
C {lab_pin.sym} 1120 520 0 1 {name=l43 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 520 0 0 {name=MX11 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 1320 490 0 1 {name=l44 lab=vinx}
C {lab_pin.sym} 1280 520 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1320 550 0 1 {name=l46 lab=b2}
C {lab_pin.sym} 1320 520 0 1 {name=l47 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 520 0 0 {name=MX12 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 1520 490 0 1 {name=l48 lab=vinx}
C {lab_pin.sym} 1480 520 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1520 550 0 1 {name=l50 lab=b1}
C {lab_pin.sym} 1520 520 0 1 {name=l51 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 520 0 0 {name=MX13 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58}
C {lab_pin.sym} 1720 490 0 1 {name=l52 lab=vinx}
C {lab_pin.sym} 1680 520 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1720 550 0 1 {name=l54 lab=b0}
C {lab_pin.sym} 1720 520 0 1 {name=l55 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 520 0 0 {name=MX14 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58}
C {lab_pin.sym} 1920 490 0 1 {name=l56 lab=vinx}
C {lab_pin.sym} 1880 520 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1920 550 0 1 {name=l58 lab=bd}
C {lab_pin.sym} 1920 520 0 1 {name=l59 lab=vss}
