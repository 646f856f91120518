v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RESET} 40 -300 0 0 0.3 0.3 {}
T {RESET} 1360 -300 0 1 0.3 0.3 {}
T {CROSS-COUPLED PAIRS} 560 -300 0 0 0.3 0.3 {}
T {TAIL AND INPUT PAIR} 600 60 0 0 0.3 0.3 {}
T {tail; sets the integration current
and so the speed at ss_cold} 690 265 0 1 0.2 0.2 {}
T {lvt pair for the 0.8 V common mode,
4 um2 each for 3.9 mV sigma} 470 155 0 1 0.2 0.2 {}
T {matched to M2} 930 155 0 0 0.2 0.2 {}
T {L=0.3 for matching; its offset
reaches the input divided
by the gain of the pair} 510 -84 0 1 0.2 0.2 {}
T {matched to M4} 890 -84 0 0 0.2 0.2 {}
T {regeneration to vdd} 510 -125 0 1 0.2 0.2 {}
T {matched to M6} 890 -125 0 0 0.2 0.2 {}
T {precharges the output within
the 5 ns reset phase} 290 -210 0 0 0.2 0.2 {}
T {matched to M8} 1110 -210 0 1 0.2 0.2 {}
T {precharges the pair's drain
to remove memory of the
last decision} 90 -80 0 0 0.2 0.2 {}
T {matched to M10} 1310 -76 0 1 0.2 0.2 {}
N -40 -260 1320 -260 {lab=vdd}
N -40 320 700 320 {lab=vss}
N 80 -20 80 -50 {lab=vdd}
N 80 -50 80 -260 {lab=vdd}
N 80 10 80 40 {lab=dn}
N 80 40 520 40 {lab=dn}
N 280 -160 280 -190 {lab=vdd}
N 280 -190 280 -260 {lab=vdd}
N 280 -130 280 -90 {lab=outn}
N 200 -90 520 -90 {lab=outn}
N 520 -90 820 -90 {lab=outn}
N 520 -160 520 -190 {lab=vdd}
N 520 -190 520 -260 {lab=vdd}
N 520 -130 520 -50 {lab=outn}
N 420 -20 520 -20 {lab=vss}
N 520 10 520 110 {lab=dn}
N 520 140 620 140 {lab=vss}
N -40 140 480 140 {lab=inp}
N 520 170 520 200 {lab=tail}
N 520 200 880 200 {lab=tail}
N 700 230 700 260 {lab=vss}
N 700 260 700 320 {lab=vss}
N 560 -160 580 -160 {lab=outp}
N 560 -20 580 -20 {lab=outp}
N 580 -160 580 -20 {lab=outp}
N 580 -70 880 -70 {lab=outp}
N 820 -160 840 -160 {lab=outn}
N 820 -20 840 -20 {lab=outn}
N 820 -160 820 -20 {lab=outn}
N 880 -160 880 -190 {lab=vdd}
N 880 -190 880 -260 {lab=vdd}
N 880 -130 880 -50 {lab=outp}
N 880 -90 1200 -90 {lab=outp}
N 880 -20 980 -20 {lab=vss}
N 880 10 880 110 {lab=dp}
N 880 40 1320 40 {lab=dp}
N 780 140 880 140 {lab=vss}
N 920 140 1440 140 {lab=inn}
N 880 170 880 200 {lab=tail}
N 1120 -160 1120 -190 {lab=vdd}
N 1120 -190 1120 -260 {lab=vdd}
N 1120 -130 1120 -90 {lab=outp}
N 1320 -20 1320 -50 {lab=vdd}
N 1320 -50 1320 -260 {lab=vdd}
N 1320 10 1320 40 {lab=dp}
C {ipin.sym} -40 -220 0 0 {name=p0 lab=clk}
C {ipin.sym} -40 140 0 0 {name=p1 lab=inp}
C {ipin.sym} 1440 140 0 1 {name=p2 lab=inn}
C {opin.sym} 1200 -90 0 0 {name=p3 lab=outp}
C {opin.sym} 200 -90 0 1 {name=p4 lab=outn}
C {iopin.sym} -40 -260 0 1 {name=p5 lab=vdd}
C {iopin.sym} -40 320 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 230 0 1 {name=M1 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 740 230 0 1 {name=l1 lab=clk}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 140 0 0 {name=M2 L=0.5 W=8 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625}
C {lab_pin.sym} 620 140 0 1 {name=l2 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 140 0 1 {name=M3 L=0.5 W=8 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625}
C {lab_pin.sym} 780 140 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 -20 0 1 {name=M4 L=0.3 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 420 -20 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 860 -20 0 0 {name=M5 L=0.3 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 980 -20 0 1 {name=l5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 540 -160 0 1 {name=M6 L=0.3 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {sky130_fd_pr/pfet_01v8.sym} 860 -160 0 0 {name=M7 L=0.3 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {sky130_fd_pr/pfet_01v8.sym} 260 -160 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 240 -160 0 0 {name=l6 lab=clk}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -160 0 1 {name=M9 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 1160 -160 0 1 {name=l7 lab=clk}
C {sky130_fd_pr/pfet_01v8.sym} 60 -20 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 40 -20 0 0 {name=l8 lab=clk}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -20 0 1 {name=M11 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 1360 -20 0 1 {name=l9 lab=clk}
C {lab_wire.sym} 160 40 0 1 {name=l15 lab=dn}
C {lab_wire.sym} 1240 40 0 0 {name=l16 lab=dp}
C {lab_wire.sym} 620 200 0 1 {name=l17 lab=tail}
