v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/schgen.py from tgate.cir; edit that file, not this one.} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=a}
C {iopin.sym} -300 40 0 0 {name=p1 lab=b}
C {ipin.sym} -300 80 0 0 {name=p2 lab=en}
C {ipin.sym} -300 120 0 0 {name=p3 lab=enb}
C {iopin.sym} -300 160 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 20 -30 0 1 {name=l0D lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l0G lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l0S lab=b}
C {lab_pin.sym} 20 0 0 1 {name=l0B lab=vss}
T {lvt so that 0.8 V passes at ss_cold; 2 um keeps the 32-unit plate RC near 0.2 ns} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M2 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 420 30 0 1 {name=l1D lab=a}
C {lab_pin.sym} 380 0 0 0 {name=l1G lab=enb}
C {lab_pin.sym} 420 -30 0 1 {name=l1S lab=b}
C {lab_pin.sym} 420 0 0 1 {name=l1B lab=vdd}
T {shortest lvt PMOS in the kit; helps the NMOS near the top of the range} 460 40 0 0 0.2 0.2 {}
C {capa.sym} 800 0 0 0 {name=Cw1 m=1 value=1f}
C {lab_pin.sym} 800 -30 0 1 {name=l2p lab=a}
C {lab_pin.sym} 800 30 0 1 {name=l2m lab=vss}
T {wire estimate, plate side} 860 40 0 0 0.2 0.2 {}
C {capa.sym} 1200 0 0 0 {name=Cw2 m=1 value=1f}
C {lab_pin.sym} 1200 -30 0 1 {name=l3p lab=b}
C {lab_pin.sym} 1200 30 0 1 {name=l3m lab=vss}
T {wire estimate, driver side} 1260 40 0 0 0.2 0.2 {}
