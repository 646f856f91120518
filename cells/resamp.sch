v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The replica fingers carry a fixed fifth of the tail whatever the differential input, and the loads mirror it.
The loads then follow the tail when the input common mode moves it, which keeps the input pair from
closing a positive common-mode loop through Cf around the low-voltage tail.} -1100 -580 0 0 0.2 0.2 {}
T {OUTPUT STAGE} -1100 -480 0 0 0.3 0.3 {}
T {INPUT STAGE} -120 -480 0 0 0.3 0.3 {}
T {OUTPUT STAGE} 900 -480 0 1 0.3 0.3 {}
T {BIAS} -1100 -30 0 0 0.3 0.3 {}
T {diode for the 10 uA reference,
2.5 uA per square like every
NMOS mirror below} -970 115 0 0 0.2 0.2 {}
T {load reference, 20 uA from the replica pair,
two thirds of a load at the same length} 10 -372 0 0 0.2 0.2 {}
T {100 uA tail, 0.11 V saturation
voltage at ss_cold under an lvt pair} 10 75 0 0 0.2 0.2 {}
T {24 um2 for 1.1 mV offset sigma,
weak inversion for gm
and tail headroom} -330 -84 0 0 0.2 0.2 {}
T {matched to M1} 330 -84 0 1 0.2 0.2 {}
T {replica, a quarter
of M1, 6 um2 so its
mismatch stays inside
the CMFB range} -110 -84 0 0 0.2 0.2 {}
T {matched to M1R} 110 -84 0 1 0.2 0.2 {}
T {fixed load, 30 of the 40 uA;
2 um for gain, wide so that
0.23 V of saturation leaves
room under M7 at ff, 1.62 V} -350 -390 0 1 0.2 0.2 {}
T {matched to M3} 350 -380 0 0 0.2 0.2 {}
T {common-mode control, 10 uA nominal
and 0 to 20 uA, short to keep
the cmfb pole above 100 MHz} -550 -265 0 0 0.2 0.2 {}
T {matched to M5} 550 -265 0 1 0.2 0.2 {}
T {110 uA driver; wide for 0.26 V
of saturation at outp = 1.2 V
and 1.62 V, short to keep its
gate load off the second pole} -810 -390 0 1 0.2 0.2 {}
T {matched to M7} 810 -360 0 0 0.2 0.2 {}
T {110 uA sink, 4 um for output
resistance down to 0.4 V; equal
W/L to its 2 um diode, the CMFB
takes up the mirror error} -690 70 0 0 0.2 0.2 {}
T {matched to M9} 690 70 0 1 0.2 0.2 {}
T {1.8 kOhm, above 1/gm of M7,
puts the Miller zero in the
left half plane} -540 -200 0 0 0.2 0.2 {}
T {matched to RZ1} 540 -200 0 1 0.2 0.2 {}
T {0.27 pF Miller capacitor
with its extracted wiring,
20 MHz loop crossover at
ss, 1.62 V, 110 C} -540 -90 0 0 0.2 0.2 {}
T {matched to CC1} 540 -90 0 1 0.2 0.2 {}
T {SENSE TAPS} -1180 185 0 0 0.3 0.3 {}
T {The taps are closed in both phases and open only in the gap between them, where a testbench can insert a probe.} -1180 215 0 0 0.2 0.2 {}
T {reset-phase tap} -1050 264 0 1 0.2 0.2 {}
T {reset-phase tap} -870 324 0 0 0.2 0.2 {}
T {amplification-phase tap} -610 264 0 1 0.2 0.2 {}
T {amplification-phase tap} -390 324 0 0 0.2 0.2 {}
T {amplification-phase tap} 430 264 0 1 0.2 0.2 {}
T {amplification-phase tap} 650 324 0 0 0.2 0.2 {}
T {reset-phase tap} 910 264 0 1 0.2 0.2 {}
T {reset-phase tap} 1090 324 0 0 0.2 0.2 {}
T {COMMON-MODE FEEDBACK} -1100 470 0 0 0.3 0.3 {}
T {The error pair is degenerated so that it can swing the control current
over a quarter of the load either way while its transconductance, and
with it the loop crossover, stays near that of an undegenerated pair
at a quarter of the current.} -1100 500 0 0 0.2 0.2 {}
T {500 kOhm sense, ten times
the output resistance} -340 425 0 1 0.2 0.2 {}
T {matched to RS2} 340 425 0 0 0.2 0.2 {}
T {76 fF bypass, so the 27 fF
of wiring on sense takes little
of the common-mode loop gain;
capacitive above 4 MHz} -110 450 0 1 0.2 0.2 {}
T {matched to CS2} 110 450 0 0 0.2 0.2 {}
T {sense side, weak inversion
for headroom over its tail} -210 700 0 1 0.2 0.2 {}
T {reference side} 210 700 0 0 0.2 0.2 {}
T {12 kOhm degeneration,
about 45 uS from sense
to control current} -90 765 0 0 0.2 0.2 {}
T {diode, 1:1 into M5 and M6} -190 590 0 0 0.2 0.2 {}
T {diode, keeps MC2 at the
same drain voltage} 190 590 0 1 0.2 0.2 {}
T {10 uA half tail} -190 815 0 0 0.2 0.2 {}
T {10 uA half tail} 190 815 0 1 0.2 0.2 {}
T {FEEDBACK CAPACITORS} -1100 965 0 0 0.3 0.3 {}
T {Both plates are switched, so the reset level of Cf does not depend on how well the outputs are held.} -1100 995 0 0 0.2 0.2 {}
T {Cf to the summing node,
two tgates wide for
3 kOhm at ss_cold} -930 1048 0 1 0.2 0.2 {}
T {Cf to the summing node} -710 1134 0 0 0.2 0.2 {}
T {Cf reset, small for
little charge injection} -450 1136 0 1 0.2 0.2 {}
T {Cf reset} -270 1134 0 0 0.2 0.2 {}
T {Cf unit 1 of 2, top plate
on the summing side; 5.39 um,
1.8% under a stage-1 unit, so that
the extracted G over the stage-2
scale is 8 at every corner} -40 990 0 0 0.2 0.2 {}
T {Cf unit 2 of 2} 140 1043 0 0 0.2 0.2 {}
T {Cf reset} 330 1256 0 1 0.2 0.2 {}
T {Cf reset} 510 1254 0 0 0.2 0.2 {}
T {Cf to the output,
two tgates wide} 770 1256 0 1 0.2 0.2 {}
T {Cf to the output} 990 1254 0 0 0.2 0.2 {}
T {Cf to the summing node} -930 1474 0 1 0.2 0.2 {}
T {Cf to the summing node} -710 1534 0 0 0.2 0.2 {}
T {Cf reset} -450 1536 0 1 0.2 0.2 {}
T {Cf reset} -270 1534 0 0 0.2 0.2 {}
T {Cf unit 1 of 2} -40 1443 0 0 0.2 0.2 {}
T {Cf unit 2 of 2} 140 1443 0 0 0.2 0.2 {}
T {Cf reset} 330 1656 0 1 0.2 0.2 {}
T {Cf reset} 510 1654 0 0 0.2 0.2 {}
T {Cf to the output} 770 1656 0 1 0.2 0.2 {}
T {Cf to the output} 990 1654 0 0 0.2 0.2 {}
T {RESET} -1100 1720 0 0 0.3 0.3 {}
T {first-stage short, under 1 kOhm
so a fully steered pair moves
gn and gp apart by tens of mV} -930 1876 0 1 0.2 0.2 {}
T {first-stage short, carries it
when gn sits high at ff_hot} -750 1874 0 0 0.2 0.2 {}
T {output short} -490 1876 0 1 0.2 0.2 {}
T {output short} -310 1874 0 0 0.2 0.2 {}
T {output to vcm} -50 1876 0 1 0.2 0.2 {}
T {output to vcm} 130 1874 0 0 0.2 0.2 {}
T {output to vcm} 390 1876 0 1 0.2 0.2 {}
T {output to vcm} 570 1874 0 0 0.2 0.2 {}
N -1100 -400 800 -400 {lab=vdd}
N -1100 160 800 160 {lab=vss}
N -1100 20 -860 20 {lab=ibias}
N -1020 20 -1020 80 {lab=ibias}
N -980 50 -980 20 {lab=ibias}
N -980 80 -980 110 {lab=vss}
N -980 110 -980 160 {lab=vss}
N -860 20 -860 80 {lab=ibias}
N -860 80 -840 80 {lab=ibias}
N 0 -300 0 -330 {lab=vdd}
N 0 -330 0 -400 {lab=vdd}
N 0 -270 -40 -270 {lab=pb}
N -40 -300 -40 -240 {lab=pb}
N -300 -240 300 -240 {lab=pb}
N -300 -300 -300 -240 {lab=pb}
N 300 -300 300 -240 {lab=pb}
N 0 -240 0 -180 {lab=pb}
N -120 -180 120 -180 {lab=pb}
N -120 -150 -120 -180 {lab=pb}
N 120 -150 120 -180 {lab=pb}
N 0 10 0 -20 {lab=tail}
N -340 -20 340 -20 {lab=tail}
N 0 40 0 70 {lab=vss}
N 0 70 0 160 {lab=vss}
N -340 -90 -340 -20 {lab=tail}
N -340 -120 -240 -120 {lab=vss}
N -120 -90 -120 -20 {lab=tail}
N -120 -120 120 -120 {lab=vss}
N 340 -90 340 -20 {lab=tail}
N 240 -120 340 -120 {lab=vss}
N 120 -90 120 -20 {lab=tail}
N -340 -300 -340 -330 {lab=vdd}
N -340 -330 -340 -400 {lab=vdd}
N -340 -270 -340 -150 {lab=gn}
N 340 -300 340 -330 {lab=vdd}
N 340 -330 340 -400 {lab=vdd}
N 340 -270 340 -150 {lab=gp}
N -560 -300 -560 -330 {lab=vdd}
N -560 -330 -560 -400 {lab=vdd}
N -560 -270 -560 -220 {lab=gn}
N 560 -300 560 -330 {lab=vdd}
N 560 -330 560 -400 {lab=vdd}
N 560 -270 560 -220 {lab=gp}
N -740 -220 -340 -220 {lab=gn}
N -740 -220 -740 -300 {lab=gn}
N -740 -300 -760 -300 {lab=gn}
N -660 -220 -660 -190 {lab=gn}
N 340 -220 740 -220 {lab=gp}
N 740 -220 740 -300 {lab=gp}
N 740 -300 760 -300 {lab=gp}
N 660 -220 660 -190 {lab=gp}
N -800 -300 -800 -330 {lab=vdd}
N -800 -330 -800 -400 {lab=vdd}
N -800 -270 -800 50 {lab=outn}
N 800 -300 800 -330 {lab=vdd}
N 800 -330 800 -400 {lab=vdd}
N 800 -270 800 50 {lab=outp}
N -800 80 -800 110 {lab=vss}
N -800 110 -800 160 {lab=vss}
N 800 80 800 110 {lab=vss}
N 800 110 800 160 {lab=vss}
N -660 -130 -660 -100 {lab=zn}
N -660 -40 -660 -10 {lab=outn}
N -800 -10 -660 -10 {lab=outn}
N 660 -130 660 -100 {lab=zp}
N 660 -40 660 -10 {lab=outp}
N 660 -10 800 -10 {lab=outp}
N -900 -120 -800 -120 {lab=outn}
N 800 -120 900 -120 {lab=outp}
N -1040 270 -1040 250 {lab=outn}
N -880 270 -880 250 {lab=outn}
N -1040 330 -1040 350 {lab=sn}
N -880 330 -880 350 {lab=sn}
N -1140 300 -1040 300 {lab=vss}
N -880 300 -780 300 {lab=vdd}
N -600 270 -600 250 {lab=outn}
N -400 270 -400 250 {lab=outn}
N -600 330 -600 350 {lab=sn}
N -400 330 -400 350 {lab=sn}
N -700 300 -600 300 {lab=vss}
N -400 300 -300 300 {lab=vdd}
N -1120 250 -400 250 {lab=outn}
N -1040 350 -100 350 {lab=sn}
N -300 350 -300 380 {lab=sn}
N -100 350 -100 380 {lab=sn}
N 440 270 440 250 {lab=outp}
N 640 270 640 250 {lab=outp}
N 440 330 440 350 {lab=sp}
N 640 330 640 350 {lab=sp}
N 340 300 440 300 {lab=vss}
N 640 300 740 300 {lab=vdd}
N 920 270 920 250 {lab=outp}
N 1080 270 1080 250 {lab=outp}
N 920 330 920 350 {lab=sp}
N 1080 330 1080 350 {lab=sp}
N 820 300 920 300 {lab=vss}
N 1080 300 1180 300 {lab=vdd}
N 440 250 1140 250 {lab=outp}
N 100 350 1080 350 {lab=sp}
N 100 350 100 380 {lab=sp}
N 300 350 300 380 {lab=sp}
N -300 440 300 440 {lab=sense}
N 0 440 0 660 {lab=sense}
N -160 660 0 660 {lab=sense}
N -300 660 -200 660 {lab=vss}
N 200 660 300 660 {lab=vss}
N -200 690 0 690 {lab=cs1}
N -200 690 -200 750 {lab=cs1}
N 0 750 200 750 {lab=cs2}
N 200 690 200 750 {lab=cs2}
N -200 560 -200 530 {lab=vdd}
N -200 530 -200 500 {lab=vdd}
N -240 560 -240 610 {lab=cmfb}
N -320 610 -200 610 {lab=cmfb}
N -200 590 -200 630 {lab=cmfb}
N 200 560 200 530 {lab=vdd}
N 200 530 200 500 {lab=vdd}
N 240 560 240 610 {lab=cmo}
N 200 610 240 610 {lab=cmo}
N 200 590 200 630 {lab=cmo}
N -200 780 -200 810 {lab=vss}
N -200 810 -200 880 {lab=vss}
N 200 780 200 810 {lab=vss}
N 200 810 200 880 {lab=vss}
N -200 880 200 880 {lab=vss}
N -920 1080 -920 1060 {lab=fp}
N -720 1080 -720 1060 {lab=fp}
N -920 1140 -920 1160 {lab=inp}
N -720 1140 -720 1160 {lab=inp}
N -1020 1110 -920 1110 {lab=vss}
N -720 1110 -620 1110 {lab=vdd}
N -1100 1160 -720 1160 {lab=inp}
N -440 1080 -440 1060 {lab=fp}
N -280 1080 -280 1060 {lab=fp}
N -440 1140 -440 1160 {lab=vcm}
N -280 1140 -280 1160 {lab=vcm}
N -540 1110 -440 1110 {lab=vss}
N -280 1110 -180 1110 {lab=vdd}
N -440 1160 -280 1160 {lab=vcm}
N -360 1160 -360 1190 {lab=vcm}
N -920 1060 140 1060 {lab=fp}
N -40 1120 -40 1180 {lab=bp}
N 140 1120 140 1180 {lab=bp}
N -40 1180 980 1180 {lab=bp}
N 340 1200 340 1180 {lab=bp}
N 500 1200 500 1180 {lab=bp}
N 340 1260 340 1280 {lab=vcm}
N 500 1260 500 1280 {lab=vcm}
N 240 1230 340 1230 {lab=vss}
N 500 1230 600 1230 {lab=vdd}
N 340 1280 500 1280 {lab=vcm}
N 420 1280 420 1310 {lab=vcm}
N 780 1200 780 1180 {lab=bp}
N 980 1200 980 1180 {lab=bp}
N 780 1260 780 1280 {lab=outp}
N 980 1260 980 1280 {lab=outp}
N 680 1230 780 1230 {lab=vss}
N 980 1230 1080 1230 {lab=vdd}
N 780 1280 980 1280 {lab=outp}
N 860 1280 860 1310 {lab=outp}
N -920 1480 -920 1460 {lab=fn}
N -720 1480 -720 1460 {lab=fn}
N -920 1540 -920 1560 {lab=inn}
N -720 1540 -720 1560 {lab=inn}
N -1020 1510 -920 1510 {lab=vss}
N -720 1510 -620 1510 {lab=vdd}
N -1100 1560 -720 1560 {lab=inn}
N -440 1480 -440 1460 {lab=fn}
N -280 1480 -280 1460 {lab=fn}
N -440 1540 -440 1560 {lab=vcm}
N -280 1540 -280 1560 {lab=vcm}
N -540 1510 -440 1510 {lab=vss}
N -280 1510 -180 1510 {lab=vdd}
N -440 1560 -280 1560 {lab=vcm}
N -360 1560 -360 1590 {lab=vcm}
N -920 1460 140 1460 {lab=fn}
N -40 1520 -40 1580 {lab=bn}
N 140 1520 140 1580 {lab=bn}
N -40 1580 980 1580 {lab=bn}
N 340 1600 340 1580 {lab=bn}
N 500 1600 500 1580 {lab=bn}
N 340 1660 340 1680 {lab=vcm}
N 500 1660 500 1680 {lab=vcm}
N 240 1630 340 1630 {lab=vss}
N 500 1630 600 1630 {lab=vdd}
N 340 1680 500 1680 {lab=vcm}
N 420 1680 420 1710 {lab=vcm}
N 780 1600 780 1580 {lab=bn}
N 980 1600 980 1580 {lab=bn}
N 780 1660 780 1680 {lab=outn}
N 980 1660 980 1680 {lab=outn}
N 680 1630 780 1630 {lab=vss}
N 980 1630 1080 1630 {lab=vdd}
N 780 1680 980 1680 {lab=outn}
N 860 1680 860 1710 {lab=outn}
N -920 1820 -920 1800 {lab=gn}
N -760 1820 -760 1800 {lab=gn}
N -920 1800 -760 1800 {lab=gn}
N -840 1800 -840 1770 {lab=gn}
N -920 1880 -920 1900 {lab=gp}
N -760 1880 -760 1900 {lab=gp}
N -920 1900 -760 1900 {lab=gp}
N -840 1900 -840 1930 {lab=gp}
N -1020 1850 -920 1850 {lab=vss}
N -760 1850 -660 1850 {lab=vdd}
N -480 1820 -480 1800 {lab=outp}
N -320 1820 -320 1800 {lab=outp}
N -480 1800 -320 1800 {lab=outp}
N -400 1800 -400 1770 {lab=outp}
N -480 1880 -480 1900 {lab=outn}
N -320 1880 -320 1900 {lab=outn}
N -480 1900 -320 1900 {lab=outn}
N -400 1900 -400 1930 {lab=outn}
N -580 1850 -480 1850 {lab=vss}
N -320 1850 -220 1850 {lab=vdd}
N -40 1820 -40 1800 {lab=outp}
N 120 1820 120 1800 {lab=outp}
N -40 1800 120 1800 {lab=outp}
N 40 1800 40 1770 {lab=outp}
N -40 1880 -40 1900 {lab=vcm}
N 120 1880 120 1900 {lab=vcm}
N -40 1900 120 1900 {lab=vcm}
N 40 1900 40 1930 {lab=vcm}
N -140 1850 -40 1850 {lab=vss}
N 120 1850 220 1850 {lab=vdd}
N 400 1820 400 1800 {lab=outn}
N 560 1820 560 1800 {lab=outn}
N 400 1800 560 1800 {lab=outn}
N 480 1800 480 1770 {lab=outn}
N 400 1880 400 1900 {lab=vcm}
N 560 1880 560 1900 {lab=vcm}
N 400 1900 560 1900 {lab=vcm}
N 480 1900 480 1930 {lab=vcm}
N 300 1850 400 1850 {lab=vss}
N 560 1850 660 1850 {lab=vdd}
C {iopin.sym} -1100 1160 0 1 {name=p0 lab=inp}
C {iopin.sym} -1100 1560 0 1 {name=p1 lab=inn}
C {opin.sym} 900 -120 0 0 {name=p2 lab=outp}
C {opin.sym} -900 -120 0 1 {name=p3 lab=outn}
C {ipin.sym} -1300 1100 0 0 {name=p4 lab=vcm}
C {ipin.sym} -1300 1140 0 0 {name=p5 lab=rst}
C {ipin.sym} -1300 1180 0 0 {name=p6 lab=rstb}
C {ipin.sym} -1300 1220 0 0 {name=p7 lab=amp}
C {ipin.sym} -1300 1260 0 0 {name=p8 lab=ampb}
C {ipin.sym} -1100 20 0 0 {name=p9 lab=ibias}
C {iopin.sym} -1100 -400 0 1 {name=p10 lab=vdd}
C {iopin.sym} -1100 160 0 1 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -1000 80 0 0 {name=MB1 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 -300 0 0 {name=MB2 L=2 W=64 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0.004531 nrs=0.004531}
C {sky130_fd_pr/nfet_01v8.sym} -20 40 0 0 {name=MT L=2 W=80 nf=10 mult=1 model=nfet_01v8 spiceprefix=X ad=11.6 as=13.92 pd=82.9 ps=99.48 nrd=0.003625 nrs=0.003625}
C {lab_pin.sym} -40 40 0 0 {name=l3 lab=ibias}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -360 -120 0 0 {name=M1 L=0.75 W=32 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0.009062 nrs=0.009062}
C {lab_pin.sym} -380 -120 0 0 {name=l4 lab=inp}
C {lab_pin.sym} -240 -120 0 1 {name=l5 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 -120 0 1 {name=M2 L=0.75 W=32 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0.009062 nrs=0.009062}
C {lab_pin.sym} 380 -120 0 1 {name=l6 lab=inn}
C {lab_pin.sym} 240 -120 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -140 -120 0 0 {name=M1R L=0.75 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625}
C {lab_pin.sym} -160 -120 0 0 {name=l8 lab=inp}
C {lab_pin.sym} 0 -120 1 0 {name=l9 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 140 -120 0 1 {name=M2R L=0.75 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625}
C {lab_pin.sym} 160 -120 0 1 {name=l10 lab=inn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -320 -300 0 1 {name=M3 L=2 W=96 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=13.92 as=15.66 pd=100.6 ps=113.2 nrd=0.003021 nrs=0.003021}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -300 0 0 {name=M4 L=2 W=96 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=13.92 as=15.66 pd=100.6 ps=113.2 nrd=0.003021 nrs=0.003021}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -580 -300 0 0 {name=M5 L=0.75 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833}
C {lab_pin.sym} -600 -300 0 0 {name=l11 lab=cmfb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -300 0 1 {name=M6 L=0.75 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833}
C {lab_pin.sym} 600 -300 0 1 {name=l12 lab=cmfb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -780 -300 0 1 {name=M7 L=1 W=120 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=17.4 as=18.85 pd=127 ps=137.5 nrd=0.002417 nrs=0.002417}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -300 0 0 {name=M8 L=1 W=120 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=17.4 as=18.85 pd=127 ps=137.5 nrd=0.002417 nrs=0.002417}
C {sky130_fd_pr/nfet_01v8.sym} -820 80 0 0 {name=M9 L=4 W=176 nf=16 mult=1 model=nfet_01v8 spiceprefix=X ad=25.52 as=28.71 pd=180.6 ps=203.2 nrd=0.001648 nrs=0.001648}
C {sky130_fd_pr/nfet_01v8.sym} 820 80 0 1 {name=M10 L=4 W=176 nf=16 mult=1 model=nfet_01v8 spiceprefix=X ad=25.52 as=28.71 pd=180.6 ps=203.2 nrd=0.001648 nrs=0.001648}
C {lab_pin.sym} 840 80 0 1 {name=l19 lab=ibias}
C {sky130_fd_pr/res_high_po.sym} -660 -160 0 0 {name=RZ1 W=1.41 L=8 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} -680 -160 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 660 -160 0 1 {name=RZ2 W=1.41 L=8 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 680 -160 0 1 {name=l21 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -660 -70 0 0 {name=CC1 model=cap_mim_m3_1 W=11.4 L=11.4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -70 0 1 {name=CC2 model=cap_mim_m3_1 W=11.4 L=11.4 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -180 660 0 1 {name=MC1 L=0.5 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625}
C {lab_pin.sym} -300 660 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 660 0 0 {name=MC2 L=0.5 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625}
C {lab_pin.sym} 160 660 0 0 {name=l31 lab=vcm}
C {lab_pin.sym} 300 660 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 720 0 0 {name=RC1 W=0.35 L=13 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} -20 720 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -220 560 0 0 {name=MC3 L=0.75 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833}
C {lab_pin.sym} -200 500 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} -320 610 0 0 {name=l35 lab=cmfb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 560 0 1 {name=MC4 L=0.75 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833}
C {lab_pin.sym} 200 500 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -220 780 0 0 {name=MCT1 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625}
C {lab_pin.sym} -240 780 0 0 {name=l37 lab=ibias}
C {sky130_fd_pr/nfet_01v8.sym} 220 780 0 1 {name=MCT2 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625}
C {lab_pin.sym} 240 780 0 1 {name=l38 lab=ibias}
C {lab_pin.sym} -200 880 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 410 0 1 {name=RS1 W=0.35 L=540 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 320 410 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -300 410 0 0 {name=RS2 W=0.35 L=540 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} -320 410 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 410 0 1 {name=CS1 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 410 0 0 {name=CS2 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 300 0 1 {name=MS1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 960 300 0 1 {name=l56 lab=rst}
C {lab_pin.sym} 820 300 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 300 2 1 {name=MS2 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 1040 300 0 0 {name=l58 lab=rstb}
C {lab_pin.sym} 1180 300 0 1 {name=l59 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 300 0 1 {name=MS3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 480 300 0 1 {name=l60 lab=amp}
C {lab_pin.sym} 340 300 0 0 {name=l61 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 300 2 1 {name=MS4 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 600 300 0 0 {name=l62 lab=ampb}
C {lab_pin.sym} 740 300 0 1 {name=l63 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1020 300 0 1 {name=MS5 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} -1000 300 0 1 {name=l64 lab=rst}
C {lab_pin.sym} -1140 300 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -900 300 2 1 {name=MS6 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} -920 300 0 0 {name=l66 lab=rstb}
C {lab_pin.sym} -780 300 0 1 {name=l67 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -580 300 0 1 {name=MS7 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} -560 300 0 1 {name=l68 lab=amp}
C {lab_pin.sym} -700 300 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -420 300 2 1 {name=MS8 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} -440 300 0 0 {name=l70 lab=ampb}
C {lab_pin.sym} -300 300 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} -1120 250 0 0 {name=l72 lab=outn}
C {lab_pin.sym} 1140 250 0 1 {name=l73 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} -40 1090 0 0 {name=CF1 model=cap_mim_m3_1 W=5.39 L=5.39 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 1090 0 0 {name=CF2 model=cap_mim_m3_1 W=5.39 L=5.39 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -40 1490 0 0 {name=CF3 model=cap_mim_m3_1 W=5.39 L=5.39 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 1490 0 0 {name=CF4 model=cap_mim_m3_1 W=5.39 L=5.39 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -900 1110 0 1 {name=MF1 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} -880 1110 0 1 {name=l74 lab=amp}
C {lab_pin.sym} -1020 1110 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -740 1110 2 1 {name=MF2 L=0.35 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625}
C {lab_pin.sym} -760 1110 0 0 {name=l76 lab=ampb}
C {lab_pin.sym} -620 1110 0 1 {name=l77 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -900 1510 0 1 {name=MF3 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} -880 1510 0 1 {name=l78 lab=amp}
C {lab_pin.sym} -1020 1510 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -740 1510 2 1 {name=MF4 L=0.35 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625}
C {lab_pin.sym} -760 1510 0 0 {name=l80 lab=ampb}
C {lab_pin.sym} -620 1510 0 1 {name=l81 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1230 0 1 {name=MF5 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 820 1230 0 1 {name=l82 lab=amp}
C {lab_pin.sym} 680 1230 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 1230 2 1 {name=MF6 L=0.35 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625}
C {lab_pin.sym} 940 1230 0 0 {name=l84 lab=ampb}
C {lab_pin.sym} 1080 1230 0 1 {name=l85 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1630 0 1 {name=MF7 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 820 1630 0 1 {name=l86 lab=amp}
C {lab_pin.sym} 680 1630 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 1630 2 1 {name=MF8 L=0.35 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625}
C {lab_pin.sym} 940 1630 0 0 {name=l88 lab=ampb}
C {lab_pin.sym} 1080 1630 0 1 {name=l89 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -420 1110 0 1 {name=MF9 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} -400 1110 0 1 {name=l90 lab=rst}
C {lab_pin.sym} -540 1110 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 1110 2 1 {name=MF10 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} -320 1110 0 0 {name=l92 lab=rstb}
C {lab_pin.sym} -180 1110 0 1 {name=l93 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -420 1510 0 1 {name=MF11 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} -400 1510 0 1 {name=l94 lab=rst}
C {lab_pin.sym} -540 1510 0 0 {name=l95 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 1510 2 1 {name=MF12 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} -320 1510 0 0 {name=l96 lab=rstb}
C {lab_pin.sym} -180 1510 0 1 {name=l97 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 1230 0 1 {name=MF13 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 380 1230 0 1 {name=l98 lab=rst}
C {lab_pin.sym} 240 1230 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 1230 2 1 {name=MF14 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 460 1230 0 0 {name=l100 lab=rstb}
C {lab_pin.sym} 600 1230 0 1 {name=l101 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 1630 0 1 {name=MF15 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {lab_pin.sym} 380 1630 0 1 {name=l102 lab=rst}
C {lab_pin.sym} 240 1630 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 1630 2 1 {name=MF16 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 460 1630 0 0 {name=l104 lab=rstb}
C {lab_pin.sym} 600 1630 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} -360 1190 0 1 {name=l106 lab=vcm}
C {lab_pin.sym} 420 1310 0 1 {name=l107 lab=vcm}
C {lab_pin.sym} 860 1310 0 1 {name=l108 lab=outp}
C {lab_pin.sym} -360 1590 0 1 {name=l109 lab=vcm}
C {lab_pin.sym} 420 1710 0 1 {name=l110 lab=vcm}
C {lab_pin.sym} 860 1710 0 1 {name=l111 lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -900 1850 0 1 {name=MR1 L=0.15 W=16 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.01812 nrs=0.01812}
C {lab_pin.sym} -880 1850 0 1 {name=l120 lab=rst}
C {lab_pin.sym} -1020 1850 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -780 1850 2 1 {name=MR2 L=0.35 W=16 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.01812 nrs=0.01812}
C {lab_pin.sym} -800 1850 0 0 {name=l122 lab=rstb}
C {lab_pin.sym} -660 1850 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} -840 1770 0 1 {name=l124 lab=gn}
C {lab_pin.sym} -840 1930 0 1 {name=l125 lab=gp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -460 1850 0 1 {name=MR3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} -440 1850 0 1 {name=l126 lab=rst}
C {lab_pin.sym} -580 1850 0 0 {name=l127 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -340 1850 2 1 {name=MR4 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} -360 1850 0 0 {name=l128 lab=rstb}
C {lab_pin.sym} -220 1850 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} -400 1770 0 1 {name=l130 lab=outp}
C {lab_pin.sym} -400 1930 0 1 {name=l131 lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -20 1850 0 1 {name=MR5 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 0 1850 0 1 {name=l132 lab=rst}
C {lab_pin.sym} -140 1850 0 0 {name=l133 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1850 2 1 {name=MR6 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 80 1850 0 0 {name=l134 lab=rstb}
C {lab_pin.sym} 220 1850 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 40 1770 0 1 {name=l136 lab=outp}
C {lab_pin.sym} 40 1930 0 1 {name=l137 lab=vcm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1850 0 1 {name=MR7 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {lab_pin.sym} 440 1850 0 1 {name=l138 lab=rst}
C {lab_pin.sym} 300 1850 0 0 {name=l139 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 1850 2 1 {name=MR8 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {lab_pin.sym} 520 1850 0 0 {name=l140 lab=rstb}
C {lab_pin.sym} 660 1850 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 480 1770 0 1 {name=l142 lab=outn}
C {lab_pin.sym} 480 1930 0 1 {name=l143 lab=vcm}
C {lab_wire.sym} -340 -190 0 1 {name=l144 lab=gn}
C {lab_wire.sym} 340 -190 0 0 {name=l145 lab=gp}
C {lab_wire.sym} -230 -20 0 1 {name=l146 lab=tail}
C {lab_wire.sym} -200 -240 0 1 {name=l147 lab=pb}
C {lab_wire.sym} -660 -115 0 1 {name=l148 lab=zn}
C {lab_wire.sym} 660 -115 0 0 {name=l149 lab=zp}
C {lab_wire.sym} -180 350 0 1 {name=l150 lab=sn}
C {lab_wire.sym} 180 350 0 0 {name=l151 lab=sp}
C {lab_wire.sym} 0 550 0 1 {name=l152 lab=sense}
C {lab_wire.sym} -100 690 0 1 {name=l153 lab=cs1}
C {lab_wire.sym} 100 750 0 1 {name=l154 lab=cs2}
C {lab_wire.sym} 220 610 0 1 {name=l155 lab=cmo}
C {lab_wire.sym} -200 1060 0 1 {name=l156 lab=fp}
C {lab_wire.sym} 200 1180 0 1 {name=l157 lab=bp}
C {lab_wire.sym} -200 1460 0 1 {name=l158 lab=fn}
C {lab_wire.sym} 200 1580 0 1 {name=l159 lab=bn}
