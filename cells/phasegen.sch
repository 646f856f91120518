v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/schgen.py from phasegen.cir; edit that file, not this one.} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=trk1}
C {ipin.sym} -300 40 0 0 {name=p1 lab=rst_amp}
C {ipin.sym} -300 80 0 0 {name=p2 lab=trk2}
C {opin.sym} -300 120 0 0 {name=p3 lab=top1}
C {opin.sym} -300 160 0 0 {name=p4 lab=top1b}
C {opin.sym} -300 200 0 0 {name=p5 lab=smp1}
C {opin.sym} -300 240 0 0 {name=p6 lab=smp1b}
C {opin.sym} -300 280 0 0 {name=p7 lab=trkd1}
C {opin.sym} -300 320 0 0 {name=p8 lab=rst}
C {opin.sym} -300 360 0 0 {name=p9 lab=rstb}
C {opin.sym} -300 400 0 0 {name=p10 lab=amp}
C {opin.sym} -300 440 0 0 {name=p11 lab=ampb}
C {opin.sym} -300 480 0 0 {name=p12 lab=top2}
C {opin.sym} -300 520 0 0 {name=p13 lab=top2b}
C {opin.sym} -300 560 0 0 {name=p14 lab=tg2}
C {opin.sym} -300 600 0 0 {name=p15 lab=tg2b}
C {opin.sym} -300 640 0 0 {name=p16 lab=trkd2}
C {iopin.sym} -300 680 0 0 {name=p17 lab=vdd}
C {iopin.sym} -300 720 0 0 {name=p18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {lab_pin.sym} 20 -30 0 1 {name=l0D lab=ab}
C {lab_pin.sym} -20 0 0 0 {name=l0G lab=trk1}
C {lab_pin.sym} 20 30 0 1 {name=l0S lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l0B lab=vss}
T {input buffer, light load on the logic} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452}
C {lab_pin.sym} 420 30 0 1 {name=l1D lab=ab}
C {lab_pin.sym} 380 0 0 0 {name=l1G lab=trk1}
C {lab_pin.sym} 420 -30 0 1 {name=l1S lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l1B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452}
C {lab_pin.sym} 820 -30 0 1 {name=l2D lab=a}
C {lab_pin.sym} 780 0 0 0 {name=l2G lab=ab}
C {lab_pin.sym} 820 30 0 1 {name=l2S lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l2B lab=vss}
T {buffered trk1} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726}
C {lab_pin.sym} 1220 30 0 1 {name=l3D lab=a}
C {lab_pin.sym} 1180 0 0 0 {name=l3G lab=ab}
C {lab_pin.sym} 1220 -30 0 1 {name=l3S lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l3B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M5 L=0.6 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {lab_pin.sym} 1620 -30 0 1 {name=l4D lab=ad}
C {lab_pin.sym} 1580 0 0 0 {name=l4G lab=a}
C {lab_pin.sym} 1620 30 0 1 {name=l4S lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l4B lab=vss}
T {delay step, long channel: 0.3 to 1 ns a step over corners} 1660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M6 L=0.6 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452}
C {lab_pin.sym} 2020 30 0 1 {name=l5D lab=ad}
C {lab_pin.sym} 1980 0 0 0 {name=l5G lab=a}
C {lab_pin.sym} 2020 -30 0 1 {name=l5S lab=vdd}
C {lab_pin.sym} 2020 0 0 1 {name=l5B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M7 L=0.6 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {lab_pin.sym} 20 170 0 1 {name=l6D lab=a1}
C {lab_pin.sym} -20 200 0 0 {name=l6G lab=ad}
C {lab_pin.sym} 20 230 0 1 {name=l6S lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l6B lab=vss}
T {second half of the delay step} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M8 L=0.6 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452}
C {lab_pin.sym} 420 230 0 1 {name=l7D lab=a1}
C {lab_pin.sym} 380 200 0 0 {name=l7G lab=ad}
C {lab_pin.sym} 420 170 0 1 {name=l7S lab=vdd}
C {lab_pin.sym} 420 200 0 1 {name=l7B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M9 L=0.6 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {lab_pin.sym} 820 170 0 1 {name=l8D lab=a1d}
C {lab_pin.sym} 780 200 0 0 {name=l8G lab=a1}
C {lab_pin.sym} 820 230 0 1 {name=l8S lab=vss}
C {lab_pin.sym} 820 200 0 1 {name=l8B lab=vss}
T {next delay step} 860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=M10 L=0.6 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452}
C {lab_pin.sym} 1220 230 0 1 {name=l9D lab=a1d}
C {lab_pin.sym} 1180 200 0 0 {name=l9G lab=a1}
C {lab_pin.sym} 1220 170 0 1 {name=l9S lab=vdd}
C {lab_pin.sym} 1220 200 0 1 {name=l9B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=M11 L=0.6 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {lab_pin.sym} 1620 170 0 1 {name=l10D lab=a2}
C {lab_pin.sym} 1580 200 0 0 {name=l10G lab=a1d}
C {lab_pin.sym} 1620 230 0 1 {name=l10S lab=vss}
C {lab_pin.sym} 1620 200 0 1 {name=l10B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=M12 L=0.6 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452}
C {lab_pin.sym} 2020 230 0 1 {name=l11D lab=a2}
C {lab_pin.sym} 1980 200 0 0 {name=l11G lab=a1d}
C {lab_pin.sym} 2020 170 0 1 {name=l11S lab=vdd}
C {lab_pin.sym} 2020 200 0 1 {name=l11B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 20 370 0 1 {name=l12D lab=top1b}
C {lab_pin.sym} -20 400 0 0 {name=l12G lab=a}
C {lab_pin.sym} 20 430 0 1 {name=l12S lab=x1}
C {lab_pin.sym} 20 400 0 1 {name=l12B lab=vss}
T {NAND: the top plate follows the early edge down} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 420 370 0 1 {name=l13D lab=x1}
C {lab_pin.sym} 380 400 0 0 {name=l13G lab=a1}
C {lab_pin.sym} 420 430 0 1 {name=l13S lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l13B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 820 430 0 1 {name=l14D lab=top1b}
C {lab_pin.sym} 780 400 0 0 {name=l14G lab=a}
C {lab_pin.sym} 820 370 0 1 {name=l14S lab=vdd}
C {lab_pin.sym} 820 400 0 1 {name=l14B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 1220 430 0 1 {name=l15D lab=top1b}
C {lab_pin.sym} 1180 400 0 0 {name=l15G lab=a1}
C {lab_pin.sym} 1220 370 0 1 {name=l15S lab=vdd}
C {lab_pin.sym} 1220 400 0 1 {name=l15B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 1620 370 0 1 {name=l16D lab=top1}
C {lab_pin.sym} 1580 400 0 0 {name=l16G lab=top1b}
C {lab_pin.sym} 1620 430 0 1 {name=l16S lab=vss}
C {lab_pin.sym} 1620 400 0 1 {name=l16B lab=vss}
T {drives two top-plate gates} 1660 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 2020 430 0 1 {name=l17D lab=top1}
C {lab_pin.sym} 1980 400 0 0 {name=l17G lab=top1b}
C {lab_pin.sym} 2020 370 0 1 {name=l17S lab=vdd}
C {lab_pin.sym} 2020 400 0 1 {name=l17B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 20 570 0 1 {name=l18D lab=smp1b}
C {lab_pin.sym} -20 600 0 0 {name=l18G lab=a1}
C {lab_pin.sym} 20 630 0 1 {name=l18S lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l18B lab=vss}
T {input switches follow one step later} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M20 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 420 630 0 1 {name=l19D lab=smp1b}
C {lab_pin.sym} 380 600 0 0 {name=l19G lab=a1}
C {lab_pin.sym} 420 570 0 1 {name=l19S lab=vdd}
C {lab_pin.sym} 420 600 0 1 {name=l19B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 820 570 0 1 {name=l20D lab=smp1}
C {lab_pin.sym} 780 600 0 0 {name=l20G lab=smp1b}
C {lab_pin.sym} 820 630 0 1 {name=l20S lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l20B lab=vss}
T {drives both bootstraps} 860 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M22 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 1220 630 0 1 {name=l21D lab=smp1}
C {lab_pin.sym} 1180 600 0 0 {name=l21G lab=smp1b}
C {lab_pin.sym} 1220 570 0 1 {name=l21S lab=vdd}
C {lab_pin.sym} 1220 600 0 1 {name=l21B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {lab_pin.sym} 1620 570 0 1 {name=l22D lab=t1o}
C {lab_pin.sym} 1580 600 0 0 {name=l22G lab=a}
C {lab_pin.sym} 1620 630 0 1 {name=l22S lab=vss}
C {lab_pin.sym} 1620 600 0 1 {name=l22B lab=vss}
T {NOR: the DAC waits for the late edge} 1660 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {lab_pin.sym} 2020 570 0 1 {name=l23D lab=t1o}
C {lab_pin.sym} 1980 600 0 0 {name=l23G lab=a2}
C {lab_pin.sym} 2020 630 0 1 {name=l23S lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l23B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M25 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726}
C {lab_pin.sym} 20 830 0 1 {name=l24D lab=t1o}
C {lab_pin.sym} -20 800 0 0 {name=l24G lab=a}
C {lab_pin.sym} 20 770 0 1 {name=l24S lab=t1s}
C {lab_pin.sym} 20 800 0 1 {name=l24B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=M26 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726}
C {lab_pin.sym} 420 830 0 1 {name=l25D lab=t1s}
C {lab_pin.sym} 380 800 0 0 {name=l25G lab=a2}
C {lab_pin.sym} 420 770 0 1 {name=l25S lab=vdd}
C {lab_pin.sym} 420 800 0 1 {name=l25B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 820 770 0 1 {name=l26D lab=trkd1}
C {lab_pin.sym} 780 800 0 0 {name=l26G lab=t1o}
C {lab_pin.sym} 820 830 0 1 {name=l26S lab=vss}
C {lab_pin.sym} 820 800 0 1 {name=l26B lab=vss}
T {drives four NOR gates and the dummy} 860 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=M28 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 1220 830 0 1 {name=l27D lab=trkd1}
C {lab_pin.sym} 1180 800 0 0 {name=l27G lab=t1o}
C {lab_pin.sym} 1220 770 0 1 {name=l27S lab=vdd}
C {lab_pin.sym} 1220 800 0 1 {name=l27B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {lab_pin.sym} 1620 770 0 1 {name=l28D lab=rb}
C {lab_pin.sym} 1580 800 0 0 {name=l28G lab=rst_amp}
C {lab_pin.sym} 1620 830 0 1 {name=l28S lab=vss}
C {lab_pin.sym} 1620 800 0 1 {name=l28B lab=vss}
T {input buffer} 1660 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 800 0 0 {name=M30 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452}
C {lab_pin.sym} 2020 830 0 1 {name=l29D lab=rb}
C {lab_pin.sym} 1980 800 0 0 {name=l29G lab=rst_amp}
C {lab_pin.sym} 2020 770 0 1 {name=l29S lab=vdd}
C {lab_pin.sym} 2020 800 0 1 {name=l29B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452}
C {lab_pin.sym} 20 970 0 1 {name=l30D lab=r}
C {lab_pin.sym} -20 1000 0 0 {name=l30G lab=rb}
C {lab_pin.sym} 20 1030 0 1 {name=l30S lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l30B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=M32 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726}
C {lab_pin.sym} 420 1030 0 1 {name=l31D lab=r}
C {lab_pin.sym} 380 1000 0 0 {name=l31G lab=rb}
C {lab_pin.sym} 420 970 0 1 {name=l31S lab=vdd}
C {lab_pin.sym} 420 1000 0 1 {name=l31B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=M33 L=0.6 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {lab_pin.sym} 820 970 0 1 {name=l32D lab=rd}
C {lab_pin.sym} 780 1000 0 0 {name=l32G lab=r}
C {lab_pin.sym} 820 1030 0 1 {name=l32S lab=vss}
C {lab_pin.sym} 820 1000 0 1 {name=l32B lab=vss}
T {delay step, long channel} 860 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=M34 L=0.6 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452}
C {lab_pin.sym} 1220 1030 0 1 {name=l33D lab=rd}
C {lab_pin.sym} 1180 1000 0 0 {name=l33G lab=r}
C {lab_pin.sym} 1220 970 0 1 {name=l33S lab=vdd}
C {lab_pin.sym} 1220 1000 0 1 {name=l33B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1000 0 0 {name=M35 L=0.6 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {lab_pin.sym} 1620 970 0 1 {name=l34D lab=r1}
C {lab_pin.sym} 1580 1000 0 0 {name=l34G lab=rd}
C {lab_pin.sym} 1620 1030 0 1 {name=l34S lab=vss}
C {lab_pin.sym} 1620 1000 0 1 {name=l34B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1000 0 0 {name=M36 L=0.6 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452}
C {lab_pin.sym} 2020 1030 0 1 {name=l35D lab=r1}
C {lab_pin.sym} 1980 1000 0 0 {name=l35G lab=rd}
C {lab_pin.sym} 2020 970 0 1 {name=l35S lab=vdd}
C {lab_pin.sym} 2020 1000 0 1 {name=l35B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M37 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 20 1170 0 1 {name=l36D lab=rstb}
C {lab_pin.sym} -20 1200 0 0 {name=l36G lab=r}
C {lab_pin.sym} 20 1230 0 1 {name=l36S lab=x2}
C {lab_pin.sym} 20 1200 0 1 {name=l36B lab=vss}
T {NAND: reset ends on the early edge, starts on the late one} 60 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=M38 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 420 1170 0 1 {name=l37D lab=x2}
C {lab_pin.sym} 380 1200 0 0 {name=l37G lab=r1}
C {lab_pin.sym} 420 1230 0 1 {name=l37S lab=vss}
C {lab_pin.sym} 420 1200 0 1 {name=l37B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=M39 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 820 1230 0 1 {name=l38D lab=rstb}
C {lab_pin.sym} 780 1200 0 0 {name=l38G lab=r}
C {lab_pin.sym} 820 1170 0 1 {name=l38S lab=vdd}
C {lab_pin.sym} 820 1200 0 1 {name=l38B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=M40 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 1220 1230 0 1 {name=l39D lab=rstb}
C {lab_pin.sym} 1180 1200 0 0 {name=l39G lab=r1}
C {lab_pin.sym} 1220 1170 0 1 {name=l39S lab=vdd}
C {lab_pin.sym} 1220 1200 0 1 {name=l39B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=M41 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 1620 1170 0 1 {name=l40D lab=rst}
C {lab_pin.sym} 1580 1200 0 0 {name=l40G lab=rstb}
C {lab_pin.sym} 1620 1230 0 1 {name=l40S lab=vss}
C {lab_pin.sym} 1620 1200 0 1 {name=l40B lab=vss}
T {drives the amplifier shorts} 1660 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=M42 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 2020 1230 0 1 {name=l41D lab=rst}
C {lab_pin.sym} 1980 1200 0 0 {name=l41G lab=rstb}
C {lab_pin.sym} 2020 1170 0 1 {name=l41S lab=vdd}
C {lab_pin.sym} 2020 1200 0 1 {name=l41B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=M43 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 20 1370 0 1 {name=l42D lab=amp}
C {lab_pin.sym} -20 1400 0 0 {name=l42G lab=r}
C {lab_pin.sym} 20 1430 0 1 {name=l42S lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l42B lab=vss}
T {NOR: amplification starts on the late edge, ends on the early one} 60 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=M44 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 420 1370 0 1 {name=l43D lab=amp}
C {lab_pin.sym} 380 1400 0 0 {name=l43G lab=r1}
C {lab_pin.sym} 420 1430 0 1 {name=l43S lab=vss}
C {lab_pin.sym} 420 1400 0 1 {name=l43B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1400 0 0 {name=M45 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 820 1430 0 1 {name=l44D lab=amp}
C {lab_pin.sym} 780 1400 0 0 {name=l44G lab=r}
C {lab_pin.sym} 820 1370 0 1 {name=l44S lab=x3}
C {lab_pin.sym} 820 1400 0 1 {name=l44B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1400 0 0 {name=M46 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 1220 1430 0 1 {name=l45D lab=x3}
C {lab_pin.sym} 1180 1400 0 0 {name=l45G lab=r1}
C {lab_pin.sym} 1220 1370 0 1 {name=l45S lab=vdd}
C {lab_pin.sym} 1220 1400 0 1 {name=l45B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1400 0 0 {name=M47 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 1620 1370 0 1 {name=l46D lab=ampb}
C {lab_pin.sym} 1580 1400 0 0 {name=l46G lab=amp}
C {lab_pin.sym} 1620 1430 0 1 {name=l46S lab=vss}
C {lab_pin.sym} 1620 1400 0 1 {name=l46B lab=vss}
T {drives the Cf switches} 1660 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1400 0 0 {name=M48 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 2020 1430 0 1 {name=l47D lab=ampb}
C {lab_pin.sym} 1980 1400 0 0 {name=l47G lab=amp}
C {lab_pin.sym} 2020 1370 0 1 {name=l47S lab=vdd}
C {lab_pin.sym} 2020 1400 0 1 {name=l47B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M49 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {lab_pin.sym} 20 1570 0 1 {name=l48D lab=tb}
C {lab_pin.sym} -20 1600 0 0 {name=l48G lab=trk2}
C {lab_pin.sym} 20 1630 0 1 {name=l48S lab=vss}
C {lab_pin.sym} 20 1600 0 1 {name=l48B lab=vss}
T {input buffer} 60 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1600 0 0 {name=M50 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452}
C {lab_pin.sym} 420 1630 0 1 {name=l49D lab=tb}
C {lab_pin.sym} 380 1600 0 0 {name=l49G lab=trk2}
C {lab_pin.sym} 420 1570 0 1 {name=l49S lab=vdd}
C {lab_pin.sym} 420 1600 0 1 {name=l49B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1600 0 0 {name=M51 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452}
C {lab_pin.sym} 820 1570 0 1 {name=l50D lab=t}
C {lab_pin.sym} 780 1600 0 0 {name=l50G lab=tb}
C {lab_pin.sym} 820 1630 0 1 {name=l50S lab=vss}
C {lab_pin.sym} 820 1600 0 1 {name=l50B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1600 0 0 {name=M52 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726}
C {lab_pin.sym} 1220 1630 0 1 {name=l51D lab=t}
C {lab_pin.sym} 1180 1600 0 0 {name=l51G lab=tb}
C {lab_pin.sym} 1220 1570 0 1 {name=l51S lab=vdd}
C {lab_pin.sym} 1220 1600 0 1 {name=l51B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1600 0 0 {name=M53 L=0.6 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {lab_pin.sym} 1620 1570 0 1 {name=l52D lab=td}
C {lab_pin.sym} 1580 1600 0 0 {name=l52G lab=t}
C {lab_pin.sym} 1620 1630 0 1 {name=l52S lab=vss}
C {lab_pin.sym} 1620 1600 0 1 {name=l52B lab=vss}
T {delay step, long channel} 1660 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1600 0 0 {name=M54 L=0.6 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452}
C {lab_pin.sym} 2020 1630 0 1 {name=l53D lab=td}
C {lab_pin.sym} 1980 1600 0 0 {name=l53G lab=t}
C {lab_pin.sym} 2020 1570 0 1 {name=l53S lab=vdd}
C {lab_pin.sym} 2020 1600 0 1 {name=l53B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=M55 L=0.6 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {lab_pin.sym} 20 1770 0 1 {name=l54D lab=t1}
C {lab_pin.sym} -20 1800 0 0 {name=l54G lab=td}
C {lab_pin.sym} 20 1830 0 1 {name=l54S lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l54B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=M56 L=0.6 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452}
C {lab_pin.sym} 420 1830 0 1 {name=l55D lab=t1}
C {lab_pin.sym} 380 1800 0 0 {name=l55G lab=td}
C {lab_pin.sym} 420 1770 0 1 {name=l55S lab=vdd}
C {lab_pin.sym} 420 1800 0 1 {name=l55B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=M57 L=0.6 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {lab_pin.sym} 820 1770 0 1 {name=l56D lab=t1d}
C {lab_pin.sym} 780 1800 0 0 {name=l56G lab=t1}
C {lab_pin.sym} 820 1830 0 1 {name=l56S lab=vss}
C {lab_pin.sym} 820 1800 0 1 {name=l56B lab=vss}
T {next delay step} 860 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1800 0 0 {name=M58 L=0.6 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452}
C {lab_pin.sym} 1220 1830 0 1 {name=l57D lab=t1d}
C {lab_pin.sym} 1180 1800 0 0 {name=l57G lab=t1}
C {lab_pin.sym} 1220 1770 0 1 {name=l57S lab=vdd}
C {lab_pin.sym} 1220 1800 0 1 {name=l57B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1800 0 0 {name=M59 L=0.6 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {lab_pin.sym} 1620 1770 0 1 {name=l58D lab=t2}
C {lab_pin.sym} 1580 1800 0 0 {name=l58G lab=t1d}
C {lab_pin.sym} 1620 1830 0 1 {name=l58S lab=vss}
C {lab_pin.sym} 1620 1800 0 1 {name=l58B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1800 0 0 {name=M60 L=0.6 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452}
C {lab_pin.sym} 2020 1830 0 1 {name=l59D lab=t2}
C {lab_pin.sym} 1980 1800 0 0 {name=l59G lab=t1d}
C {lab_pin.sym} 2020 1770 0 1 {name=l59S lab=vdd}
C {lab_pin.sym} 2020 1800 0 1 {name=l59B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=M61 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 20 1970 0 1 {name=l60D lab=top2b}
C {lab_pin.sym} -20 2000 0 0 {name=l60G lab=t}
C {lab_pin.sym} 20 2030 0 1 {name=l60S lab=x4}
C {lab_pin.sym} 20 2000 0 1 {name=l60B lab=vss}
T {NAND: the top plate follows the early edge down} 60 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2000 0 0 {name=M62 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 420 1970 0 1 {name=l61D lab=x4}
C {lab_pin.sym} 380 2000 0 0 {name=l61G lab=t1}
C {lab_pin.sym} 420 2030 0 1 {name=l61S lab=vss}
C {lab_pin.sym} 420 2000 0 1 {name=l61B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 2000 0 0 {name=M63 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 820 2030 0 1 {name=l62D lab=top2b}
C {lab_pin.sym} 780 2000 0 0 {name=l62G lab=t}
C {lab_pin.sym} 820 1970 0 1 {name=l62S lab=vdd}
C {lab_pin.sym} 820 2000 0 1 {name=l62B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2000 0 0 {name=M64 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 1220 2030 0 1 {name=l63D lab=top2b}
C {lab_pin.sym} 1180 2000 0 0 {name=l63G lab=t1}
C {lab_pin.sym} 1220 1970 0 1 {name=l63S lab=vdd}
C {lab_pin.sym} 1220 2000 0 1 {name=l63B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2000 0 0 {name=M65 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 1620 1970 0 1 {name=l64D lab=top2}
C {lab_pin.sym} 1580 2000 0 0 {name=l64G lab=top2b}
C {lab_pin.sym} 1620 2030 0 1 {name=l64S lab=vss}
C {lab_pin.sym} 1620 2000 0 1 {name=l64B lab=vss}
T {drives two top-plate gates} 1660 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2000 0 0 {name=M66 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 2020 2030 0 1 {name=l65D lab=top2}
C {lab_pin.sym} 1980 2000 0 0 {name=l65G lab=top2b}
C {lab_pin.sym} 2020 1970 0 1 {name=l65S lab=vdd}
C {lab_pin.sym} 2020 2000 0 1 {name=l65B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=M67 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452}
C {lab_pin.sym} 20 2170 0 1 {name=l66D lab=g1}
C {lab_pin.sym} -20 2200 0 0 {name=l66G lab=t1}
C {lab_pin.sym} 20 2230 0 1 {name=l66S lab=vss}
C {lab_pin.sym} 20 2200 0 1 {name=l66B lab=vss}
T {taper toward fourteen PMOS gates} 60 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2200 0 0 {name=M68 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726}
C {lab_pin.sym} 420 2230 0 1 {name=l67D lab=g1}
C {lab_pin.sym} 380 2200 0 0 {name=l67G lab=t1}
C {lab_pin.sym} 420 2170 0 1 {name=l67S lab=vdd}
C {lab_pin.sym} 420 2200 0 1 {name=l67B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 2200 0 0 {name=M77 L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116}
C {lab_pin.sym} 820 2170 0 1 {name=l68D lab=g2}
C {lab_pin.sym} 780 2200 0 0 {name=l68G lab=g1}
C {lab_pin.sym} 820 2230 0 1 {name=l68S lab=vss}
C {lab_pin.sym} 820 2200 0 1 {name=l68B lab=vss}
T {taper, three times a stage} 860 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2200 0 0 {name=M78 L=0.15 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058}
C {lab_pin.sym} 1220 2230 0 1 {name=l69D lab=g2}
C {lab_pin.sym} 1180 2200 0 0 {name=l69G lab=g1}
C {lab_pin.sym} 1220 2170 0 1 {name=l69S lab=vdd}
C {lab_pin.sym} 1220 2200 0 1 {name=l69B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2200 0 0 {name=M79 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625}
C {lab_pin.sym} 1620 2170 0 1 {name=l70D lab=tg2b}
C {lab_pin.sym} 1580 2200 0 0 {name=l70G lab=g2}
C {lab_pin.sym} 1620 2230 0 1 {name=l70S lab=vss}
C {lab_pin.sym} 1620 2200 0 1 {name=l70B lab=vss}
T {180 fF of PMOS gates in under 200 ps} 1660 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2200 0 0 {name=M80 L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812}
C {lab_pin.sym} 2020 2230 0 1 {name=l71D lab=tg2b}
C {lab_pin.sym} 1980 2200 0 0 {name=l71G lab=g2}
C {lab_pin.sym} 2020 2170 0 1 {name=l71S lab=vdd}
C {lab_pin.sym} 2020 2200 0 1 {name=l71B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=M69 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 20 2370 0 1 {name=l72D lab=tg2}
C {lab_pin.sym} -20 2400 0 0 {name=l72G lab=tg2b}
C {lab_pin.sym} 20 2430 0 1 {name=l72S lab=vss}
C {lab_pin.sym} 20 2400 0 1 {name=l72B lab=vss}
T {fourteen NMOS gates, 40 fF} 60 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2400 0 0 {name=M70 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 420 2430 0 1 {name=l73D lab=tg2}
C {lab_pin.sym} 380 2400 0 0 {name=l73G lab=tg2b}
C {lab_pin.sym} 420 2370 0 1 {name=l73S lab=vdd}
C {lab_pin.sym} 420 2400 0 1 {name=l73B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 2400 0 0 {name=M71 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {lab_pin.sym} 820 2370 0 1 {name=l74D lab=t2o}
C {lab_pin.sym} 780 2400 0 0 {name=l74G lab=t}
C {lab_pin.sym} 820 2430 0 1 {name=l74S lab=vss}
C {lab_pin.sym} 820 2400 0 1 {name=l74B lab=vss}
T {NOR: the DAC waits for the late edge} 860 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2400 0 0 {name=M72 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {lab_pin.sym} 1220 2370 0 1 {name=l75D lab=t2o}
C {lab_pin.sym} 1180 2400 0 0 {name=l75G lab=t2}
C {lab_pin.sym} 1220 2430 0 1 {name=l75S lab=vss}
C {lab_pin.sym} 1220 2400 0 1 {name=l75B lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2400 0 0 {name=M73 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726}
C {lab_pin.sym} 1620 2430 0 1 {name=l76D lab=t2o}
C {lab_pin.sym} 1580 2400 0 0 {name=l76G lab=t}
C {lab_pin.sym} 1620 2370 0 1 {name=l76S lab=t2s}
C {lab_pin.sym} 1620 2400 0 1 {name=l76B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2400 0 0 {name=M74 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726}
C {lab_pin.sym} 2020 2430 0 1 {name=l77D lab=t2s}
C {lab_pin.sym} 1980 2400 0 0 {name=l77G lab=t2}
C {lab_pin.sym} 2020 2370 0 1 {name=l77S lab=vdd}
C {lab_pin.sym} 2020 2400 0 1 {name=l77B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=M75 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 20 2570 0 1 {name=l78D lab=trkd2}
C {lab_pin.sym} -20 2600 0 0 {name=l78G lab=t2o}
C {lab_pin.sym} 20 2630 0 1 {name=l78S lab=vss}
C {lab_pin.sym} 20 2600 0 1 {name=l78B lab=vss}
T {drives six NOR gates and the dummy} 60 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2600 0 0 {name=M76 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 420 2630 0 1 {name=l79D lab=trkd2}
C {lab_pin.sym} 380 2600 0 0 {name=l79G lab=t2o}
C {lab_pin.sym} 420 2570 0 1 {name=l79S lab=vdd}
C {lab_pin.sym} 420 2600 0 1 {name=l79B lab=vdd}
C {capa.sym} 800 2600 0 0 {name=Cw1 m=1 value=4f}
C {lab_pin.sym} 800 2570 0 1 {name=l80p lab=top1}
C {lab_pin.sym} 800 2630 0 1 {name=l80m lab=vss}
T {to both stage-1 top-plate gates} 860 2640 0 0 0.2 0.2 {}
C {capa.sym} 1200 2600 0 0 {name=Cw2 m=1 value=4f}
C {lab_pin.sym} 1200 2570 0 1 {name=l81p lab=top1b}
C {lab_pin.sym} 1200 2630 0 1 {name=l81m lab=vss}
T {same} 1260 2640 0 0 0.2 0.2 {}
C {capa.sym} 1600 2600 0 0 {name=Cw3 m=1 value=6f}
C {lab_pin.sym} 1600 2570 0 1 {name=l82p lab=smp1}
C {lab_pin.sym} 1600 2630 0 1 {name=l82m lab=vss}
T {to both bootstraps} 1660 2640 0 0 0.2 0.2 {}
C {capa.sym} 2000 2600 0 0 {name=Cw4 m=1 value=6f}
C {lab_pin.sym} 2000 2570 0 1 {name=l83p lab=smp1b}
C {lab_pin.sym} 2000 2630 0 1 {name=l83m lab=vss}
T {same} 2060 2640 0 0 0.2 0.2 {}
C {capa.sym} 0 2800 0 0 {name=Cw5 m=1 value=6f}
C {lab_pin.sym} 0 2770 0 1 {name=l84p lab=trkd1}
C {lab_pin.sym} 0 2830 0 1 {name=l84m lab=vss}
T {along the stage-1 switch bank} 60 2840 0 0 0.2 0.2 {}
C {capa.sym} 400 2800 0 0 {name=Cw6 m=1 value=5f}
C {lab_pin.sym} 400 2770 0 1 {name=l85p lab=rst}
C {lab_pin.sym} 400 2830 0 1 {name=l85m lab=vss}
T {into the amplifier} 460 2840 0 0 0.2 0.2 {}
C {capa.sym} 800 2800 0 0 {name=Cw7 m=1 value=5f}
C {lab_pin.sym} 800 2770 0 1 {name=l86p lab=rstb}
C {lab_pin.sym} 800 2830 0 1 {name=l86m lab=vss}
T {same} 860 2840 0 0 0.2 0.2 {}
C {capa.sym} 1200 2800 0 0 {name=Cw8 m=1 value=5f}
C {lab_pin.sym} 1200 2770 0 1 {name=l87p lab=amp}
C {lab_pin.sym} 1200 2830 0 1 {name=l87m lab=vss}
T {same} 1260 2840 0 0 0.2 0.2 {}
C {capa.sym} 1600 2800 0 0 {name=Cw9 m=1 value=5f}
C {lab_pin.sym} 1600 2770 0 1 {name=l88p lab=ampb}
C {lab_pin.sym} 1600 2830 0 1 {name=l88m lab=vss}
T {same} 1660 2840 0 0 0.2 0.2 {}
C {capa.sym} 2000 2800 0 0 {name=Cw10 m=1 value=4f}
C {lab_pin.sym} 2000 2770 0 1 {name=l89p lab=top2}
C {lab_pin.sym} 2000 2830 0 1 {name=l89m lab=vss}
T {to both stage-2 top-plate gates} 2060 2840 0 0 0.2 0.2 {}
C {capa.sym} 0 3000 0 0 {name=Cw11 m=1 value=4f}
C {lab_pin.sym} 0 2970 0 1 {name=l90p lab=top2b}
C {lab_pin.sym} 0 3030 0 1 {name=l90m lab=vss}
T {same} 60 3040 0 0 0.2 0.2 {}
C {capa.sym} 400 3000 0 0 {name=Cw12 m=1 value=10f}
C {lab_pin.sym} 400 2970 0 1 {name=l91p lab=tg2}
C {lab_pin.sym} 400 3030 0 1 {name=l91m lab=vss}
T {along fourteen transmission gates} 460 3040 0 0 0.2 0.2 {}
C {capa.sym} 800 3000 0 0 {name=Cw13 m=1 value=10f}
C {lab_pin.sym} 800 2970 0 1 {name=l92p lab=tg2b}
C {lab_pin.sym} 800 3030 0 1 {name=l92m lab=vss}
T {same} 860 3040 0 0 0.2 0.2 {}
C {capa.sym} 1200 3000 0 0 {name=Cw14 m=1 value=8f}
C {lab_pin.sym} 1200 2970 0 1 {name=l93p lab=trkd2}
C {lab_pin.sym} 1200 3030 0 1 {name=l93m lab=vss}
T {along the stage-2 switch bank} 1260 3040 0 0 0.2 0.2 {}
C {capa.sym} 1600 3000 0 0 {name=Cw15 m=1 value=2f}
C {lab_pin.sym} 1600 2970 0 1 {name=l94p lab=ad}
C {lab_pin.sym} 1600 3030 0 1 {name=l94m lab=vss}
T {delay nodes} 1660 3040 0 0 0.2 0.2 {}
C {capa.sym} 2000 3000 0 0 {name=Cw16 m=1 value=2f}
C {lab_pin.sym} 2000 2970 0 1 {name=l95p lab=a1}
C {lab_pin.sym} 2000 3030 0 1 {name=l95m lab=vss}
C {capa.sym} 0 3200 0 0 {name=Cw17 m=1 value=2f}
C {lab_pin.sym} 0 3170 0 1 {name=l96p lab=a1d}
C {lab_pin.sym} 0 3230 0 1 {name=l96m lab=vss}
C {capa.sym} 400 3200 0 0 {name=Cw18 m=1 value=2f}
C {lab_pin.sym} 400 3170 0 1 {name=l97p lab=a2}
C {lab_pin.sym} 400 3230 0 1 {name=l97m lab=vss}
C {capa.sym} 800 3200 0 0 {name=Cw19 m=1 value=2f}
C {lab_pin.sym} 800 3170 0 1 {name=l98p lab=rd}
C {lab_pin.sym} 800 3230 0 1 {name=l98m lab=vss}
C {capa.sym} 1200 3200 0 0 {name=Cw20 m=1 value=2f}
C {lab_pin.sym} 1200 3170 0 1 {name=l99p lab=r1}
C {lab_pin.sym} 1200 3230 0 1 {name=l99m lab=vss}
C {capa.sym} 1600 3200 0 0 {name=Cw21 m=1 value=2f}
C {lab_pin.sym} 1600 3170 0 1 {name=l100p lab=td}
C {lab_pin.sym} 1600 3230 0 1 {name=l100m lab=vss}
C {capa.sym} 2000 3200 0 0 {name=Cw22 m=1 value=2f}
C {lab_pin.sym} 2000 3170 0 1 {name=l101p lab=t1}
C {lab_pin.sym} 2000 3230 0 1 {name=l101m lab=vss}
C {capa.sym} 0 3400 0 0 {name=Cw23 m=1 value=2f}
C {lab_pin.sym} 0 3370 0 1 {name=l102p lab=t1d}
C {lab_pin.sym} 0 3430 0 1 {name=l102m lab=vss}
C {capa.sym} 400 3400 0 0 {name=Cw24 m=1 value=2f}
C {lab_pin.sym} 400 3370 0 1 {name=l103p lab=t2}
C {lab_pin.sym} 400 3430 0 1 {name=l103m lab=vss}
