v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/schgen.py from resamp.cir; edit that file, not this one.} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=inp}
C {iopin.sym} -300 40 0 0 {name=p1 lab=inn}
C {opin.sym} -300 80 0 0 {name=p2 lab=outp}
C {opin.sym} -300 120 0 0 {name=p3 lab=outn}
C {ipin.sym} -300 160 0 0 {name=p4 lab=vcm}
C {ipin.sym} -300 200 0 0 {name=p5 lab=rst}
C {ipin.sym} -300 240 0 0 {name=p6 lab=rstb}
C {ipin.sym} -300 280 0 0 {name=p7 lab=amp}
C {ipin.sym} -300 320 0 0 {name=p8 lab=ampb}
C {ipin.sym} -300 360 0 0 {name=p9 lab=ibias}
C {iopin.sym} -300 400 0 0 {name=p10 lab=vdd}
C {iopin.sym} -300 440 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB1 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625}
C {lab_pin.sym} 20 -30 0 1 {name=l0D lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l0G lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l0S lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l0B lab=vss}
T {diode for the 10 uA reference, 2.5 uA per square like every NMOS mirror below} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MB2 L=1.5 W=24 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.01208 nrs=0.01208}
C {lab_pin.sym} 420 30 0 1 {name=l1D lab=pb}
C {lab_pin.sym} 380 0 0 0 {name=l1G lab=pb}
C {lab_pin.sym} 420 -30 0 1 {name=l1S lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l1B lab=vdd}
T {load reference, 20 uA from the replica pair, fingers as in the loads} 460 40 0 0 0.2 0.2 {}
C {capa.sym} 800 0 0 0 {name=Cw1 m=1 value=3f}
C {lab_pin.sym} 800 -30 0 1 {name=l2p lab=pb}
C {lab_pin.sym} 800 30 0 1 {name=l2m lab=vss}
T {wire estimate} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MT L=2 W=80 nf=10 mult=1 model=nfet_01v8 spiceprefix=X ad=11.6 as=13.92 pd=82.9 ps=99.48 nrd=0.003625 nrs=0.003625}
C {lab_pin.sym} 1220 -30 0 1 {name=l3D lab=tail}
C {lab_pin.sym} 1180 0 0 0 {name=l3G lab=ibias}
C {lab_pin.sym} 1220 30 0 1 {name=l3S lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l3B lab=vss}
T {100 uA tail, 0.11 V saturation voltage at ss_cold under an lvt pair} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=M1 L=0.75 W=32 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0.009062 nrs=0.009062}
C {lab_pin.sym} 1620 -30 0 1 {name=l4D lab=gn}
C {lab_pin.sym} 1580 0 0 0 {name=l4G lab=inp}
C {lab_pin.sym} 1620 30 0 1 {name=l4S lab=tail}
C {lab_pin.sym} 1620 0 0 1 {name=l4B lab=vss}
T {24 um2 for 1.1 mV offset sigma, weak inversion for gm and tail headroom} 1660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=M2 L=0.75 W=32 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0.009062 nrs=0.009062}
C {lab_pin.sym} 2020 -30 0 1 {name=l5D lab=gp}
C {lab_pin.sym} 1980 0 0 0 {name=l5G lab=inn}
C {lab_pin.sym} 2020 30 0 1 {name=l5S lab=tail}
C {lab_pin.sym} 2020 0 0 1 {name=l5B lab=vss}
T {matched to M1} 2060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M1R L=0.75 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625}
C {lab_pin.sym} 20 170 0 1 {name=l6D lab=pb}
C {lab_pin.sym} -20 200 0 0 {name=l6G lab=inp}
C {lab_pin.sym} 20 230 0 1 {name=l6S lab=tail}
C {lab_pin.sym} 20 200 0 1 {name=l6B lab=vss}
T {replica, a quarter of M1, 6 um2 so its mismatch stays inside the CMFB range} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=M2R L=0.75 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625}
C {lab_pin.sym} 420 170 0 1 {name=l7D lab=pb}
C {lab_pin.sym} 380 200 0 0 {name=l7G lab=inn}
C {lab_pin.sym} 420 230 0 1 {name=l7S lab=tail}
C {lab_pin.sym} 420 200 0 1 {name=l7B lab=vss}
T {matched to M1R} 460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 200 0 0 {name=M3 L=1.5 W=36 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=5.22 as=6.96 pd=37.74 ps=50.32 nrd=0.008056 nrs=0.008056}
C {lab_pin.sym} 820 230 0 1 {name=l8D lab=gn}
C {lab_pin.sym} 780 200 0 0 {name=l8G lab=pb}
C {lab_pin.sym} 820 170 0 1 {name=l8S lab=vdd}
C {lab_pin.sym} 820 200 0 1 {name=l8B lab=vdd}
T {fixed load, 30 of the 40 uA, long for gain but short enough to keep the pb pole above 10 MHz} 860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 200 0 0 {name=M4 L=1.5 W=36 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=5.22 as=6.96 pd=37.74 ps=50.32 nrd=0.008056 nrs=0.008056}
C {lab_pin.sym} 1220 230 0 1 {name=l9D lab=gp}
C {lab_pin.sym} 1180 200 0 0 {name=l9G lab=pb}
C {lab_pin.sym} 1220 170 0 1 {name=l9S lab=vdd}
C {lab_pin.sym} 1220 200 0 1 {name=l9B lab=vdd}
T {matched to M3} 1260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 200 0 0 {name=M5 L=0.75 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833}
C {lab_pin.sym} 1620 230 0 1 {name=l10D lab=gn}
C {lab_pin.sym} 1580 200 0 0 {name=l10G lab=cmfb}
C {lab_pin.sym} 1620 170 0 1 {name=l10S lab=vdd}
C {lab_pin.sym} 1620 200 0 1 {name=l10B lab=vdd}
T {common-mode control, 10 uA nominal and 0 to 20 uA, short to keep the cmfb pole above 100 MHz} 1660 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 200 0 0 {name=M6 L=0.75 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833}
C {lab_pin.sym} 2020 230 0 1 {name=l11D lab=gp}
C {lab_pin.sym} 1980 200 0 0 {name=l11G lab=cmfb}
C {lab_pin.sym} 2020 170 0 1 {name=l11S lab=vdd}
C {lab_pin.sym} 2020 200 0 1 {name=l11B lab=vdd}
T {matched to M5} 2060 240 0 0 0.2 0.2 {}
C {capa.sym} 0 400 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 0 370 0 1 {name=l12p lab=tail}
C {lab_pin.sym} 0 430 0 1 {name=l12m lab=vss}
T {wire estimate} 60 440 0 0 0.2 0.2 {}
C {capa.sym} 400 400 0 0 {name=Cw3 m=1 value=5f}
C {lab_pin.sym} 400 370 0 1 {name=l13p lab=gn}
C {lab_pin.sym} 400 430 0 1 {name=l13m lab=vss}
T {wire estimate} 460 440 0 0 0.2 0.2 {}
C {capa.sym} 800 400 0 0 {name=Cw4 m=1 value=5f}
C {lab_pin.sym} 800 370 0 1 {name=l14p lab=gp}
C {lab_pin.sym} 800 430 0 1 {name=l14m lab=vss}
T {wire estimate} 860 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 400 0 0 {name=M7 L=1 W=80 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=11.6 as=13.05 pd=84.64 ps=95.22 nrd=0.003625 nrs=0.003625}
C {lab_pin.sym} 1220 430 0 1 {name=l15D lab=outn}
C {lab_pin.sym} 1180 400 0 0 {name=l15G lab=gn}
C {lab_pin.sym} 1220 370 0 1 {name=l15S lab=vdd}
C {lab_pin.sym} 1220 400 0 1 {name=l15B lab=vdd}
T {110 uA driver, L=1 for second-stage gain} 1260 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 400 0 0 {name=M8 L=1 W=80 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=11.6 as=13.05 pd=84.64 ps=95.22 nrd=0.003625 nrs=0.003625}
C {lab_pin.sym} 1620 430 0 1 {name=l16D lab=outp}
C {lab_pin.sym} 1580 400 0 0 {name=l16G lab=gp}
C {lab_pin.sym} 1620 370 0 1 {name=l16S lab=vdd}
C {lab_pin.sym} 1620 400 0 1 {name=l16B lab=vdd}
T {matched to M7} 1660 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=M9 L=2 W=88 nf=11 mult=1 model=nfet_01v8 spiceprefix=X ad=13.92 as=13.92 pd=99.48 ps=99.48 nrd=0.003295 nrs=0.003295}
C {lab_pin.sym} 2020 370 0 1 {name=l17D lab=outn}
C {lab_pin.sym} 1980 400 0 0 {name=l17G lab=ibias}
C {lab_pin.sym} 2020 430 0 1 {name=l17S lab=vss}
C {lab_pin.sym} 2020 400 0 1 {name=l17B lab=vss}
T {110 uA sink, L=2 for output resistance down to 0.4 V} 2060 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M10 L=2 W=88 nf=11 mult=1 model=nfet_01v8 spiceprefix=X ad=13.92 as=13.92 pd=99.48 ps=99.48 nrd=0.003295 nrs=0.003295}
C {lab_pin.sym} 20 570 0 1 {name=l18D lab=outp}
C {lab_pin.sym} -20 600 0 0 {name=l18G lab=ibias}
C {lab_pin.sym} 20 630 0 1 {name=l18S lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l18B lab=vss}
T {matched to M9} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 600 0 0 {name=RZ1 W=1.41 L=8 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 1 {name=l19P lab=gn}
C {lab_pin.sym} 400 630 0 1 {name=l19M lab=zn}
C {lab_pin.sym} 380 600 0 0 {name=l19B lab=vss}
T {1.8 kOhm, above 1/gm of M7, puts the Miller zero in the left half plane} 460 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 600 0 0 {name=RZ2 W=1.41 L=8 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l20P lab=gp}
C {lab_pin.sym} 800 630 0 1 {name=l20M lab=zp}
C {lab_pin.sym} 780 600 0 0 {name=l20B lab=vss}
T {matched to RZ1} 860 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=CC1 model=cap_mim_m3_1 W=12.2 L=12.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 1 {name=l21c0 lab=zn}
C {lab_pin.sym} 1200 630 0 1 {name=l21c1 lab=outn}
T {0.3 pF Miller capacitor for 27 MHz loop crossover at tt} 1260 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 600 0 0 {name=CC2 model=cap_mim_m3_1 W=12.2 L=12.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 1 {name=l22c0 lab=zp}
C {lab_pin.sym} 1600 630 0 1 {name=l22c1 lab=outp}
T {matched to CC1} 1660 640 0 0 0.2 0.2 {}
C {capa.sym} 2000 600 0 0 {name=Cw5 m=1 value=2f}
C {lab_pin.sym} 2000 570 0 1 {name=l23p lab=zn}
C {lab_pin.sym} 2000 630 0 1 {name=l23m lab=vss}
T {wire estimate} 2060 640 0 0 0.2 0.2 {}
C {capa.sym} 0 800 0 0 {name=Cw6 m=1 value=2f}
C {lab_pin.sym} 0 770 0 1 {name=l24p lab=zp}
C {lab_pin.sym} 0 830 0 1 {name=l24m lab=vss}
T {wire estimate} 60 840 0 0 0.2 0.2 {}
C {capa.sym} 400 800 0 0 {name=Cw7 m=1 value=10f}
C {lab_pin.sym} 400 770 0 1 {name=l25p lab=outp}
C {lab_pin.sym} 400 830 0 1 {name=l25m lab=vss}
T {wire estimate} 460 840 0 0 0.2 0.2 {}
C {capa.sym} 800 800 0 0 {name=Cw8 m=1 value=10f}
C {lab_pin.sym} 800 770 0 1 {name=l26p lab=outn}
C {lab_pin.sym} 800 830 0 1 {name=l26m lab=vss}
T {wire estimate} 860 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 800 0 0 {name=MC1 L=0.5 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625}
C {lab_pin.sym} 1220 770 0 1 {name=l27D lab=cmfb}
C {lab_pin.sym} 1180 800 0 0 {name=l27G lab=sense}
C {lab_pin.sym} 1220 830 0 1 {name=l27S lab=cs1}
C {lab_pin.sym} 1220 800 0 1 {name=l27B lab=vss}
T {sense side, weak inversion for headroom over its tail} 1260 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 800 0 0 {name=MC2 L=0.5 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625}
C {lab_pin.sym} 1620 770 0 1 {name=l28D lab=cmo}
C {lab_pin.sym} 1580 800 0 0 {name=l28G lab=vcm}
C {lab_pin.sym} 1620 830 0 1 {name=l28S lab=cs2}
C {lab_pin.sym} 1620 800 0 1 {name=l28B lab=vss}
T {reference side} 1660 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 800 0 0 {name=RC1 W=0.35 L=13 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 2000 770 0 1 {name=l29P lab=cs1}
C {lab_pin.sym} 2000 830 0 1 {name=l29M lab=cs2}
C {lab_pin.sym} 1980 800 0 0 {name=l29B lab=vss}
T {12 kOhm degeneration, about 45 uS from sense to control current} 2060 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=MC3 L=0.75 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833}
C {lab_pin.sym} 20 1030 0 1 {name=l30D lab=cmfb}
C {lab_pin.sym} -20 1000 0 0 {name=l30G lab=cmfb}
C {lab_pin.sym} 20 970 0 1 {name=l30S lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=l30B lab=vdd}
T {diode, 1:1 into M5 and M6} 60 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1000 0 0 {name=MC4 L=0.75 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833}
C {lab_pin.sym} 420 1030 0 1 {name=l31D lab=cmo}
C {lab_pin.sym} 380 1000 0 0 {name=l31G lab=cmo}
C {lab_pin.sym} 420 970 0 1 {name=l31S lab=vdd}
C {lab_pin.sym} 420 1000 0 1 {name=l31B lab=vdd}
T {diode, keeps MC2 at the same drain voltage} 460 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MCT1 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625}
C {lab_pin.sym} 820 970 0 1 {name=l32D lab=cs1}
C {lab_pin.sym} 780 1000 0 0 {name=l32G lab=ibias}
C {lab_pin.sym} 820 1030 0 1 {name=l32S lab=vss}
C {lab_pin.sym} 820 1000 0 1 {name=l32B lab=vss}
T {10 uA half tail} 860 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MCT2 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625}
C {lab_pin.sym} 1220 970 0 1 {name=l33D lab=cs2}
C {lab_pin.sym} 1180 1000 0 0 {name=l33G lab=ibias}
C {lab_pin.sym} 1220 1030 0 1 {name=l33S lab=vss}
C {lab_pin.sym} 1220 1000 0 1 {name=l33B lab=vss}
T {10 uA half tail} 1260 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1000 0 0 {name=RS1 W=0.35 L=540 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 1600 970 0 1 {name=l34P lab=sp}
C {lab_pin.sym} 1600 1030 0 1 {name=l34M lab=sense}
C {lab_pin.sym} 1580 1000 0 0 {name=l34B lab=vss}
T {500 kOhm sense, ten times the output resistance} 1660 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1000 0 0 {name=RS2 W=0.35 L=540 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 2000 970 0 1 {name=l35P lab=sn}
C {lab_pin.sym} 2000 1030 0 1 {name=l35M lab=sense}
C {lab_pin.sym} 1980 1000 0 0 {name=l35B lab=vss}
T {matched to RS1} 2060 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CS1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l36c0 lab=sp}
C {lab_pin.sym} 0 1230 0 1 {name=l36c1 lab=sense}
T {53 fF bypass, the sense divider is capacitive above 6 MHz} 60 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1200 0 0 {name=CS2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1170 0 1 {name=l37c0 lab=sn}
C {lab_pin.sym} 400 1230 0 1 {name=l37c1 lab=sense}
T {matched to CS1} 460 1240 0 0 0.2 0.2 {}
C {capa.sym} 800 1200 0 0 {name=Cw9 m=1 value=3f}
C {lab_pin.sym} 800 1170 0 1 {name=l38p lab=sense}
C {lab_pin.sym} 800 1230 0 1 {name=l38m lab=vss}
T {wire estimate} 860 1240 0 0 0.2 0.2 {}
C {capa.sym} 1200 1200 0 0 {name=Cw10 m=1 value=3f}
C {lab_pin.sym} 1200 1170 0 1 {name=l39p lab=cmfb}
C {lab_pin.sym} 1200 1230 0 1 {name=l39m lab=vss}
T {wire estimate} 1260 1240 0 0 0.2 0.2 {}
C {capa.sym} 1600 1200 0 0 {name=Cw11 m=1 value=2f}
C {lab_pin.sym} 1600 1170 0 1 {name=l40p lab=cs1}
C {lab_pin.sym} 1600 1230 0 1 {name=l40m lab=vss}
T {wire estimate} 1660 1240 0 0 0.2 0.2 {}
C {capa.sym} 2000 1200 0 0 {name=Cw12 m=1 value=2f}
C {lab_pin.sym} 2000 1170 0 1 {name=l41p lab=cs2}
C {lab_pin.sym} 2000 1230 0 1 {name=l41m lab=vss}
T {wire estimate} 2060 1240 0 0 0.2 0.2 {}
C {capa.sym} 0 1400 0 0 {name=Cw13 m=1 value=2f}
C {lab_pin.sym} 0 1370 0 1 {name=l42p lab=cmo}
C {lab_pin.sym} 0 1430 0 1 {name=l42m lab=vss}
T {wire estimate} 60 1440 0 0 0.2 0.2 {}
C {capa.sym} 400 1400 0 0 {name=Cw14 m=1 value=2f}
C {lab_pin.sym} 400 1370 0 1 {name=l43p lab=sp}
C {lab_pin.sym} 400 1430 0 1 {name=l43m lab=vss}
T {wire estimate} 460 1440 0 0 0.2 0.2 {}
C {capa.sym} 800 1400 0 0 {name=Cw15 m=1 value=2f}
C {lab_pin.sym} 800 1370 0 1 {name=l44p lab=sn}
C {lab_pin.sym} 800 1430 0 1 {name=l44m lab=vss}
T {wire estimate} 860 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1400 0 0 {name=MS1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 1220 1370 0 1 {name=l45D lab=outp}
C {lab_pin.sym} 1180 1400 0 0 {name=l45G lab=rst}
C {lab_pin.sym} 1220 1430 0 1 {name=l45S lab=sp}
C {lab_pin.sym} 1220 1400 0 1 {name=l45B lab=vss}
T {reset-phase tap} 1260 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1400 0 0 {name=MS2 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 1620 1430 0 1 {name=l46D lab=outp}
C {lab_pin.sym} 1580 1400 0 0 {name=l46G lab=rstb}
C {lab_pin.sym} 1620 1370 0 1 {name=l46S lab=sp}
C {lab_pin.sym} 1620 1400 0 1 {name=l46B lab=vdd}
T {reset-phase tap} 1660 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1400 0 0 {name=MS3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 2020 1370 0 1 {name=l47D lab=outp}
C {lab_pin.sym} 1980 1400 0 0 {name=l47G lab=amp}
C {lab_pin.sym} 2020 1430 0 1 {name=l47S lab=sp}
C {lab_pin.sym} 2020 1400 0 1 {name=l47B lab=vss}
T {amplification-phase tap} 2060 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1600 0 0 {name=MS4 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 20 1630 0 1 {name=l48D lab=outp}
C {lab_pin.sym} -20 1600 0 0 {name=l48G lab=ampb}
C {lab_pin.sym} 20 1570 0 1 {name=l48S lab=sp}
C {lab_pin.sym} 20 1600 0 1 {name=l48B lab=vdd}
T {amplification-phase tap} 60 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1600 0 0 {name=MS5 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 420 1570 0 1 {name=l49D lab=outn}
C {lab_pin.sym} 380 1600 0 0 {name=l49G lab=rst}
C {lab_pin.sym} 420 1630 0 1 {name=l49S lab=sn}
C {lab_pin.sym} 420 1600 0 1 {name=l49B lab=vss}
T {reset-phase tap} 460 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1600 0 0 {name=MS6 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 820 1630 0 1 {name=l50D lab=outn}
C {lab_pin.sym} 780 1600 0 0 {name=l50G lab=rstb}
C {lab_pin.sym} 820 1570 0 1 {name=l50S lab=sn}
C {lab_pin.sym} 820 1600 0 1 {name=l50B lab=vdd}
T {reset-phase tap} 860 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1600 0 0 {name=MS7 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 1220 1570 0 1 {name=l51D lab=outn}
C {lab_pin.sym} 1180 1600 0 0 {name=l51G lab=amp}
C {lab_pin.sym} 1220 1630 0 1 {name=l51S lab=sn}
C {lab_pin.sym} 1220 1600 0 1 {name=l51B lab=vss}
T {amplification-phase tap} 1260 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1600 0 0 {name=MS8 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 1620 1630 0 1 {name=l52D lab=outn}
C {lab_pin.sym} 1580 1600 0 0 {name=l52G lab=ampb}
C {lab_pin.sym} 1620 1570 0 1 {name=l52S lab=sn}
C {lab_pin.sym} 1620 1600 0 1 {name=l52B lab=vdd}
T {amplification-phase tap} 1660 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1600 0 0 {name=CF1 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 1570 0 1 {name=l53c0 lab=fp}
C {lab_pin.sym} 2000 1630 0 1 {name=l53c1 lab=bp}
T {Cf unit 1 of 2, top plate on the summing side} 2060 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1800 0 0 {name=CF2 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 1 {name=l54c0 lab=fp}
C {lab_pin.sym} 0 1830 0 1 {name=l54c1 lab=bp}
T {Cf unit 2 of 2} 60 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1800 0 0 {name=CF3 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1770 0 1 {name=l55c0 lab=fn}
C {lab_pin.sym} 400 1830 0 1 {name=l55c1 lab=bn}
T {Cf unit 1 of 2} 460 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1800 0 0 {name=CF4 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1770 0 1 {name=l56c0 lab=fn}
C {lab_pin.sym} 800 1830 0 1 {name=l56c1 lab=bn}
T {Cf unit 2 of 2} 860 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1800 0 0 {name=MF1 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 1220 1770 0 1 {name=l57D lab=fp}
C {lab_pin.sym} 1180 1800 0 0 {name=l57G lab=amp}
C {lab_pin.sym} 1220 1830 0 1 {name=l57S lab=inp}
C {lab_pin.sym} 1220 1800 0 1 {name=l57B lab=vss}
T {Cf to the summing node, two tgates wide for 3 kOhm at ss_cold} 1260 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1800 0 0 {name=MF2 L=0.35 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625}
C {lab_pin.sym} 1620 1830 0 1 {name=l58D lab=fp}
C {lab_pin.sym} 1580 1800 0 0 {name=l58G lab=ampb}
C {lab_pin.sym} 1620 1770 0 1 {name=l58S lab=inp}
C {lab_pin.sym} 1620 1800 0 1 {name=l58B lab=vdd}
T {Cf to the summing node} 1660 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1800 0 0 {name=MF3 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 2020 1770 0 1 {name=l59D lab=fn}
C {lab_pin.sym} 1980 1800 0 0 {name=l59G lab=amp}
C {lab_pin.sym} 2020 1830 0 1 {name=l59S lab=inn}
C {lab_pin.sym} 2020 1800 0 1 {name=l59B lab=vss}
T {Cf to the summing node} 2060 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2000 0 0 {name=MF4 L=0.35 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625}
C {lab_pin.sym} 20 2030 0 1 {name=l60D lab=fn}
C {lab_pin.sym} -20 2000 0 0 {name=l60G lab=ampb}
C {lab_pin.sym} 20 1970 0 1 {name=l60S lab=inn}
C {lab_pin.sym} 20 2000 0 1 {name=l60B lab=vdd}
T {Cf to the summing node} 60 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2000 0 0 {name=MF5 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 420 1970 0 1 {name=l61D lab=bp}
C {lab_pin.sym} 380 2000 0 0 {name=l61G lab=amp}
C {lab_pin.sym} 420 2030 0 1 {name=l61S lab=outp}
C {lab_pin.sym} 420 2000 0 1 {name=l61B lab=vss}
T {Cf to the output, two tgates wide} 460 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 2000 0 0 {name=MF6 L=0.35 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625}
C {lab_pin.sym} 820 2030 0 1 {name=l62D lab=bp}
C {lab_pin.sym} 780 2000 0 0 {name=l62G lab=ampb}
C {lab_pin.sym} 820 1970 0 1 {name=l62S lab=outp}
C {lab_pin.sym} 820 2000 0 1 {name=l62B lab=vdd}
T {Cf to the output} 860 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2000 0 0 {name=MF7 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 1220 1970 0 1 {name=l63D lab=bn}
C {lab_pin.sym} 1180 2000 0 0 {name=l63G lab=amp}
C {lab_pin.sym} 1220 2030 0 1 {name=l63S lab=outn}
C {lab_pin.sym} 1220 2000 0 1 {name=l63B lab=vss}
T {Cf to the output} 1260 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 2000 0 0 {name=MF8 L=0.35 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625}
C {lab_pin.sym} 1620 2030 0 1 {name=l64D lab=bn}
C {lab_pin.sym} 1580 2000 0 0 {name=l64G lab=ampb}
C {lab_pin.sym} 1620 1970 0 1 {name=l64S lab=outn}
C {lab_pin.sym} 1620 2000 0 1 {name=l64B lab=vdd}
T {Cf to the output} 1660 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 2000 0 0 {name=MF9 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 2020 1970 0 1 {name=l65D lab=fp}
C {lab_pin.sym} 1980 2000 0 0 {name=l65G lab=rst}
C {lab_pin.sym} 2020 2030 0 1 {name=l65S lab=vcm}
C {lab_pin.sym} 2020 2000 0 1 {name=l65B lab=vss}
T {Cf reset, small for little charge injection} 2060 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2200 0 0 {name=MF10 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 20 2230 0 1 {name=l66D lab=fp}
C {lab_pin.sym} -20 2200 0 0 {name=l66G lab=rstb}
C {lab_pin.sym} 20 2170 0 1 {name=l66S lab=vcm}
C {lab_pin.sym} 20 2200 0 1 {name=l66B lab=vdd}
T {Cf reset} 60 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2200 0 0 {name=MF11 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 420 2170 0 1 {name=l67D lab=fn}
C {lab_pin.sym} 380 2200 0 0 {name=l67G lab=rst}
C {lab_pin.sym} 420 2230 0 1 {name=l67S lab=vcm}
C {lab_pin.sym} 420 2200 0 1 {name=l67B lab=vss}
T {Cf reset} 460 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 2200 0 0 {name=MF12 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 820 2230 0 1 {name=l68D lab=fn}
C {lab_pin.sym} 780 2200 0 0 {name=l68G lab=rstb}
C {lab_pin.sym} 820 2170 0 1 {name=l68S lab=vcm}
C {lab_pin.sym} 820 2200 0 1 {name=l68B lab=vdd}
T {Cf reset} 860 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2200 0 0 {name=MF13 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 1220 2170 0 1 {name=l69D lab=bp}
C {lab_pin.sym} 1180 2200 0 0 {name=l69G lab=rst}
C {lab_pin.sym} 1220 2230 0 1 {name=l69S lab=vcm}
C {lab_pin.sym} 1220 2200 0 1 {name=l69B lab=vss}
T {Cf reset} 1260 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 2200 0 0 {name=MF14 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 1620 2230 0 1 {name=l70D lab=bp}
C {lab_pin.sym} 1580 2200 0 0 {name=l70G lab=rstb}
C {lab_pin.sym} 1620 2170 0 1 {name=l70S lab=vcm}
C {lab_pin.sym} 1620 2200 0 1 {name=l70B lab=vdd}
T {Cf reset} 1660 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 2200 0 0 {name=MF15 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 2020 2170 0 1 {name=l71D lab=bn}
C {lab_pin.sym} 1980 2200 0 0 {name=l71G lab=rst}
C {lab_pin.sym} 2020 2230 0 1 {name=l71S lab=vcm}
C {lab_pin.sym} 2020 2200 0 1 {name=l71B lab=vss}
T {Cf reset} 2060 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2400 0 0 {name=MF16 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 20 2430 0 1 {name=l72D lab=bn}
C {lab_pin.sym} -20 2400 0 0 {name=l72G lab=rstb}
C {lab_pin.sym} 20 2370 0 1 {name=l72S lab=vcm}
C {lab_pin.sym} 20 2400 0 1 {name=l72B lab=vdd}
T {Cf reset} 60 2440 0 0 0.2 0.2 {}
C {capa.sym} 400 2400 0 0 {name=Cw16 m=1 value=3f}
C {lab_pin.sym} 400 2370 0 1 {name=l73p lab=fp}
C {lab_pin.sym} 400 2430 0 1 {name=l73m lab=vss}
T {wire estimate} 460 2440 0 0 0.2 0.2 {}
C {capa.sym} 800 2400 0 0 {name=Cw17 m=1 value=3f}
C {lab_pin.sym} 800 2370 0 1 {name=l74p lab=fn}
C {lab_pin.sym} 800 2430 0 1 {name=l74m lab=vss}
T {wire estimate} 860 2440 0 0 0.2 0.2 {}
C {capa.sym} 1200 2400 0 0 {name=Cw18 m=1 value=3f}
C {lab_pin.sym} 1200 2370 0 1 {name=l75p lab=bp}
C {lab_pin.sym} 1200 2430 0 1 {name=l75m lab=vss}
T {wire estimate} 1260 2440 0 0 0.2 0.2 {}
C {capa.sym} 1600 2400 0 0 {name=Cw19 m=1 value=3f}
C {lab_pin.sym} 1600 2370 0 1 {name=l76p lab=bn}
C {lab_pin.sym} 1600 2430 0 1 {name=l76m lab=vss}
T {wire estimate} 1660 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 2400 0 0 {name=MR1 L=0.15 W=16 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.01812 nrs=0.01812}
C {lab_pin.sym} 2020 2370 0 1 {name=l77D lab=gn}
C {lab_pin.sym} 1980 2400 0 0 {name=l77G lab=rst}
C {lab_pin.sym} 2020 2430 0 1 {name=l77S lab=gp}
C {lab_pin.sym} 2020 2400 0 1 {name=l77B lab=vss}
T {first-stage short, under 1 kOhm so a fully steered pair moves gn and gp apart by tens of mV} 2060 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2600 0 0 {name=MR2 L=0.35 W=16 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.01812 nrs=0.01812}
C {lab_pin.sym} 20 2630 0 1 {name=l78D lab=gn}
C {lab_pin.sym} -20 2600 0 0 {name=l78G lab=rstb}
C {lab_pin.sym} 20 2570 0 1 {name=l78S lab=gp}
C {lab_pin.sym} 20 2600 0 1 {name=l78B lab=vdd}
T {first-stage short, carries it when gn sits high at ff_hot} 60 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2600 0 0 {name=MR3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 420 2570 0 1 {name=l79D lab=outp}
C {lab_pin.sym} 380 2600 0 0 {name=l79G lab=rst}
C {lab_pin.sym} 420 2630 0 1 {name=l79S lab=outn}
C {lab_pin.sym} 420 2600 0 1 {name=l79B lab=vss}
T {output short} 460 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 2600 0 0 {name=MR4 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 820 2630 0 1 {name=l80D lab=outp}
C {lab_pin.sym} 780 2600 0 0 {name=l80G lab=rstb}
C {lab_pin.sym} 820 2570 0 1 {name=l80S lab=outn}
C {lab_pin.sym} 820 2600 0 1 {name=l80B lab=vdd}
T {output short} 860 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2600 0 0 {name=MR5 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 1220 2570 0 1 {name=l81D lab=outp}
C {lab_pin.sym} 1180 2600 0 0 {name=l81G lab=rst}
C {lab_pin.sym} 1220 2630 0 1 {name=l81S lab=vcm}
C {lab_pin.sym} 1220 2600 0 1 {name=l81B lab=vss}
T {output to vcm} 1260 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 2600 0 0 {name=MR6 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 1620 2630 0 1 {name=l82D lab=outp}
C {lab_pin.sym} 1580 2600 0 0 {name=l82G lab=rstb}
C {lab_pin.sym} 1620 2570 0 1 {name=l82S lab=vcm}
C {lab_pin.sym} 1620 2600 0 1 {name=l82B lab=vdd}
T {output to vcm} 1660 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 2600 0 0 {name=MR7 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 2020 2570 0 1 {name=l83D lab=outn}
C {lab_pin.sym} 1980 2600 0 0 {name=l83G lab=rst}
C {lab_pin.sym} 2020 2630 0 1 {name=l83S lab=vcm}
C {lab_pin.sym} 2020 2600 0 1 {name=l83B lab=vss}
T {output to vcm} 2060 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2800 0 0 {name=MR8 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 20 2830 0 1 {name=l84D lab=outn}
C {lab_pin.sym} -20 2800 0 0 {name=l84G lab=rstb}
C {lab_pin.sym} 20 2770 0 1 {name=l84S lab=vcm}
C {lab_pin.sym} 20 2800 0 1 {name=l84B lab=vdd}
T {output to vcm} 60 2840 0 0 0.2 0.2 {}
