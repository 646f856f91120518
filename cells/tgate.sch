v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvt so that 0.8 V passes
at ss_cold; 2 um keeps the
32-unit plate RC near 0.2 ns} 20 20 0 0 0.2 0.2 {}
T {shortest lvt PMOS in the kit;
helps the NMOS near
the top of the range} 680 20 0 0 0.2 0.2 {}
N 220 -30 220 -80 {lab=a}
N 220 -80 540 -80 {lab=a}
N 540 -80 540 -30 {lab=a}
N 540 -80 960 -80 {lab=a}
N 220 30 220 80 {lab=b}
N 220 80 540 80 {lab=b}
N 540 80 540 30 {lab=b}
N 60 80 220 80 {lab=b}
N 100 0 180 0 {lab=en}
N 580 0 660 0 {lab=enb}
N 860 -80 860 -50 {lab=a}
N 860 10 860 160 {lab=vss}
N 120 80 120 100 {lab=b}
N 60 160 860 160 {lab=vss}
C {iopin.sym} 960 -80 0 0 {name=p0 lab=a}
C {iopin.sym} 60 80 0 1 {name=p1 lab=b}
C {ipin.sym} 100 0 0 0 {name=p2 lab=en}
C {ipin.sym} 660 0 0 1 {name=p3 lab=enb}
C {iopin.sym} 60 -160 0 1 {name=p4 lab=vdd}
C {iopin.sym} 60 160 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
N 220 0 310 0 {lab=vss}
C {lab_pin.sym} 310 0 0 1 {name=l1 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 0 2 0 {name=M2 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
N 450 0 540 0 {lab=vdd}
C {lab_pin.sym} 450 0 0 0 {name=l2 lab=vdd}
