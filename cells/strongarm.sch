v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/schgen.py from strongarm.cir; edit that file, not this one.} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=clk}
C {ipin.sym} -300 40 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 80 0 0 {name=p2 lab=inn}
C {opin.sym} -300 120 0 0 {name=p3 lab=outp}
C {opin.sym} -300 160 0 0 {name=p4 lab=outn}
C {iopin.sym} -300 200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 20 -30 0 1 {name=l0D lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l0G lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l0S lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l0B lab=vss}
T {tail; sets the integration current and so the speed at ss_cold} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M2 L=0.5 W=8 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625}
C {lab_pin.sym} 420 -30 0 1 {name=l1D lab=dn}
C {lab_pin.sym} 380 0 0 0 {name=l1G lab=inp}
C {lab_pin.sym} 420 30 0 1 {name=l1S lab=tail}
C {lab_pin.sym} 420 0 0 1 {name=l1B lab=vss}
T {lvt pair for the 0.8 V common mode, 4 um2 each for 3.9 mV sigma} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=M3 L=0.5 W=8 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625}
C {lab_pin.sym} 820 -30 0 1 {name=l2D lab=dp}
C {lab_pin.sym} 780 0 0 0 {name=l2G lab=inn}
C {lab_pin.sym} 820 30 0 1 {name=l2S lab=tail}
C {lab_pin.sym} 820 0 0 1 {name=l2B lab=vss}
T {matched to M2} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.3 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 1220 -30 0 1 {name=l3D lab=outn}
C {lab_pin.sym} 1180 0 0 0 {name=l3G lab=outp}
C {lab_pin.sym} 1220 30 0 1 {name=l3S lab=dn}
C {lab_pin.sym} 1220 0 0 1 {name=l3B lab=vss}
T {L=0.3 for matching; its offset reaches the input divided by the gain of the pair} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M5 L=0.3 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 1620 -30 0 1 {name=l4D lab=outp}
C {lab_pin.sym} 1580 0 0 0 {name=l4G lab=outn}
C {lab_pin.sym} 1620 30 0 1 {name=l4S lab=dp}
C {lab_pin.sym} 1620 0 0 1 {name=l4B lab=vss}
T {matched to M4} 1660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M6 L=0.3 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 2020 30 0 1 {name=l5D lab=outn}
C {lab_pin.sym} 1980 0 0 0 {name=l5G lab=outp}
C {lab_pin.sym} 2020 -30 0 1 {name=l5S lab=vdd}
C {lab_pin.sym} 2020 0 0 1 {name=l5B lab=vdd}
T {regeneration to vdd} 2060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M7 L=0.3 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 20 230 0 1 {name=l6D lab=outp}
C {lab_pin.sym} -20 200 0 0 {name=l6G lab=outn}
C {lab_pin.sym} 20 170 0 1 {name=l6S lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l6B lab=vdd}
T {matched to M6} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 420 230 0 1 {name=l7D lab=outn}
C {lab_pin.sym} 380 200 0 0 {name=l7G lab=clk}
C {lab_pin.sym} 420 170 0 1 {name=l7S lab=vdd}
C {lab_pin.sym} 420 200 0 1 {name=l7B lab=vdd}
T {precharges the output within the 5 ns reset phase} 460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 820 230 0 1 {name=l8D lab=outp}
C {lab_pin.sym} 780 200 0 0 {name=l8G lab=clk}
C {lab_pin.sym} 820 170 0 1 {name=l8S lab=vdd}
C {lab_pin.sym} 820 200 0 1 {name=l8B lab=vdd}
T {matched to M8} 860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 1220 230 0 1 {name=l9D lab=dn}
C {lab_pin.sym} 1180 200 0 0 {name=l9G lab=clk}
C {lab_pin.sym} 1220 170 0 1 {name=l9S lab=vdd}
C {lab_pin.sym} 1220 200 0 1 {name=l9B lab=vdd}
T {precharges the pair's drain to remove memory of the last decision} 1260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 1620 230 0 1 {name=l10D lab=dp}
C {lab_pin.sym} 1580 200 0 0 {name=l10G lab=clk}
C {lab_pin.sym} 1620 170 0 1 {name=l10S lab=vdd}
C {lab_pin.sym} 1620 200 0 1 {name=l10B lab=vdd}
T {matched to M10} 1660 240 0 0 0.2 0.2 {}
C {capa.sym} 2000 200 0 0 {name=Cw1 m=1 value=2f}
C {lab_pin.sym} 2000 170 0 1 {name=l11p lab=outp}
C {lab_pin.sym} 2000 230 0 1 {name=l11m lab=vss}
T {wire estimate, output to latch} 2060 240 0 0 0.2 0.2 {}
C {capa.sym} 0 400 0 0 {name=Cw2 m=1 value=2f}
C {lab_pin.sym} 0 370 0 1 {name=l12p lab=outn}
C {lab_pin.sym} 0 430 0 1 {name=l12m lab=vss}
T {wire estimate, output to latch} 60 440 0 0 0.2 0.2 {}
C {capa.sym} 400 400 0 0 {name=Cw3 m=1 value=1f}
C {lab_pin.sym} 400 370 0 1 {name=l13p lab=dp}
C {lab_pin.sym} 400 430 0 1 {name=l13m lab=vss}
T {wire estimate} 460 440 0 0 0.2 0.2 {}
C {capa.sym} 800 400 0 0 {name=Cw4 m=1 value=1f}
C {lab_pin.sym} 800 370 0 1 {name=l14p lab=dn}
C {lab_pin.sym} 800 430 0 1 {name=l14m lab=vss}
T {wire estimate} 860 440 0 0 0.2 0.2 {}
C {capa.sym} 1200 400 0 0 {name=Cw5 m=1 value=1f}
C {lab_pin.sym} 1200 370 0 1 {name=l15p lab=tail}
C {lab_pin.sym} 1200 430 0 1 {name=l15m lab=vss}
T {wire estimate} 1260 440 0 0 0.2 0.2 {}
