v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLOCK RECEIVER} 40 -290 0 0 0.3 0.3 {}
T {STAGE-1 COMPARATOR CLOCK, HIGH WHILE CLK IS LOW IN ENABLED CYCLES} 40 230 0 0 0.3 0.3 {}
T {STAGE-2 COMPARATOR CLOCK} 40 750 0 0 0.3 0.3 {}
T {first stage kept small,
50 ohm source sees 3 fF} 210 100 0 0 0.2 0.2 {}
T {twice the n width
for equal edges} 210 -125 0 0 0.2 0.2 {}
T {drives the logic
and both gates} 450 100 0 0 0.2 0.2 {}
T {twice the n width
for equal edges} 450 -125 0 0 0.2 0.2 {}
T {local} 355 79 0 0 0.2 0.2 {}
T {clock line to the logic
and both gates} 575 79 0 0 0.2 0.2 {}
T {enable inverter, minimum} 210 620 0 0 0.2 0.2 {}
T {NOR of clock and disable} 650 620 0 0 0.2 0.2 {}
T {two PMOS in series,
so twice the width} 490 412 0 0 0.2 0.2 {}
T {buffer toward the
comparator tail} 890 620 0 0 0.2 0.2 {}
T {drives the tail and reset
gates, 100 ps edges} 1130 620 0 0 0.2 0.2 {}
T {local} 775 599 0 0 0.2 0.2 {}
T {to stage-1 comparator} 1255 599 0 0 0.2 0.2 {}
T {enable inverter, minimum} 210 1140 0 0 0.2 0.2 {}
T {NOR of clock and disable} 650 1140 0 0 0.2 0.2 {}
T {two PMOS in series,
so twice the width} 490 932 0 0 0.2 0.2 {}
T {buffer toward the
comparator tail} 890 1140 0 0 0.2 0.2 {}
T {drives the tail and reset
gates, 100 ps edges} 1130 1140 0 0 0.2 0.2 {}
T {local} 775 1119 0 0 0.2 0.2 {}
T {to stage-2 comparator} 1255 1119 0 0 0.2 0.2 {}
T {STROBE DELAY, BOTH COMPARATOR CLOCKS START THIS LATE AFTER THE FALLING EDGE} 40 -720 0 0 0.3 0.3 {}
T {0.4 um channels, 0.4 ns at ss_cold: the strobe
comes 5.9 ns after the rising edge, so the DAC
keeps 3.5 ns after 2.0 ns of logic and 0.3 ns
of drivers} 160 -400 0 0 0.2 0.2 {}
T {NOR of the clock and its delayed copy,
low from the rising edge so the reset
is not delayed. Series PMOS twice as wide} 520 -380 0 0 0.2 0.2 {}
T {drives the four
clock gates of
both enables} 860 -400 0 0 0.2 0.2 {}
N 40 -240 440 -240 {lab=vdd}
N 40 140 440 140 {lab=vss}
N 40 0 160 0 {lab=clk}
N 160 -60 160 60 {lab=clk}
N 200 -30 200 30 {lab=clkb}
N 200 60 200 90 {lab=vss}
N 200 90 200 140 {lab=vss}
N 200 -60 200 -90 {lab=vdd}
N 200 -90 200 -240 {lab=vdd}
N 200 0 400 0 {lab=clkb}
N 340 0 340 30 {lab=clkb}
N 400 -60 400 60 {lab=clkb}
N 440 -30 440 30 {lab=clko}
N 440 60 440 90 {lab=vss}
N 440 90 440 140 {lab=vss}
N 440 -60 440 -90 {lab=vdd}
N 440 -90 440 -240 {lab=vdd}
N 440 0 680 0 {lab=clko}
N 560 0 560 30 {lab=clko}
N 40 280 1120 280 {lab=vdd}
N 40 660 1120 660 {lab=vss}
N 40 520 160 520 {lab=cmp1}
N 160 460 160 580 {lab=cmp1}
N 200 490 200 550 {lab=e1b}
N 200 580 200 610 {lab=vss}
N 200 610 200 660 {lab=vss}
N 200 460 200 430 {lab=vdd}
N 200 430 200 280 {lab=vdd}
N 200 520 380 520 {lab=e1b}
N 380 360 380 580 {lab=e1b}
N 380 360 440 360 {lab=e1b}
N 380 580 440 580 {lab=e1b}
N 480 360 480 330 {lab=vdd}
N 480 330 480 280 {lab=vdd}
N 480 390 480 430 {lab=g1s}
N 480 460 570 460 {lab=vdd}
N 480 490 480 550 {lab=g1}
N 480 580 480 610 {lab=vss}
N 480 610 480 660 {lab=vss}
N 480 520 640 520 {lab=g1}
N 640 520 640 550 {lab=g1}
N 640 580 640 610 {lab=vss}
N 640 610 640 660 {lab=vss}
N 640 520 840 520 {lab=g1}
N 760 520 760 550 {lab=g1}
N 840 460 840 580 {lab=g1}
N 880 490 880 550 {lab=g1b}
N 880 580 880 610 {lab=vss}
N 880 610 880 660 {lab=vss}
N 880 460 880 430 {lab=vdd}
N 880 430 880 280 {lab=vdd}
N 880 520 1080 520 {lab=g1b}
N 1080 460 1080 580 {lab=g1b}
N 1120 490 1120 550 {lab=ck1}
N 1120 580 1120 610 {lab=vss}
N 1120 610 1120 660 {lab=vss}
N 1120 460 1120 430 {lab=vdd}
N 1120 430 1120 280 {lab=vdd}
N 1120 520 1360 520 {lab=ck1}
N 1240 520 1240 550 {lab=ck1}
N 40 800 1120 800 {lab=vdd}
N 40 1180 1120 1180 {lab=vss}
N 40 1040 160 1040 {lab=cmp2}
N 160 980 160 1100 {lab=cmp2}
N 200 1010 200 1070 {lab=e2b}
N 200 1100 200 1130 {lab=vss}
N 200 1130 200 1180 {lab=vss}
N 200 980 200 950 {lab=vdd}
N 200 950 200 800 {lab=vdd}
N 200 1040 380 1040 {lab=e2b}
N 380 880 380 1100 {lab=e2b}
N 380 880 440 880 {lab=e2b}
N 380 1100 440 1100 {lab=e2b}
N 480 880 480 850 {lab=vdd}
N 480 850 480 800 {lab=vdd}
N 480 910 480 950 {lab=g2s}
N 480 980 570 980 {lab=vdd}
N 480 1010 480 1070 {lab=g2}
N 480 1100 480 1130 {lab=vss}
N 480 1130 480 1180 {lab=vss}
N 480 1040 640 1040 {lab=g2}
N 640 1040 640 1070 {lab=g2}
N 640 1100 640 1130 {lab=vss}
N 640 1130 640 1180 {lab=vss}
N 640 1040 840 1040 {lab=g2}
N 760 1040 760 1070 {lab=g2}
N 840 980 840 1100 {lab=g2}
N 880 1010 880 1070 {lab=g2b}
N 880 1100 880 1130 {lab=vss}
N 880 1130 880 1180 {lab=vss}
N 880 980 880 950 {lab=vdd}
N 880 950 880 800 {lab=vdd}
N 880 1040 1080 1040 {lab=g2b}
N 1080 980 1080 1100 {lab=g2b}
N 1120 1010 1120 1070 {lab=ck2}
N 1120 1100 1120 1130 {lab=vss}
N 1120 1130 1120 1180 {lab=vss}
N 1120 980 1120 950 {lab=vdd}
N 1120 950 1120 800 {lab=vdd}
N 1120 1040 1360 1040 {lab=ck2}
N 1240 1040 1240 1070 {lab=ck2}
C {ipin.sym} 40 0 0 0 {name=p0 lab=clk}
C {ipin.sym} 40 520 0 0 {name=p1 lab=cmp1}
C {ipin.sym} 40 1040 0 0 {name=p2 lab=cmp2}
C {opin.sym} 680 0 0 0 {name=p3 lab=clko}
C {opin.sym} 1360 520 0 0 {name=p4 lab=ck1}
C {opin.sym} 1360 1040 0 0 {name=p5 lab=ck2}
C {iopin.sym} 40 -240 0 1 {name=p6 lab=vdd}
C {iopin.sym} 40 140 0 1 {name=p7 lab=vss}
C {lab_pin.sym} 40 280 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 40 660 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 40 800 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 40 1180 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 180 60 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {sky130_fd_pr/pfet_01v8.sym} 180 -60 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {sky130_fd_pr/nfet_01v8.sym} 420 60 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {sky130_fd_pr/pfet_01v8.sym} 420 -60 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {sky130_fd_pr/nfet_01v8.sym} 180 580 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {sky130_fd_pr/pfet_01v8.sym} 180 460 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452}
C {sky130_fd_pr/nfet_01v8.sym} 620 580 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 600 580 0 0 {name=l5 lab=clkd}
C {sky130_fd_pr/nfet_01v8.sym} 460 580 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {sky130_fd_pr/pfet_01v8.sym} 460 460 0 0 {name=M9 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 440 460 0 0 {name=l6 lab=clkd}
C {lab_pin.sym} 570 460 0 1 {name=l7 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 460 360 0 0 {name=M10 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {sky130_fd_pr/nfet_01v8.sym} 860 580 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {sky130_fd_pr/pfet_01v8.sym} 860 460 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {sky130_fd_pr/nfet_01v8.sym} 1100 580 0 0 {name=M13 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {sky130_fd_pr/pfet_01v8.sym} 1100 460 0 0 {name=M14 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {sky130_fd_pr/nfet_01v8.sym} 180 1100 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {sky130_fd_pr/pfet_01v8.sym} 180 980 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452}
C {sky130_fd_pr/nfet_01v8.sym} 620 1100 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 600 1100 0 0 {name=l8 lab=clkd}
C {sky130_fd_pr/nfet_01v8.sym} 460 1100 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {sky130_fd_pr/pfet_01v8.sym} 460 980 0 0 {name=M19 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 440 980 0 0 {name=l9 lab=clkd}
C {lab_pin.sym} 570 980 0 1 {name=l10 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 460 880 0 0 {name=M20 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {sky130_fd_pr/nfet_01v8.sym} 860 1100 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {sky130_fd_pr/pfet_01v8.sym} 860 980 0 0 {name=M22 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1100 0 0 {name=M23 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {sky130_fd_pr/pfet_01v8.sym} 1100 980 0 0 {name=M24 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {capa.sym} 560 60 0 0 {name=Cw1 m=1 value=10f}
C {lab_pin.sym} 560 90 0 0 {name=l11 lab=vss}
C {capa.sym} 1240 580 0 0 {name=Cw2 m=1 value=8f}
C {lab_pin.sym} 1240 610 0 0 {name=l12 lab=vss}
C {capa.sym} 1240 1100 0 0 {name=Cw3 m=1 value=8f}
C {lab_pin.sym} 1240 1130 0 0 {name=l13 lab=vss}
C {capa.sym} 340 60 0 0 {name=Cw4 m=1 value=2f}
C {lab_pin.sym} 340 90 0 0 {name=l14 lab=vss}
C {capa.sym} 760 580 0 0 {name=Cw5 m=1 value=1f}
C {lab_pin.sym} 760 610 0 0 {name=l15 lab=vss}
C {capa.sym} 760 1100 0 0 {name=Cw6 m=1 value=1f}
C {lab_pin.sym} 760 1130 0 0 {name=l16 lab=vss}
C {lab_wire.sym} 260 0 0 1 {name=l17 lab=clkb}
C {lab_wire.sym} 300 520 0 1 {name=l18 lab=e1b}
C {lab_wire.sym} 480 410 0 1 {name=l19 lab=g1s}
C {lab_wire.sym} 560 520 0 1 {name=l20 lab=g1}
C {lab_wire.sym} 960 520 0 1 {name=l21 lab=g1b}
C {lab_wire.sym} 300 1040 0 1 {name=l22 lab=e2b}
C {lab_wire.sym} 480 930 0 1 {name=l23 lab=g2s}
C {lab_wire.sym} 560 1040 0 1 {name=l24 lab=g2}
C {lab_wire.sym} 960 1040 0 1 {name=l25 lab=g2b}
C {sky130_fd_pr/pfet_01v8.sym} 180 -560 0 0 {name=M25 L=0.4 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452}
C {sky130_fd_pr/nfet_01v8.sym} 180 -440 0 0 {name=M26 L=0.4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
N 160 -560 160 -440 {lab=clko}
N 200 -530 200 -470 {lab=dly1}
C {lab_pin.sym} 200 -590 0 0 {name=ld1 lab=vdd}
C {lab_pin.sym} 200 -560 0 0 {name=ld2 lab=vdd}
C {lab_pin.sym} 200 -410 0 0 {name=ld3 lab=vss}
C {lab_pin.sym} 200 -440 0 0 {name=ld4 lab=vss}
C {lab_pin.sym} 160 -500 0 0 {name=ld5 lab=clko}
C {lab_pin.sym} 200 -500 0 0 {name=ld6 lab=dly1}
C {sky130_fd_pr/pfet_01v8.sym} 340 -560 0 0 {name=M27 L=0.4 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452}
C {sky130_fd_pr/nfet_01v8.sym} 340 -440 0 0 {name=M28 L=0.4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
N 320 -560 320 -440 {lab=dly1}
N 360 -530 360 -470 {lab=clkdel}
C {lab_pin.sym} 360 -590 0 0 {name=ld7 lab=vdd}
C {lab_pin.sym} 360 -560 0 0 {name=ld8 lab=vdd}
C {lab_pin.sym} 360 -410 0 0 {name=ld9 lab=vss}
C {lab_pin.sym} 360 -440 0 0 {name=ld10 lab=vss}
C {lab_pin.sym} 320 -500 0 0 {name=ld11 lab=dly1}
C {lab_pin.sym} 360 -500 0 0 {name=ld12 lab=clkdel}
C {sky130_fd_pr/pfet_01v8.sym} 580 -600 0 0 {name=M29 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {sky130_fd_pr/pfet_01v8.sym} 580 -520 0 0 {name=M30 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {sky130_fd_pr/nfet_01v8.sym} 580 -420 0 0 {name=M31 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58}
C {sky130_fd_pr/nfet_01v8.sym} 700 -420 0 0 {name=M32 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58}
N 600 -570 600 -550 {lab=wins}
N 600 -490 600 -450 {lab=win}
N 600 -470 720 -470 {lab=win}
N 720 -470 720 -450 {lab=win}
C {lab_pin.sym} 600 -630 0 0 {name=ld13 lab=vdd}
C {lab_pin.sym} 600 -600 0 0 {name=ld14 lab=vdd}
C {lab_pin.sym} 600 -520 0 0 {name=ld15 lab=vdd}
C {lab_pin.sym} 560 -600 0 0 {name=ld16 lab=clko}
C {lab_pin.sym} 560 -520 0 0 {name=ld17 lab=clkdel}
C {lab_pin.sym} 560 -420 0 0 {name=ld18 lab=clko}
C {lab_pin.sym} 680 -420 0 0 {name=ld19 lab=clkdel}
C {lab_pin.sym} 600 -390 0 0 {name=ld20 lab=vss}
C {lab_pin.sym} 600 -420 0 0 {name=ld21 lab=vss}
C {lab_pin.sym} 720 -390 0 0 {name=ld22 lab=vss}
C {lab_pin.sym} 720 -420 0 0 {name=ld23 lab=vss}
C {lab_pin.sym} 600 -550 0 0 {name=ld24 lab=wins}
C {lab_pin.sym} 720 -470 0 0 {name=ld25 lab=win}
C {sky130_fd_pr/pfet_01v8.sym} 880 -560 0 0 {name=M33 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {sky130_fd_pr/nfet_01v8.sym} 880 -440 0 0 {name=M34 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
N 860 -560 860 -440 {lab=win}
N 900 -530 900 -470 {lab=clkd}
C {lab_pin.sym} 900 -590 0 0 {name=ld26 lab=vdd}
C {lab_pin.sym} 900 -560 0 0 {name=ld27 lab=vdd}
C {lab_pin.sym} 900 -410 0 0 {name=ld28 lab=vss}
C {lab_pin.sym} 900 -440 0 0 {name=ld29 lab=vss}
C {lab_pin.sym} 860 -500 0 0 {name=ld30 lab=win}
C {lab_pin.sym} 900 -500 0 0 {name=ld31 lab=clkd}
C {capa.sym} 980 -500 0 0 {name=Cw7 m=1 value=4f}
C {lab_pin.sym} 980 -530 0 0 {name=ld50 lab=clkd}
C {lab_pin.sym} 980 -470 0 0 {name=ld51 lab=vss}
