v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by tools/schgen.py from cdac2.cir; edit that file, not this one.} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=top}
C {iopin.sym} -300 40 0 0 {name=p1 lab=b5}
C {iopin.sym} -300 80 0 0 {name=p2 lab=b4}
C {iopin.sym} -300 120 0 0 {name=p3 lab=b3}
C {iopin.sym} -300 160 0 0 {name=p4 lab=b2}
C {iopin.sym} -300 200 0 0 {name=p5 lab=b1}
C {iopin.sym} -300 240 0 0 {name=p6 lab=b0}
C {iopin.sym} -300 280 0 0 {name=p7 lab=bd}
C {iopin.sym} -300 320 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l0c0 lab=top}
C {lab_pin.sym} 0 30 0 1 {name=l0c1 lab=b5}
T {1.43 um square gives 5 fF with the fringe, so Ctot2 is 0.32 pF} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C2 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l1c0 lab=top}
C {lab_pin.sym} 400 30 0 1 {name=l1c1 lab=b5}
T {unit 2 of 32 on b5} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C3 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l2c0 lab=top}
C {lab_pin.sym} 800 30 0 1 {name=l2c1 lab=b5}
T {unit 3 of 32 on b5} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C4 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l3c0 lab=top}
C {lab_pin.sym} 1200 30 0 1 {name=l3c1 lab=b5}
T {unit 4 of 32 on b5} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=C5 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l4c0 lab=top}
C {lab_pin.sym} 1600 30 0 1 {name=l4c1 lab=b5}
T {unit 5 of 32 on b5} 1660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=C6 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=l5c0 lab=top}
C {lab_pin.sym} 2000 30 0 1 {name=l5c1 lab=b5}
T {unit 6 of 32 on b5} 2060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C7 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l6c0 lab=top}
C {lab_pin.sym} 0 230 0 1 {name=l6c1 lab=b5}
T {unit 7 of 32 on b5} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=C8 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 1 {name=l7c0 lab=top}
C {lab_pin.sym} 400 230 0 1 {name=l7c1 lab=b5}
T {unit 8 of 32 on b5} 460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=C9 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l8c0 lab=top}
C {lab_pin.sym} 800 230 0 1 {name=l8c1 lab=b5}
T {unit 9 of 32 on b5} 860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=C10 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 1 {name=l9c0 lab=top}
C {lab_pin.sym} 1200 230 0 1 {name=l9c1 lab=b5}
T {unit 10 of 32 on b5} 1260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 200 0 0 {name=C11 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 170 0 1 {name=l10c0 lab=top}
C {lab_pin.sym} 1600 230 0 1 {name=l10c1 lab=b5}
T {unit 11 of 32 on b5} 1660 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 200 0 0 {name=C12 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 170 0 1 {name=l11c0 lab=top}
C {lab_pin.sym} 2000 230 0 1 {name=l11c1 lab=b5}
T {unit 12 of 32 on b5} 2060 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C13 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l12c0 lab=top}
C {lab_pin.sym} 0 430 0 1 {name=l12c1 lab=b5}
T {unit 13 of 32 on b5} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=C14 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 1 {name=l13c0 lab=top}
C {lab_pin.sym} 400 430 0 1 {name=l13c1 lab=b5}
T {unit 14 of 32 on b5} 460 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=C15 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l14c0 lab=top}
C {lab_pin.sym} 800 430 0 1 {name=l14c1 lab=b5}
T {unit 15 of 32 on b5} 860 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=C16 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 1 {name=l15c0 lab=top}
C {lab_pin.sym} 1200 430 0 1 {name=l15c1 lab=b5}
T {unit 16 of 32 on b5} 1260 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 400 0 0 {name=C17 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 370 0 1 {name=l16c0 lab=top}
C {lab_pin.sym} 1600 430 0 1 {name=l16c1 lab=b5}
T {unit 17 of 32 on b5} 1660 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 400 0 0 {name=C18 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 370 0 1 {name=l17c0 lab=top}
C {lab_pin.sym} 2000 430 0 1 {name=l17c1 lab=b5}
T {unit 18 of 32 on b5} 2060 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C19 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l18c0 lab=top}
C {lab_pin.sym} 0 630 0 1 {name=l18c1 lab=b5}
T {unit 19 of 32 on b5} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=C20 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 1 {name=l19c0 lab=top}
C {lab_pin.sym} 400 630 0 1 {name=l19c1 lab=b5}
T {unit 20 of 32 on b5} 460 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=C21 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l20c0 lab=top}
C {lab_pin.sym} 800 630 0 1 {name=l20c1 lab=b5}
T {unit 21 of 32 on b5} 860 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=C22 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 1 {name=l21c0 lab=top}
C {lab_pin.sym} 1200 630 0 1 {name=l21c1 lab=b5}
T {unit 22 of 32 on b5} 1260 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 600 0 0 {name=C23 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 1 {name=l22c0 lab=top}
C {lab_pin.sym} 1600 630 0 1 {name=l22c1 lab=b5}
T {unit 23 of 32 on b5} 1660 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 600 0 0 {name=C24 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 570 0 1 {name=l23c0 lab=top}
C {lab_pin.sym} 2000 630 0 1 {name=l23c1 lab=b5}
T {unit 24 of 32 on b5} 2060 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=C25 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 1 {name=l24c0 lab=top}
C {lab_pin.sym} 0 830 0 1 {name=l24c1 lab=b5}
T {unit 25 of 32 on b5} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 800 0 0 {name=C26 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 770 0 1 {name=l25c0 lab=top}
C {lab_pin.sym} 400 830 0 1 {name=l25c1 lab=b5}
T {unit 26 of 32 on b5} 460 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 800 0 0 {name=C27 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l26c0 lab=top}
C {lab_pin.sym} 800 830 0 1 {name=l26c1 lab=b5}
T {unit 27 of 32 on b5} 860 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 800 0 0 {name=C28 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 1 {name=l27c0 lab=top}
C {lab_pin.sym} 1200 830 0 1 {name=l27c1 lab=b5}
T {unit 28 of 32 on b5} 1260 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 800 0 0 {name=C29 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 770 0 1 {name=l28c0 lab=top}
C {lab_pin.sym} 1600 830 0 1 {name=l28c1 lab=b5}
T {unit 29 of 32 on b5} 1660 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 800 0 0 {name=C30 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 770 0 1 {name=l29c0 lab=top}
C {lab_pin.sym} 2000 830 0 1 {name=l29c1 lab=b5}
T {unit 30 of 32 on b5} 2060 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=C31 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 1 {name=l30c0 lab=top}
C {lab_pin.sym} 0 1030 0 1 {name=l30c1 lab=b5}
T {unit 31 of 32 on b5} 60 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1000 0 0 {name=C32 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 970 0 1 {name=l31c0 lab=top}
C {lab_pin.sym} 400 1030 0 1 {name=l31c1 lab=b5}
T {unit 32 of 32 on b5} 460 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1000 0 0 {name=C33 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 970 0 1 {name=l32c0 lab=top}
C {lab_pin.sym} 800 1030 0 1 {name=l32c1 lab=b4}
T {unit 1 of 16 on b4} 860 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1000 0 0 {name=C34 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 970 0 1 {name=l33c0 lab=top}
C {lab_pin.sym} 1200 1030 0 1 {name=l33c1 lab=b4}
T {unit 2 of 16 on b4} 1260 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1000 0 0 {name=C35 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 970 0 1 {name=l34c0 lab=top}
C {lab_pin.sym} 1600 1030 0 1 {name=l34c1 lab=b4}
T {unit 3 of 16 on b4} 1660 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1000 0 0 {name=C36 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 970 0 1 {name=l35c0 lab=top}
C {lab_pin.sym} 2000 1030 0 1 {name=l35c1 lab=b4}
T {unit 4 of 16 on b4} 2060 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=C37 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l36c0 lab=top}
C {lab_pin.sym} 0 1230 0 1 {name=l36c1 lab=b4}
T {unit 5 of 16 on b4} 60 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1200 0 0 {name=C38 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1170 0 1 {name=l37c0 lab=top}
C {lab_pin.sym} 400 1230 0 1 {name=l37c1 lab=b4}
T {unit 6 of 16 on b4} 460 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1200 0 0 {name=C39 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1170 0 1 {name=l38c0 lab=top}
C {lab_pin.sym} 800 1230 0 1 {name=l38c1 lab=b4}
T {unit 7 of 16 on b4} 860 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1200 0 0 {name=C40 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 1 {name=l39c0 lab=top}
C {lab_pin.sym} 1200 1230 0 1 {name=l39c1 lab=b4}
T {unit 8 of 16 on b4} 1260 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1200 0 0 {name=C41 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 1 {name=l40c0 lab=top}
C {lab_pin.sym} 1600 1230 0 1 {name=l40c1 lab=b4}
T {unit 9 of 16 on b4} 1660 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1200 0 0 {name=C42 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 1170 0 1 {name=l41c0 lab=top}
C {lab_pin.sym} 2000 1230 0 1 {name=l41c1 lab=b4}
T {unit 10 of 16 on b4} 2060 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1400 0 0 {name=C43 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 1 {name=l42c0 lab=top}
C {lab_pin.sym} 0 1430 0 1 {name=l42c1 lab=b4}
T {unit 11 of 16 on b4} 60 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1400 0 0 {name=C44 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1370 0 1 {name=l43c0 lab=top}
C {lab_pin.sym} 400 1430 0 1 {name=l43c1 lab=b4}
T {unit 12 of 16 on b4} 460 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1400 0 0 {name=C45 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1370 0 1 {name=l44c0 lab=top}
C {lab_pin.sym} 800 1430 0 1 {name=l44c1 lab=b4}
T {unit 13 of 16 on b4} 860 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1400 0 0 {name=C46 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1370 0 1 {name=l45c0 lab=top}
C {lab_pin.sym} 1200 1430 0 1 {name=l45c1 lab=b4}
T {unit 14 of 16 on b4} 1260 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1400 0 0 {name=C47 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 1370 0 1 {name=l46c0 lab=top}
C {lab_pin.sym} 1600 1430 0 1 {name=l46c1 lab=b4}
T {unit 15 of 16 on b4} 1660 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1400 0 0 {name=C48 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 1370 0 1 {name=l47c0 lab=top}
C {lab_pin.sym} 2000 1430 0 1 {name=l47c1 lab=b4}
T {unit 16 of 16 on b4} 2060 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1600 0 0 {name=C49 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 1 {name=l48c0 lab=top}
C {lab_pin.sym} 0 1630 0 1 {name=l48c1 lab=b3}
T {unit 1 of 8 on b3} 60 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1600 0 0 {name=C50 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1570 0 1 {name=l49c0 lab=top}
C {lab_pin.sym} 400 1630 0 1 {name=l49c1 lab=b3}
T {unit 2 of 8 on b3} 460 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1600 0 0 {name=C51 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1570 0 1 {name=l50c0 lab=top}
C {lab_pin.sym} 800 1630 0 1 {name=l50c1 lab=b3}
T {unit 3 of 8 on b3} 860 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1600 0 0 {name=C52 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1570 0 1 {name=l51c0 lab=top}
C {lab_pin.sym} 1200 1630 0 1 {name=l51c1 lab=b3}
T {unit 4 of 8 on b3} 1260 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1600 0 0 {name=C53 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 1570 0 1 {name=l52c0 lab=top}
C {lab_pin.sym} 1600 1630 0 1 {name=l52c1 lab=b3}
T {unit 5 of 8 on b3} 1660 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1600 0 0 {name=C54 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 1570 0 1 {name=l53c0 lab=top}
C {lab_pin.sym} 2000 1630 0 1 {name=l53c1 lab=b3}
T {unit 6 of 8 on b3} 2060 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1800 0 0 {name=C55 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 1 {name=l54c0 lab=top}
C {lab_pin.sym} 0 1830 0 1 {name=l54c1 lab=b3}
T {unit 7 of 8 on b3} 60 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1800 0 0 {name=C56 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1770 0 1 {name=l55c0 lab=top}
C {lab_pin.sym} 400 1830 0 1 {name=l55c1 lab=b3}
T {unit 8 of 8 on b3} 460 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1800 0 0 {name=C57 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1770 0 1 {name=l56c0 lab=top}
C {lab_pin.sym} 800 1830 0 1 {name=l56c1 lab=b2}
T {unit 1 of 4 on b2} 860 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1800 0 0 {name=C58 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1770 0 1 {name=l57c0 lab=top}
C {lab_pin.sym} 1200 1830 0 1 {name=l57c1 lab=b2}
T {unit 2 of 4 on b2} 1260 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1800 0 0 {name=C59 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 1770 0 1 {name=l58c0 lab=top}
C {lab_pin.sym} 1600 1830 0 1 {name=l58c1 lab=b2}
T {unit 3 of 4 on b2} 1660 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1800 0 0 {name=C60 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 1770 0 1 {name=l59c0 lab=top}
C {lab_pin.sym} 2000 1830 0 1 {name=l59c1 lab=b2}
T {unit 4 of 4 on b2} 2060 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2000 0 0 {name=C61 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1970 0 1 {name=l60c0 lab=top}
C {lab_pin.sym} 0 2030 0 1 {name=l60c1 lab=b1}
T {unit 1 of 2 on b1} 60 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2000 0 0 {name=C62 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1970 0 1 {name=l61c0 lab=top}
C {lab_pin.sym} 400 2030 0 1 {name=l61c1 lab=b1}
T {unit 2 of 2 on b1} 460 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 2000 0 0 {name=C63 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1970 0 1 {name=l62c0 lab=top}
C {lab_pin.sym} 800 2030 0 1 {name=l62c1 lab=b0}
T {unit 1 of 1 on b0} 860 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2000 0 0 {name=C64 model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1970 0 1 {name=l63c0 lab=top}
C {lab_pin.sym} 1200 2030 0 1 {name=l63c1 lab=bd}
T {dummy unit, always at vcm outside sampling} 1260 2040 0 0 0.2 0.2 {}
