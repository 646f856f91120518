v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/schgen.py from clkbuf.cir; edit that file, not this one.} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=clk}
C {ipin.sym} -300 40 0 0 {name=p1 lab=cmp1}
C {ipin.sym} -300 80 0 0 {name=p2 lab=cmp2}
C {opin.sym} -300 120 0 0 {name=p3 lab=clko}
C {opin.sym} -300 160 0 0 {name=p4 lab=ck1}
C {opin.sym} -300 200 0 0 {name=p5 lab=ck2}
C {iopin.sym} -300 240 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 280 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 20 -30 0 1 {name=l0D lab=clkb}
C {lab_pin.sym} -20 0 0 0 {name=l0G lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l0S lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l0B lab=vss}
T {first stage kept small, 50 ohm source sees 3 fF} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 420 30 0 1 {name=l1D lab=clkb}
C {lab_pin.sym} 380 0 0 0 {name=l1G lab=clk}
C {lab_pin.sym} 420 -30 0 1 {name=l1S lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l1B lab=vdd}
T {twice the n width for equal edges} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 820 -30 0 1 {name=l2D lab=clko}
C {lab_pin.sym} 780 0 0 0 {name=l2G lab=clkb}
C {lab_pin.sym} 820 30 0 1 {name=l2S lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l2B lab=vss}
T {drives the logic and both gates} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 1220 30 0 1 {name=l3D lab=clko}
C {lab_pin.sym} 1180 0 0 0 {name=l3G lab=clkb}
C {lab_pin.sym} 1220 -30 0 1 {name=l3S lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l3B lab=vdd}
T {twice the n width for equal edges} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {lab_pin.sym} 1620 -30 0 1 {name=l4D lab=e1b}
C {lab_pin.sym} 1580 0 0 0 {name=l4G lab=cmp1}
C {lab_pin.sym} 1620 30 0 1 {name=l4S lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l4B lab=vss}
T {enable inverter, minimum} 1660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452}
C {lab_pin.sym} 2020 30 0 1 {name=l5D lab=e1b}
C {lab_pin.sym} 1980 0 0 0 {name=l5G lab=cmp1}
C {lab_pin.sym} 2020 -30 0 1 {name=l5S lab=vdd}
C {lab_pin.sym} 2020 0 0 1 {name=l5B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 20 170 0 1 {name=l6D lab=g1}
C {lab_pin.sym} -20 200 0 0 {name=l6G lab=clko}
C {lab_pin.sym} 20 230 0 1 {name=l6S lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l6B lab=vss}
T {NOR of clock and disable} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 420 170 0 1 {name=l7D lab=g1}
C {lab_pin.sym} 380 200 0 0 {name=l7G lab=e1b}
C {lab_pin.sym} 420 230 0 1 {name=l7S lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l7B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=M9 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 820 230 0 1 {name=l8D lab=g1}
C {lab_pin.sym} 780 200 0 0 {name=l8G lab=clko}
C {lab_pin.sym} 820 170 0 1 {name=l8S lab=g1s}
C {lab_pin.sym} 820 200 0 1 {name=l8B lab=vdd}
T {two PMOS in series, so twice the width} 860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=M10 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 1220 230 0 1 {name=l9D lab=g1s}
C {lab_pin.sym} 1180 200 0 0 {name=l9G lab=e1b}
C {lab_pin.sym} 1220 170 0 1 {name=l9S lab=vdd}
C {lab_pin.sym} 1220 200 0 1 {name=l9B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 1620 170 0 1 {name=l10D lab=g1b}
C {lab_pin.sym} 1580 200 0 0 {name=l10G lab=g1}
C {lab_pin.sym} 1620 230 0 1 {name=l10S lab=vss}
C {lab_pin.sym} 1620 200 0 1 {name=l10B lab=vss}
T {buffer toward the comparator tail} 1660 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 2020 230 0 1 {name=l11D lab=g1b}
C {lab_pin.sym} 1980 200 0 0 {name=l11G lab=g1}
C {lab_pin.sym} 2020 170 0 1 {name=l11S lab=vdd}
C {lab_pin.sym} 2020 200 0 1 {name=l11B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M13 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 20 370 0 1 {name=l12D lab=ck1}
C {lab_pin.sym} -20 400 0 0 {name=l12G lab=g1b}
C {lab_pin.sym} 20 430 0 1 {name=l12S lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l12B lab=vss}
T {drives the tail and reset gates, 100 ps edges} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=M14 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 420 430 0 1 {name=l13D lab=ck1}
C {lab_pin.sym} 380 400 0 0 {name=l13G lab=g1b}
C {lab_pin.sym} 420 370 0 1 {name=l13S lab=vdd}
C {lab_pin.sym} 420 400 0 1 {name=l13B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {lab_pin.sym} 820 370 0 1 {name=l14D lab=e2b}
C {lab_pin.sym} 780 400 0 0 {name=l14G lab=cmp2}
C {lab_pin.sym} 820 430 0 1 {name=l14S lab=vss}
C {lab_pin.sym} 820 400 0 1 {name=l14B lab=vss}
T {enable inverter, minimum} 860 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452}
C {lab_pin.sym} 1220 430 0 1 {name=l15D lab=e2b}
C {lab_pin.sym} 1180 400 0 0 {name=l15G lab=cmp2}
C {lab_pin.sym} 1220 370 0 1 {name=l15S lab=vdd}
C {lab_pin.sym} 1220 400 0 1 {name=l15B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 1620 370 0 1 {name=l16D lab=g2}
C {lab_pin.sym} 1580 400 0 0 {name=l16G lab=clko}
C {lab_pin.sym} 1620 430 0 1 {name=l16S lab=vss}
C {lab_pin.sym} 1620 400 0 1 {name=l16B lab=vss}
T {NOR of clock and disable} 1660 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 2020 370 0 1 {name=l17D lab=g2}
C {lab_pin.sym} 1980 400 0 0 {name=l17G lab=e2b}
C {lab_pin.sym} 2020 430 0 1 {name=l17S lab=vss}
C {lab_pin.sym} 2020 400 0 1 {name=l17B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M19 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 20 630 0 1 {name=l18D lab=g2}
C {lab_pin.sym} -20 600 0 0 {name=l18G lab=clko}
C {lab_pin.sym} 20 570 0 1 {name=l18S lab=g2s}
C {lab_pin.sym} 20 600 0 1 {name=l18B lab=vdd}
T {two PMOS in series, so twice the width} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M20 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 420 630 0 1 {name=l19D lab=g2s}
C {lab_pin.sym} 380 600 0 0 {name=l19G lab=e2b}
C {lab_pin.sym} 420 570 0 1 {name=l19S lab=vdd}
C {lab_pin.sym} 420 600 0 1 {name=l19B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 820 570 0 1 {name=l20D lab=g2b}
C {lab_pin.sym} 780 600 0 0 {name=l20G lab=g2}
C {lab_pin.sym} 820 630 0 1 {name=l20S lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l20B lab=vss}
T {buffer toward the comparator tail} 860 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M22 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 1220 630 0 1 {name=l21D lab=g2b}
C {lab_pin.sym} 1180 600 0 0 {name=l21G lab=g2}
C {lab_pin.sym} 1220 570 0 1 {name=l21S lab=vdd}
C {lab_pin.sym} 1220 600 0 1 {name=l21B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=M23 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 1620 570 0 1 {name=l22D lab=ck2}
C {lab_pin.sym} 1580 600 0 0 {name=l22G lab=g2b}
C {lab_pin.sym} 1620 630 0 1 {name=l22S lab=vss}
C {lab_pin.sym} 1620 600 0 1 {name=l22B lab=vss}
T {drives the tail and reset gates, 100 ps edges} 1660 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=M24 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 2020 630 0 1 {name=l23D lab=ck2}
C {lab_pin.sym} 1980 600 0 0 {name=l23G lab=g2b}
C {lab_pin.sym} 2020 570 0 1 {name=l23S lab=vdd}
C {lab_pin.sym} 2020 600 0 1 {name=l23B lab=vdd}
C {capa.sym} 0 800 0 0 {name=Cw1 m=1 value=10f}
C {lab_pin.sym} 0 770 0 1 {name=l24p lab=clko}
C {lab_pin.sym} 0 830 0 1 {name=l24m lab=vss}
T {clock line to the logic and both gates} 60 840 0 0 0.2 0.2 {}
C {capa.sym} 400 800 0 0 {name=Cw2 m=1 value=8f}
C {lab_pin.sym} 400 770 0 1 {name=l25p lab=ck1}
C {lab_pin.sym} 400 830 0 1 {name=l25m lab=vss}
T {to stage-1 comparator} 460 840 0 0 0.2 0.2 {}
C {capa.sym} 800 800 0 0 {name=Cw3 m=1 value=8f}
C {lab_pin.sym} 800 770 0 1 {name=l26p lab=ck2}
C {lab_pin.sym} 800 830 0 1 {name=l26m lab=vss}
T {to stage-2 comparator} 860 840 0 0 0.2 0.2 {}
C {capa.sym} 1200 800 0 0 {name=Cw4 m=1 value=2f}
C {lab_pin.sym} 1200 770 0 1 {name=l27p lab=clkb}
C {lab_pin.sym} 1200 830 0 1 {name=l27m lab=vss}
T {local} 1260 840 0 0 0.2 0.2 {}
C {capa.sym} 1600 800 0 0 {name=Cw5 m=1 value=1f}
C {lab_pin.sym} 1600 770 0 1 {name=l28p lab=g1}
C {lab_pin.sym} 1600 830 0 1 {name=l28m lab=vss}
T {local} 1660 840 0 0 0.2 0.2 {}
C {capa.sym} 2000 800 0 0 {name=Cw6 m=1 value=1f}
C {lab_pin.sym} 2000 770 0 1 {name=l29p lab=g2}
C {lab_pin.sym} 2000 830 0 1 {name=l29m lab=vss}
T {local} 2060 840 0 0 0.2 0.2 {}
