v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {STAGE 1: TOP PLATE OPENS, THEN THE INPUT SWITCHES, THEN THE DAC TAKES THE BOTTOM PLATES} -80 -320 0 0 0.3 0.3 {}
T {AMPLIFIER: RESET AND AMPLIFICATION NEVER OVERLAP} -80 480 0 0 0.3 0.3 {}
T {STAGE 2: TOP PLATE OPENS, THEN THE TRANSMISSION GATES, THEN THE DAC} -80 1280 0 0 0.3 0.3 {}
T {WIRE ESTIMATES} -80 1900 0 0 0.3 0.3 {}
T {Each wire estimate Cw is drawn on the net that it stands for.} -80 1950 0 0 0.2 0.2 {}
T {input buffer, light load
on the logic} 130 135 0 0 0.2 0.2 {}
T {buffered trk1} 370 135 0 0 0.2 0.2 {}
T {delay step: both edges wait on a
long NMOS, which moves less over
corners than a long PMOS} 610 135 0 0 0.2 0.2 {}
T {longer than M5 so that rising
and falling steps match; 0.43 to
0.81 ns a step from ff_hot to
ss_cold} 850 135 0 0 0.2 0.2 {}
T {squares the slow ramp, so every
gate on a1 sees a sharp edge} 1090 135 0 0 0.2 0.2 {}
T {next delay step} 1570 135 0 0 0.2 0.2 {}
T {NAND: the top plate follows the
early edge down; 4 um for the
eight top-plate PMOS gates} 2740 110 0 0 0.2 0.2 {}
T {drives eight top-plate gates,
four a side} 3090 135 0 0 0.2 0.2 {}
T {input switches follow
one step later} 3430 135 0 0 0.2 0.2 {}
T {drives both bootstraps} 3670 135 0 0 0.2 0.2 {}
T {NOR: the DAC waits
for the late edge} 4070 135 0 0 0.2 0.2 {}
T {drives four NOR gates
and the dummy} 4470 135 0 0 0.2 0.2 {}
T {delay nodes} 715 55 0 0 0.2 0.2 {}
T {to the stage-1
top-plate gates} 2935 55 0 0 0.2 0.2 {}
T {to the stage-1 top-plate gates} 3175 55 0 0 0.2 0.2 {}
T {to both
bootstraps} 3475 55 0 0 0.2 0.2 {}
T {to both bootstraps} 3775 55 0 0 0.2 0.2 {}
T {along the stage-1
switch bank} 4575 55 0 0 0.2 0.2 {}
T {input buffer} 130 935 0 0 0.2 0.2 {}
T {delay step, long NMOS
as in stage 1} 610 935 0 0 0.2 0.2 {}
T {inverted r1, one gate late} 1570 935 0 0 0.2 0.2 {}
T {NAND: reset ends on the early
edge, starts on the late one} 1840 860 0 0 0.2 0.2 {}
T {30 um of NMOS gates in the
amplifier, and the rstb driver} 2370 935 0 0 0.2 0.2 {}
T {44 um of PMOS gates at L = 0.35} 2710 935 0 0 0.2 0.2 {}
T {NAND of rb and r1n: rb is one
gate early and r1n one gate late,
so amplification loses a gate at
each end and both of its steps
match} 2950 860 0 0 0.2 0.2 {}
T {20 um of NMOS gates,
and the ampb driver} 3490 935 0 0 0.2 0.2 {}
T {40 um of PMOS gates at L = 0.35} 3810 935 0 0 0.2 0.2 {}
T {into the amplifier} 2515 855 0 0 0.2 0.2 {}
T {into the amplifier} 2795 855 0 0 0.2 0.2 {}
T {into the amplifier} 3635 855 0 0 0.2 0.2 {}
T {into the amplifier} 3895 855 0 0 0.2 0.2 {}
T {input buffer} 130 1735 0 0 0.2 0.2 {}
T {delay step, long NMOS
as in stage 1} 610 1735 0 0 0.2 0.2 {}
T {also drives the gate taper} 1330 1735 0 0 0.2 0.2 {}
T {next delay step} 1570 1735 0 0 0.2 0.2 {}
T {NAND: the top plate follows the
early edge down; 2 um for both
top-plate PMOS gates} 2740 1710 0 0 0.2 0.2 {}
T {drives two top-plate gates} 3090 1735 0 0 0.2 0.2 {}
T {taper toward the fourteen
transmission gates} 3430 1735 0 0 0.2 0.2 {}
T {28 um of NMOS gates and the
tg2b driver, two gates after t1
like top2 and trkd2} 3670 1735 0 0 0.2 0.2 {}
T {56 um of PMOS gates at L = 0.35,
180 fF, one gate after tg2} 4010 1735 0 0 0.2 0.2 {}
T {NOR: the DAC waits
for the late edge} 4390 1735 0 0 0.2 0.2 {}
T {drives six NOR gates
and the dummy} 4790 1735 0 0 0.2 0.2 {}
T {to both stage-2
top-plate gates} 2935 1655 0 0 0.2 0.2 {}
T {to both stage-2 top-plate gates} 3175 1655 0 0 0.2 0.2 {}
T {along fourteen
transmission gates} 3815 1655 0 0 0.2 0.2 {}
T {along fourteen
transmission gates} 4095 1655 0 0 0.2 0.2 {}
T {along the stage-2
switch bank} 4895 1655 0 0 0.2 0.2 {}
N -80 -220 4620 -220 {}
N -80 220 4620 220 {}
N -80 0 60 0 {}
N 60 -100 80 -100 {}
N 60 100 80 100 {}
N 60 -100 60 100 {}
N 120 -70 120 70 {}
N 120 -100 120 -130 {}
N 120 -130 120 -220 {}
N 120 100 120 130 {}
N 120 130 120 220 {}
N 120 0 300 0 {}
N 300 -100 320 -100 {}
N 300 100 320 100 {}
N 300 -100 300 100 {}
N 360 -70 360 70 {}
N 360 -100 360 -130 {}
N 360 -130 360 -220 {}
N 360 100 360 130 {}
N 360 130 360 220 {}
N 360 0 540 0 {}
N 540 -100 560 -100 {}
N 540 100 560 100 {}
N 540 -100 540 100 {}
N 600 -70 600 70 {}
N 600 -100 600 -130 {}
N 600 -130 600 -220 {}
N 600 100 600 130 {}
N 600 130 600 220 {}
N 600 0 780 0 {}
N 700 0 700 10 {}
N 780 -100 800 -100 {}
N 780 100 800 100 {}
N 780 -100 780 100 {}
N 840 -70 840 70 {}
N 840 -100 840 -130 {}
N 840 -130 840 -220 {}
N 840 100 840 130 {}
N 840 130 840 220 {}
N 840 0 1020 0 {}
N 940 0 940 10 {}
N 1020 -100 1040 -100 {}
N 1020 100 1040 100 {}
N 1020 -100 1020 100 {}
N 1080 -70 1080 70 {}
N 1080 -100 1080 -130 {}
N 1080 -130 1080 -220 {}
N 1080 100 1080 130 {}
N 1080 130 1080 220 {}
N 1080 0 1260 0 {}
N 1180 0 1180 10 {}
N 1260 -100 1280 -100 {}
N 1260 100 1280 100 {}
N 1260 -100 1260 100 {}
N 1320 -70 1320 70 {}
N 1320 -100 1320 -130 {}
N 1320 -130 1320 -220 {}
N 1320 100 1320 130 {}
N 1320 130 1320 220 {}
N 1320 0 1500 0 {}
N 1420 0 1420 10 {}
N 1500 -100 1520 -100 {}
N 1500 100 1520 100 {}
N 1500 -100 1500 100 {}
N 1560 -70 1560 70 {}
N 1560 -100 1560 -130 {}
N 1560 -130 1560 -220 {}
N 1560 100 1560 130 {}
N 1560 130 1560 220 {}
N 1560 0 1740 0 {}
N 1660 0 1660 10 {}
N 1740 -100 1760 -100 {}
N 1740 100 1760 100 {}
N 1740 -100 1740 100 {}
N 1800 -70 1800 70 {}
N 1800 -100 1800 -130 {}
N 1800 -130 1800 -220 {}
N 1800 100 1800 130 {}
N 1800 130 1800 220 {}
N 1800 0 1980 0 {}
N 1900 0 1900 10 {}
N 1980 -100 2000 -100 {}
N 1980 100 2000 100 {}
N 1980 -100 1980 100 {}
N 2040 -70 2040 70 {}
N 2040 -100 2040 -130 {}
N 2040 -130 2040 -220 {}
N 2040 100 2040 130 {}
N 2040 130 2040 220 {}
N 2040 0 2220 0 {}
N 2140 0 2140 10 {}
N 2220 -100 2240 -100 {}
N 2220 100 2240 100 {}
N 2220 -100 2220 100 {}
N 2280 -70 2280 70 {}
N 2280 -100 2280 -130 {}
N 2280 -130 2280 -220 {}
N 2280 100 2280 130 {}
N 2280 130 2280 220 {}
N 2280 0 2420 0 {}
N 2380 0 2380 10 {}
N 2640 -100 2640 -130 {}
N 2640 -130 2640 -220 {}
N 2640 -70 2640 40 {}
N 2800 -100 2800 -130 {}
N 2800 -130 2800 -220 {}
N 2800 -70 2800 0 {}
N 2640 0 2800 0 {}
N 2640 100 2640 130 {}
N 2640 160 2640 190 {}
N 2640 190 2640 220 {}
N 2640 70 2680 70 {}
N 2800 0 3020 0 {}
N 2880 0 2880 -60 {}
N 2920 0 2920 10 {}
N 3020 -100 3040 -100 {}
N 3020 100 3040 100 {}
N 3020 -100 3020 100 {}
N 3080 -70 3080 70 {}
N 3080 -100 3080 -130 {}
N 3080 -130 3080 -220 {}
N 3080 100 3080 130 {}
N 3080 130 3080 220 {}
N 3080 0 3200 0 {}
N 3160 0 3160 10 {}
N 3320 0 3360 0 {}
N 3360 -100 3380 -100 {}
N 3360 100 3380 100 {}
N 3360 -100 3360 100 {}
N 3420 -70 3420 70 {}
N 3420 -100 3420 -130 {}
N 3420 -130 3420 -220 {}
N 3420 100 3420 130 {}
N 3420 130 3420 220 {}
N 3420 0 3600 0 {}
N 3460 0 3460 10 {}
N 3520 0 3520 -60 {}
N 3600 -100 3620 -100 {}
N 3600 100 3620 100 {}
N 3600 -100 3600 100 {}
N 3660 -70 3660 70 {}
N 3660 -100 3660 -130 {}
N 3660 -130 3660 -220 {}
N 3660 100 3660 130 {}
N 3660 130 3660 220 {}
N 3660 0 3800 0 {}
N 3760 0 3760 10 {}
N 4060 100 4060 130 {}
N 4060 130 4060 220 {}
N 4220 100 4220 130 {}
N 4220 130 4220 220 {}
N 4060 70 4060 0 {}
N 4220 70 4220 -40 {}
N 4060 0 4220 0 {}
N 4220 -160 4220 -190 {}
N 4220 -190 4220 -220 {}
N 4220 -130 4220 -100 {}
N 4220 -70 4260 -70 {}
N 4220 0 4400 0 {}
N 4400 -100 4420 -100 {}
N 4400 100 4420 100 {}
N 4400 -100 4400 100 {}
N 4460 -70 4460 70 {}
N 4460 -100 4460 -130 {}
N 4460 -130 4460 -220 {}
N 4460 100 4460 130 {}
N 4460 130 4460 220 {}
N 4460 0 4600 0 {}
N 4560 0 4560 10 {}
N -80 580 3960 580 {}
N -80 1020 3960 1020 {}
N -80 800 60 800 {}
N 60 700 80 700 {}
N 60 900 80 900 {}
N 60 700 60 900 {}
N 120 730 120 870 {}
N 120 700 120 670 {}
N 120 670 120 580 {}
N 120 900 120 930 {}
N 120 930 120 1020 {}
N 120 800 300 800 {}
N 300 700 320 700 {}
N 300 900 320 900 {}
N 300 700 300 900 {}
N 360 730 360 870 {}
N 360 700 360 670 {}
N 360 670 360 580 {}
N 360 900 360 930 {}
N 360 930 360 1020 {}
N 360 800 540 800 {}
N 540 700 560 700 {}
N 540 900 560 900 {}
N 540 700 540 900 {}
N 600 730 600 870 {}
N 600 700 600 670 {}
N 600 670 600 580 {}
N 600 900 600 930 {}
N 600 930 600 1020 {}
N 600 800 780 800 {}
N 700 800 700 810 {}
N 780 700 800 700 {}
N 780 900 800 900 {}
N 780 700 780 900 {}
N 840 730 840 870 {}
N 840 700 840 670 {}
N 840 670 840 580 {}
N 840 900 840 930 {}
N 840 930 840 1020 {}
N 840 800 1020 800 {}
N 940 800 940 810 {}
N 1020 700 1040 700 {}
N 1020 900 1040 900 {}
N 1020 700 1020 900 {}
N 1080 730 1080 870 {}
N 1080 700 1080 670 {}
N 1080 670 1080 580 {}
N 1080 900 1080 930 {}
N 1080 930 1080 1020 {}
N 1080 800 1260 800 {}
N 1180 800 1180 810 {}
N 1260 700 1280 700 {}
N 1260 900 1280 900 {}
N 1260 700 1260 900 {}
N 1320 730 1320 870 {}
N 1320 700 1320 670 {}
N 1320 670 1320 580 {}
N 1320 900 1320 930 {}
N 1320 930 1320 1020 {}
N 1320 800 1500 800 {}
N 1420 800 1420 810 {}
N 1500 700 1520 700 {}
N 1500 900 1520 900 {}
N 1500 700 1500 900 {}
N 1560 730 1560 870 {}
N 1560 700 1560 670 {}
N 1560 670 1560 580 {}
N 1560 900 1560 930 {}
N 1560 930 1560 1020 {}
N 1560 800 1700 800 {}
N 1920 700 1920 670 {}
N 1920 670 1920 580 {}
N 1920 730 1920 800 {}
N 2080 700 2080 670 {}
N 2080 670 2080 580 {}
N 2080 730 2080 840 {}
N 1920 800 2080 800 {}
N 2080 900 2080 930 {}
N 2080 960 2080 990 {}
N 2080 990 2080 1020 {}
N 2080 870 2120 870 {}
N 2080 800 2300 800 {}
N 2300 700 2320 700 {}
N 2300 900 2320 900 {}
N 2300 700 2300 900 {}
N 2360 730 2360 870 {}
N 2360 700 2360 670 {}
N 2360 670 2360 580 {}
N 2360 900 2360 930 {}
N 2360 930 2360 1020 {}
N 2360 800 2640 800 {}
N 2440 800 2440 740 {}
N 2500 800 2500 810 {}
N 2640 700 2660 700 {}
N 2640 900 2660 900 {}
N 2640 700 2640 900 {}
N 2700 730 2700 870 {}
N 2700 700 2700 670 {}
N 2700 670 2700 580 {}
N 2700 900 2700 930 {}
N 2700 930 2700 1020 {}
N 2700 800 2820 800 {}
N 2780 800 2780 810 {}
N 3040 700 3040 670 {}
N 3040 670 3040 580 {}
N 3040 730 3040 800 {}
N 3200 700 3200 670 {}
N 3200 670 3200 580 {}
N 3200 730 3200 840 {}
N 3040 800 3200 800 {}
N 3200 900 3200 930 {}
N 3200 960 3200 990 {}
N 3200 990 3200 1020 {}
N 3200 870 3240 870 {}
N 3200 800 3420 800 {}
N 3420 700 3440 700 {}
N 3420 900 3440 900 {}
N 3420 700 3420 900 {}
N 3480 730 3480 870 {}
N 3480 700 3480 670 {}
N 3480 670 3480 580 {}
N 3480 900 3480 930 {}
N 3480 930 3480 1020 {}
N 3480 800 3740 800 {}
N 3560 800 3560 740 {}
N 3620 800 3620 810 {}
N 3740 700 3760 700 {}
N 3740 900 3760 900 {}
N 3740 700 3740 900 {}
N 3800 730 3800 870 {}
N 3800 700 3800 670 {}
N 3800 670 3800 580 {}
N 3800 900 3800 930 {}
N 3800 930 3800 1020 {}
N 3800 800 3920 800 {}
N 3880 800 3880 810 {}
N -80 1380 4940 1380 {}
N -80 1820 4940 1820 {}
N -80 1600 60 1600 {}
N 60 1500 80 1500 {}
N 60 1700 80 1700 {}
N 60 1500 60 1700 {}
N 120 1530 120 1670 {}
N 120 1500 120 1470 {}
N 120 1470 120 1380 {}
N 120 1700 120 1730 {}
N 120 1730 120 1820 {}
N 120 1600 300 1600 {}
N 300 1500 320 1500 {}
N 300 1700 320 1700 {}
N 300 1500 300 1700 {}
N 360 1530 360 1670 {}
N 360 1500 360 1470 {}
N 360 1470 360 1380 {}
N 360 1700 360 1730 {}
N 360 1730 360 1820 {}
N 360 1600 540 1600 {}
N 540 1500 560 1500 {}
N 540 1700 560 1700 {}
N 540 1500 540 1700 {}
N 600 1530 600 1670 {}
N 600 1500 600 1470 {}
N 600 1470 600 1380 {}
N 600 1700 600 1730 {}
N 600 1730 600 1820 {}
N 600 1600 780 1600 {}
N 700 1600 700 1610 {}
N 780 1500 800 1500 {}
N 780 1700 800 1700 {}
N 780 1500 780 1700 {}
N 840 1530 840 1670 {}
N 840 1500 840 1470 {}
N 840 1470 840 1380 {}
N 840 1700 840 1730 {}
N 840 1730 840 1820 {}
N 840 1600 1020 1600 {}
N 940 1600 940 1610 {}
N 1020 1500 1040 1500 {}
N 1020 1700 1040 1700 {}
N 1020 1500 1020 1700 {}
N 1080 1530 1080 1670 {}
N 1080 1500 1080 1470 {}
N 1080 1470 1080 1380 {}
N 1080 1700 1080 1730 {}
N 1080 1730 1080 1820 {}
N 1080 1600 1260 1600 {}
N 1180 1600 1180 1610 {}
N 1260 1500 1280 1500 {}
N 1260 1700 1280 1700 {}
N 1260 1500 1260 1700 {}
N 1320 1530 1320 1670 {}
N 1320 1500 1320 1470 {}
N 1320 1470 1320 1380 {}
N 1320 1700 1320 1730 {}
N 1320 1730 1320 1820 {}
N 1320 1600 1500 1600 {}
N 1420 1600 1420 1610 {}
N 1500 1500 1520 1500 {}
N 1500 1700 1520 1700 {}
N 1500 1500 1500 1700 {}
N 1560 1530 1560 1670 {}
N 1560 1500 1560 1470 {}
N 1560 1470 1560 1380 {}
N 1560 1700 1560 1730 {}
N 1560 1730 1560 1820 {}
N 1560 1600 1740 1600 {}
N 1660 1600 1660 1610 {}
N 1740 1500 1760 1500 {}
N 1740 1700 1760 1700 {}
N 1740 1500 1740 1700 {}
N 1800 1530 1800 1670 {}
N 1800 1500 1800 1470 {}
N 1800 1470 1800 1380 {}
N 1800 1700 1800 1730 {}
N 1800 1730 1800 1820 {}
N 1800 1600 1980 1600 {}
N 1900 1600 1900 1610 {}
N 1980 1500 2000 1500 {}
N 1980 1700 2000 1700 {}
N 1980 1500 1980 1700 {}
N 2040 1530 2040 1670 {}
N 2040 1500 2040 1470 {}
N 2040 1470 2040 1380 {}
N 2040 1700 2040 1730 {}
N 2040 1730 2040 1820 {}
N 2040 1600 2220 1600 {}
N 2140 1600 2140 1610 {}
N 2220 1500 2240 1500 {}
N 2220 1700 2240 1700 {}
N 2220 1500 2220 1700 {}
N 2280 1530 2280 1670 {}
N 2280 1500 2280 1470 {}
N 2280 1470 2280 1380 {}
N 2280 1700 2280 1730 {}
N 2280 1730 2280 1820 {}
N 2280 1600 2420 1600 {}
N 2380 1600 2380 1610 {}
N 2640 1500 2640 1470 {}
N 2640 1470 2640 1380 {}
N 2640 1530 2640 1640 {}
N 2800 1500 2800 1470 {}
N 2800 1470 2800 1380 {}
N 2800 1530 2800 1600 {}
N 2640 1600 2800 1600 {}
N 2640 1700 2640 1730 {}
N 2640 1760 2640 1790 {}
N 2640 1790 2640 1820 {}
N 2640 1670 2680 1670 {}
N 2800 1600 3020 1600 {}
N 2880 1600 2880 1540 {}
N 2920 1600 2920 1610 {}
N 3020 1500 3040 1500 {}
N 3020 1700 3040 1700 {}
N 3020 1500 3020 1700 {}
N 3080 1530 3080 1670 {}
N 3080 1500 3080 1470 {}
N 3080 1470 3080 1380 {}
N 3080 1700 3080 1730 {}
N 3080 1730 3080 1820 {}
N 3080 1600 3200 1600 {}
N 3160 1600 3160 1610 {}
N 3320 1600 3360 1600 {}
N 3360 1500 3380 1500 {}
N 3360 1700 3380 1700 {}
N 3360 1500 3360 1700 {}
N 3420 1530 3420 1670 {}
N 3420 1500 3420 1470 {}
N 3420 1470 3420 1380 {}
N 3420 1700 3420 1730 {}
N 3420 1730 3420 1820 {}
N 3420 1600 3600 1600 {}
N 3600 1500 3620 1500 {}
N 3600 1700 3620 1700 {}
N 3600 1500 3600 1700 {}
N 3660 1530 3660 1670 {}
N 3660 1500 3660 1470 {}
N 3660 1470 3660 1380 {}
N 3660 1700 3660 1730 {}
N 3660 1730 3660 1820 {}
N 3660 1600 3940 1600 {}
N 3740 1600 3740 1540 {}
N 3800 1600 3800 1610 {}
N 3940 1500 3960 1500 {}
N 3940 1700 3960 1700 {}
N 3940 1500 3940 1700 {}
N 4000 1530 4000 1670 {}
N 4000 1500 4000 1470 {}
N 4000 1470 4000 1380 {}
N 4000 1700 4000 1730 {}
N 4000 1730 4000 1820 {}
N 4000 1600 4120 1600 {}
N 4080 1600 4080 1610 {}
N 4380 1700 4380 1730 {}
N 4380 1730 4380 1820 {}
N 4540 1700 4540 1730 {}
N 4540 1730 4540 1820 {}
N 4380 1670 4380 1600 {}
N 4540 1670 4540 1560 {}
N 4380 1600 4540 1600 {}
N 4540 1440 4540 1410 {}
N 4540 1410 4540 1380 {}
N 4540 1470 4540 1500 {}
N 4540 1530 4580 1530 {}
N 4540 1600 4720 1600 {}
N 4720 1500 4740 1500 {}
N 4720 1700 4740 1700 {}
N 4720 1500 4720 1700 {}
N 4780 1530 4780 1670 {}
N 4780 1500 4780 1470 {}
N 4780 1470 4780 1380 {}
N 4780 1700 4780 1730 {}
N 4780 1730 4780 1820 {}
N 4780 1600 4920 1600 {}
N 4880 1600 4880 1610 {}
C {ipin.sym} -80 0 0 0 {name=p0 lab=trk1}
C {ipin.sym} -80 800 0 0 {name=p1 lab=rst_amp}
C {ipin.sym} -80 1600 0 0 {name=p2 lab=trk2}
C {opin.sym} 3200 0 0 0 {name=p3 lab=top1}
C {opin.sym} 2880 -60 0 0 {name=p4 lab=top1b}
C {opin.sym} 3800 0 0 0 {name=p5 lab=smp1}
C {opin.sym} 3520 -60 0 0 {name=p6 lab=smp1b}
C {opin.sym} 4600 0 0 0 {name=p7 lab=trkd1}
C {opin.sym} 2440 740 0 0 {name=p8 lab=rst}
C {opin.sym} 2820 800 0 0 {name=p9 lab=rstb}
C {opin.sym} 3560 740 0 0 {name=p10 lab=amp}
C {opin.sym} 3920 800 0 0 {name=p11 lab=ampb}
C {opin.sym} 3200 1600 0 0 {name=p12 lab=top2}
C {opin.sym} 2880 1540 0 0 {name=p13 lab=top2b}
C {opin.sym} 3740 1540 0 0 {name=p14 lab=tg2}
C {opin.sym} 4120 1600 0 0 {name=p15 lab=tg2b}
C {opin.sym} 4920 1600 0 0 {name=p16 lab=trkd2}
C {iopin.sym} -80 -220 0 1 {name=p17 lab=vdd}
C {iopin.sym} -80 1820 0 1 {name=p18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452}
C {sky130_fd_pr/nfet_01v8.sym} 340 100 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452}
C {sky130_fd_pr/pfet_01v8.sym} 340 -100 0 0 {name=M4 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726}
C {sky130_fd_pr/nfet_01v8.sym} 580 100 0 0 {name=M5 L=1.2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {sky130_fd_pr/pfet_01v8.sym} 580 -100 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {sky130_fd_pr/nfet_01v8.sym} 820 100 0 0 {name=M7 L=1.8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {sky130_fd_pr/pfet_01v8.sym} 820 -100 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {sky130_fd_pr/nfet_01v8.sym} 1060 100 0 0 {name=M81 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -100 0 0 {name=M82 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=M83 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -100 0 0 {name=M84 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726}
C {sky130_fd_pr/nfet_01v8.sym} 1540 100 0 0 {name=M9 L=1.2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -100 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {sky130_fd_pr/nfet_01v8.sym} 1780 100 0 0 {name=M11 L=1.8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -100 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {sky130_fd_pr/nfet_01v8.sym} 2020 100 0 0 {name=M85 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {sky130_fd_pr/pfet_01v8.sym} 2020 -100 0 0 {name=M86 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452}
C {sky130_fd_pr/nfet_01v8.sym} 2260 100 0 0 {name=M87 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452}
C {sky130_fd_pr/pfet_01v8.sym} 2260 -100 0 0 {name=M88 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726}
C {sky130_fd_pr/nfet_01v8.sym} 2620 70 0 0 {name=M13 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {sky130_fd_pr/nfet_01v8.sym} 2620 160 0 0 {name=M14 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {sky130_fd_pr/pfet_01v8.sym} 2620 -100 0 0 {name=M15 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {sky130_fd_pr/pfet_01v8.sym} 2780 -100 0 0 {name=M16 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {sky130_fd_pr/nfet_01v8.sym} 3060 100 0 0 {name=M17 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667}
C {sky130_fd_pr/pfet_01v8.sym} 3060 -100 0 0 {name=M18 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833}
C {sky130_fd_pr/nfet_01v8.sym} 3400 100 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -100 0 0 {name=M20 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {sky130_fd_pr/nfet_01v8.sym} 3640 100 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {sky130_fd_pr/pfet_01v8.sym} 3640 -100 0 0 {name=M22 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {sky130_fd_pr/nfet_01v8.sym} 4040 100 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {sky130_fd_pr/nfet_01v8.sym} 4200 100 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -70 0 0 {name=M25 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -160 0 0 {name=M26 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726}
C {sky130_fd_pr/nfet_01v8.sym} 4440 100 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {sky130_fd_pr/pfet_01v8.sym} 4440 -100 0 0 {name=M28 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {sky130_fd_pr/nfet_01v8.sym} 100 900 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {sky130_fd_pr/pfet_01v8.sym} 100 700 0 0 {name=M30 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452}
C {sky130_fd_pr/nfet_01v8.sym} 340 900 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452}
C {sky130_fd_pr/pfet_01v8.sym} 340 700 0 0 {name=M32 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726}
C {sky130_fd_pr/nfet_01v8.sym} 580 900 0 0 {name=M33 L=1.2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {sky130_fd_pr/pfet_01v8.sym} 580 700 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {sky130_fd_pr/nfet_01v8.sym} 820 900 0 0 {name=M35 L=1.8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {sky130_fd_pr/pfet_01v8.sym} 820 700 0 0 {name=M36 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {sky130_fd_pr/nfet_01v8.sym} 1060 900 0 0 {name=M89 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {sky130_fd_pr/pfet_01v8.sym} 1060 700 0 0 {name=M90 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452}
C {sky130_fd_pr/nfet_01v8.sym} 1300 900 0 0 {name=M91 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452}
C {sky130_fd_pr/pfet_01v8.sym} 1300 700 0 0 {name=M92 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726}
C {sky130_fd_pr/nfet_01v8.sym} 1540 900 0 0 {name=M93 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452}
C {sky130_fd_pr/pfet_01v8.sym} 1540 700 0 0 {name=M94 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726}
C {sky130_fd_pr/nfet_01v8.sym} 2060 870 0 0 {name=M37 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667}
C {sky130_fd_pr/nfet_01v8.sym} 2060 960 0 0 {name=M38 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667}
C {sky130_fd_pr/pfet_01v8.sym} 1900 700 0 0 {name=M39 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667}
C {sky130_fd_pr/pfet_01v8.sym} 2060 700 0 0 {name=M40 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667}
C {sky130_fd_pr/nfet_01v8.sym} 2340 900 0 0 {name=M41 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833}
C {sky130_fd_pr/pfet_01v8.sym} 2340 700 0 0 {name=M42 L=0.15 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.02417 nrs=0.02417}
C {sky130_fd_pr/nfet_01v8.sym} 2680 900 0 0 {name=M95 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833}
C {sky130_fd_pr/pfet_01v8.sym} 2680 700 0 0 {name=M96 L=0.15 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.02417 nrs=0.02417}
C {sky130_fd_pr/nfet_01v8.sym} 3180 870 0 0 {name=M43 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667}
C {sky130_fd_pr/nfet_01v8.sym} 3180 960 0 0 {name=M44 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667}
C {sky130_fd_pr/pfet_01v8.sym} 3020 700 0 0 {name=M45 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667}
C {sky130_fd_pr/pfet_01v8.sym} 3180 700 0 0 {name=M46 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667}
C {sky130_fd_pr/nfet_01v8.sym} 3460 900 0 0 {name=M47 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833}
C {sky130_fd_pr/pfet_01v8.sym} 3460 700 0 0 {name=M48 L=0.15 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.02417 nrs=0.02417}
C {sky130_fd_pr/nfet_01v8.sym} 3780 900 0 0 {name=M97 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833}
C {sky130_fd_pr/pfet_01v8.sym} 3780 700 0 0 {name=M98 L=0.15 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.02417 nrs=0.02417}
C {sky130_fd_pr/nfet_01v8.sym} 100 1700 0 0 {name=M49 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {sky130_fd_pr/pfet_01v8.sym} 100 1500 0 0 {name=M50 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452}
C {sky130_fd_pr/nfet_01v8.sym} 340 1700 0 0 {name=M51 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452}
C {sky130_fd_pr/pfet_01v8.sym} 340 1500 0 0 {name=M52 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726}
C {sky130_fd_pr/nfet_01v8.sym} 580 1700 0 0 {name=M53 L=1.2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {sky130_fd_pr/pfet_01v8.sym} 580 1500 0 0 {name=M54 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {sky130_fd_pr/nfet_01v8.sym} 820 1700 0 0 {name=M55 L=1.8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {sky130_fd_pr/pfet_01v8.sym} 820 1500 0 0 {name=M56 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1700 0 0 {name=M99 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {sky130_fd_pr/pfet_01v8.sym} 1060 1500 0 0 {name=M100 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1700 0 0 {name=M101 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1500 0 0 {name=M102 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {sky130_fd_pr/nfet_01v8.sym} 1540 1700 0 0 {name=M57 L=1.2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {sky130_fd_pr/pfet_01v8.sym} 1540 1500 0 0 {name=M58 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {sky130_fd_pr/nfet_01v8.sym} 1780 1700 0 0 {name=M59 L=1.8 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {sky130_fd_pr/pfet_01v8.sym} 1780 1500 0 0 {name=M60 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1700 0 0 {name=M103 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1500 0 0 {name=M104 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452}
C {sky130_fd_pr/nfet_01v8.sym} 2260 1700 0 0 {name=M105 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452}
C {sky130_fd_pr/pfet_01v8.sym} 2260 1500 0 0 {name=M106 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726}
C {sky130_fd_pr/nfet_01v8.sym} 2620 1670 0 0 {name=M61 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {sky130_fd_pr/nfet_01v8.sym} 2620 1760 0 0 {name=M62 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {sky130_fd_pr/pfet_01v8.sym} 2620 1500 0 0 {name=M63 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {sky130_fd_pr/pfet_01v8.sym} 2780 1500 0 0 {name=M64 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {sky130_fd_pr/nfet_01v8.sym} 3060 1700 0 0 {name=M65 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {sky130_fd_pr/pfet_01v8.sym} 3060 1500 0 0 {name=M66 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1700 0 0 {name=M67 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {sky130_fd_pr/pfet_01v8.sym} 3400 1500 0 0 {name=M68 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725}
C {sky130_fd_pr/nfet_01v8.sym} 3640 1700 0 0 {name=M69 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833}
C {sky130_fd_pr/pfet_01v8.sym} 3640 1500 0 0 {name=M70 L=0.15 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.02417 nrs=0.02417}
C {sky130_fd_pr/nfet_01v8.sym} 3980 1700 0 0 {name=M79 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625}
C {sky130_fd_pr/pfet_01v8.sym} 3980 1500 0 0 {name=M80 L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812}
C {sky130_fd_pr/nfet_01v8.sym} 4360 1700 0 0 {name=M71 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {sky130_fd_pr/nfet_01v8.sym} 4520 1700 0 0 {name=M72 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905}
C {sky130_fd_pr/pfet_01v8.sym} 4520 1530 0 0 {name=M73 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726}
C {sky130_fd_pr/pfet_01v8.sym} 4520 1440 0 0 {name=M74 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726}
C {sky130_fd_pr/nfet_01v8.sym} 4760 1700 0 0 {name=M75 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29}
C {sky130_fd_pr/pfet_01v8.sym} 4760 1500 0 0 {name=M76 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145}
C {capa.sym} 3160 40 0 0 {name=Cw1 m=1 value=4f}
C {capa.sym} 2920 40 0 0 {name=Cw2 m=1 value=4f}
C {capa.sym} 3760 40 0 0 {name=Cw3 m=1 value=6f}
C {capa.sym} 3460 40 0 0 {name=Cw4 m=1 value=6f}
C {capa.sym} 4560 40 0 0 {name=Cw5 m=1 value=6f}
C {capa.sym} 2500 840 0 0 {name=Cw6 m=1 value=5f}
C {capa.sym} 2780 840 0 0 {name=Cw7 m=1 value=5f}
C {capa.sym} 3620 840 0 0 {name=Cw8 m=1 value=5f}
C {capa.sym} 3880 840 0 0 {name=Cw9 m=1 value=5f}
C {capa.sym} 3160 1640 0 0 {name=Cw10 m=1 value=4f}
C {capa.sym} 2920 1640 0 0 {name=Cw11 m=1 value=4f}
C {capa.sym} 3800 1640 0 0 {name=Cw12 m=1 value=10f}
C {capa.sym} 4080 1640 0 0 {name=Cw13 m=1 value=10f}
C {capa.sym} 4880 1640 0 0 {name=Cw14 m=1 value=8f}
C {capa.sym} 700 40 0 0 {name=Cw15 m=1 value=2f}
C {capa.sym} 1420 40 0 0 {name=Cw16 m=1 value=2f}
C {capa.sym} 1660 40 0 0 {name=Cw17 m=1 value=2f}
C {capa.sym} 2380 40 0 0 {name=Cw18 m=1 value=2f}
C {capa.sym} 700 840 0 0 {name=Cw19 m=1 value=2f}
C {capa.sym} 1420 840 0 0 {name=Cw20 m=1 value=2f}
C {capa.sym} 700 1640 0 0 {name=Cw21 m=1 value=2f}
C {capa.sym} 1420 1640 0 0 {name=Cw22 m=1 value=2f}
C {capa.sym} 1660 1640 0 0 {name=Cw23 m=1 value=2f}
C {capa.sym} 2380 1640 0 0 {name=Cw24 m=1 value=2f}
C {capa.sym} 940 40 0 0 {name=Cw25 m=1 value=2f}
C {capa.sym} 1180 40 0 0 {name=Cw26 m=1 value=2f}
C {capa.sym} 1900 40 0 0 {name=Cw27 m=1 value=2f}
C {capa.sym} 2140 40 0 0 {name=Cw28 m=1 value=2f}
C {capa.sym} 940 840 0 0 {name=Cw29 m=1 value=2f}
C {capa.sym} 1180 840 0 0 {name=Cw30 m=1 value=2f}
C {capa.sym} 940 1640 0 0 {name=Cw31 m=1 value=2f}
C {capa.sym} 1180 1640 0 0 {name=Cw32 m=1 value=2f}
C {capa.sym} 1900 1640 0 0 {name=Cw33 m=1 value=2f}
C {capa.sym} 2140 1640 0 0 {name=Cw34 m=1 value=2f}
C {lab_wire.sym} 160 0 0 0 {name=l1 lab=ab}
C {lab_wire.sym} 400 0 0 0 {name=l2 lab=a}
C {lab_wire.sym} 640 0 0 0 {name=l3 lab=ad}
C {lab_wire.sym} 880 0 0 0 {name=l4 lab=adn}
C {lab_wire.sym} 1120 0 0 0 {name=l5 lab=a1b}
C {lab_wire.sym} 1360 0 0 0 {name=l6 lab=a1}
C {lab_wire.sym} 1600 0 0 0 {name=l7 lab=a1d}
C {lab_wire.sym} 1840 0 0 0 {name=l8 lab=a1dn}
C {lab_wire.sym} 2080 0 0 0 {name=l9 lab=a2b}
C {lab_pin.sym} 2420 0 0 1 {name=l10 lab=a2}
C {lab_pin.sym} 2600 -100 0 0 {name=l11 lab=a}
C {lab_pin.sym} 2760 -100 0 0 {name=l12 lab=a1}
C {lab_pin.sym} 2600 70 0 0 {name=l13 lab=a}
C {lab_pin.sym} 2600 160 0 0 {name=l14 lab=a1}
C {lab_pin.sym} 2680 70 0 1 {name=l15 lab=vss}
C {lab_wire.sym} 2640 115 0 0 {name=l16 lab=x1}
C {lab_pin.sym} 3320 0 0 0 {name=l17 lab=a1}
C {lab_pin.sym} 4020 100 0 0 {name=l18 lab=a}
C {lab_pin.sym} 4180 100 0 0 {name=l19 lab=a2}
C {lab_pin.sym} 4180 -70 0 0 {name=l20 lab=a}
C {lab_pin.sym} 4180 -160 0 0 {name=l21 lab=a2}
C {lab_pin.sym} 4260 -70 0 1 {name=l22 lab=vdd}
C {lab_wire.sym} 4220 -115 0 0 {name=l23 lab=t1s}
C {lab_wire.sym} 4300 0 0 0 {name=l24 lab=t1o}
C {lab_pin.sym} -80 220 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 700 70 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 940 70 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1180 70 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 1420 70 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 1660 70 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1900 70 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2140 70 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 2380 70 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 2920 70 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 3160 70 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 3460 70 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 3760 70 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 4560 70 0 0 {name=l38 lab=vss}
C {lab_pin.sym} -80 580 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} -80 1020 0 0 {name=l41 lab=vss}
C {lab_wire.sym} 160 800 0 0 {name=l42 lab=rb}
C {lab_wire.sym} 400 800 0 0 {name=l43 lab=r}
C {lab_wire.sym} 640 800 0 0 {name=l44 lab=rd}
C {lab_wire.sym} 880 800 0 0 {name=l45 lab=rdn}
C {lab_wire.sym} 1120 800 0 0 {name=l46 lab=r1b}
C {lab_wire.sym} 1360 800 0 0 {name=l47 lab=r1}
C {lab_pin.sym} 1700 800 0 1 {name=l48 lab=r1n}
C {lab_pin.sym} 1880 700 0 0 {name=l49 lab=r}
C {lab_pin.sym} 2040 700 0 0 {name=l50 lab=r1}
C {lab_pin.sym} 2040 870 0 0 {name=l51 lab=r}
C {lab_pin.sym} 2040 960 0 0 {name=l52 lab=r1}
C {lab_pin.sym} 2120 870 0 1 {name=l53 lab=vss}
C {lab_wire.sym} 2080 915 0 0 {name=l54 lab=x2}
C {lab_wire.sym} 2200 800 0 0 {name=l55 lab=rsn}
C {lab_pin.sym} 3000 700 0 0 {name=l56 lab=rb}
C {lab_pin.sym} 3160 700 0 0 {name=l57 lab=r1n}
C {lab_pin.sym} 3160 870 0 0 {name=l58 lab=rb}
C {lab_pin.sym} 3160 960 0 0 {name=l59 lab=r1n}
C {lab_pin.sym} 3240 870 0 1 {name=l60 lab=vss}
C {lab_wire.sym} 3200 915 0 0 {name=l61 lab=x3}
C {lab_wire.sym} 3320 800 0 0 {name=l62 lab=amn}
C {lab_pin.sym} 700 870 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 940 870 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 1180 870 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1420 870 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 2500 870 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 2780 870 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 3620 870 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 3880 870 0 0 {name=l70 lab=vss}
C {lab_pin.sym} -80 1380 0 0 {name=l71 lab=vdd}
C {lab_wire.sym} 160 1600 0 0 {name=l72 lab=tb}
C {lab_wire.sym} 400 1600 0 0 {name=l73 lab=t}
C {lab_wire.sym} 640 1600 0 0 {name=l74 lab=td}
C {lab_wire.sym} 880 1600 0 0 {name=l75 lab=tdn}
C {lab_wire.sym} 1120 1600 0 0 {name=l76 lab=t1b}
C {lab_wire.sym} 1360 1600 0 0 {name=l77 lab=t1}
C {lab_wire.sym} 1600 1600 0 0 {name=l78 lab=t1d}
C {lab_wire.sym} 1840 1600 0 0 {name=l79 lab=t1dn}
C {lab_wire.sym} 2080 1600 0 0 {name=l80 lab=t2b}
C {lab_pin.sym} 2420 1600 0 1 {name=l81 lab=t2}
C {lab_pin.sym} 2600 1500 0 0 {name=l82 lab=t}
C {lab_pin.sym} 2760 1500 0 0 {name=l83 lab=t1}
C {lab_pin.sym} 2600 1670 0 0 {name=l84 lab=t}
C {lab_pin.sym} 2600 1760 0 0 {name=l85 lab=t1}
C {lab_pin.sym} 2680 1670 0 1 {name=l86 lab=vss}
C {lab_wire.sym} 2640 1715 0 0 {name=l87 lab=x4}
C {lab_pin.sym} 3320 1600 0 0 {name=l88 lab=t1}
C {lab_wire.sym} 3480 1600 0 0 {name=l89 lab=g1}
C {lab_pin.sym} 4340 1700 0 0 {name=l90 lab=t}
C {lab_pin.sym} 4500 1700 0 0 {name=l91 lab=t2}
C {lab_pin.sym} 4500 1530 0 0 {name=l92 lab=t}
C {lab_pin.sym} 4500 1440 0 0 {name=l93 lab=t2}
C {lab_pin.sym} 4580 1530 0 1 {name=l94 lab=vdd}
C {lab_wire.sym} 4540 1485 0 0 {name=l95 lab=t2s}
C {lab_wire.sym} 4620 1600 0 0 {name=l96 lab=t2o}
C {lab_pin.sym} 700 1670 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 940 1670 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 1180 1670 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1420 1670 0 0 {name=l100 lab=vss}
C {lab_pin.sym} 1660 1670 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 1900 1670 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 2140 1670 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 2380 1670 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 2920 1670 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 3160 1670 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 3800 1670 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 4080 1670 0 0 {name=l108 lab=vss}
C {lab_pin.sym} 4880 1670 0 0 {name=l109 lab=vss}
