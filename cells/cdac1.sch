v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/schgen.py from cdac1.cir; edit that file, not this one.} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=top}
C {iopin.sym} -300 40 0 0 {name=p1 lab=b3}
C {iopin.sym} -300 80 0 0 {name=p2 lab=b2}
C {iopin.sym} -300 120 0 0 {name=p3 lab=b1}
C {iopin.sym} -300 160 0 0 {name=p4 lab=b0}
C {iopin.sym} -300 200 0 0 {name=p5 lab=bd}
C {iopin.sym} -300 240 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l0c0 lab=top}
C {lab_pin.sym} 0 30 0 1 {name=l0c1 lab=b3}
T {5.44 um square gives 62.5 fF with the fringe, so Ctot1 is 1.0 pF and kT/C is 0.1 mV} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C2 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l1c0 lab=top}
C {lab_pin.sym} 400 30 0 1 {name=l1c1 lab=b3}
T {unit 2 of 8 on b3} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C3 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l2c0 lab=top}
C {lab_pin.sym} 800 30 0 1 {name=l2c1 lab=b3}
T {unit 3 of 8 on b3} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C4 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l3c0 lab=top}
C {lab_pin.sym} 1200 30 0 1 {name=l3c1 lab=b3}
T {unit 4 of 8 on b3} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=C5 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l4c0 lab=top}
C {lab_pin.sym} 1600 30 0 1 {name=l4c1 lab=b3}
T {unit 5 of 8 on b3} 1660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=C6 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=l5c0 lab=top}
C {lab_pin.sym} 2000 30 0 1 {name=l5c1 lab=b3}
T {unit 6 of 8 on b3} 2060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C7 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l6c0 lab=top}
C {lab_pin.sym} 0 230 0 1 {name=l6c1 lab=b3}
T {unit 7 of 8 on b3} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=C8 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 1 {name=l7c0 lab=top}
C {lab_pin.sym} 400 230 0 1 {name=l7c1 lab=b3}
T {unit 8 of 8 on b3} 460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=C9 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l8c0 lab=top}
C {lab_pin.sym} 800 230 0 1 {name=l8c1 lab=b2}
T {unit 1 of 4 on b2} 860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=C10 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 1 {name=l9c0 lab=top}
C {lab_pin.sym} 1200 230 0 1 {name=l9c1 lab=b2}
T {unit 2 of 4 on b2} 1260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 200 0 0 {name=C11 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 170 0 1 {name=l10c0 lab=top}
C {lab_pin.sym} 1600 230 0 1 {name=l10c1 lab=b2}
T {unit 3 of 4 on b2} 1660 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 200 0 0 {name=C12 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 170 0 1 {name=l11c0 lab=top}
C {lab_pin.sym} 2000 230 0 1 {name=l11c1 lab=b2}
T {unit 4 of 4 on b2} 2060 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C13 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l12c0 lab=top}
C {lab_pin.sym} 0 430 0 1 {name=l12c1 lab=b1}
T {unit 1 of 2 on b1} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=C14 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 1 {name=l13c0 lab=top}
C {lab_pin.sym} 400 430 0 1 {name=l13c1 lab=b1}
T {unit 2 of 2 on b1} 460 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=C15 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l14c0 lab=top}
C {lab_pin.sym} 800 430 0 1 {name=l14c1 lab=b0}
T {unit 1 of 1 on b0} 860 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=C16 model=cap_mim_m3_1 W=5.44 L=5.44 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 1 {name=l15c0 lab=top}
C {lab_pin.sym} 1200 430 0 1 {name=l15c1 lab=bd}
T {dummy unit, always at vcm outside sampling} 1260 440 0 0 0.2 0.2 {}
