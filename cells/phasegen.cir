.ports in:trk1 in:rst_amp in:trk2 out:top1 out:top1b out:smp1 out:smp1b out:trkd1 out:rst out:rstb out:amp out:ampb out:top2 out:top2b out:tg2 out:tg2b out:trkd2 io:vdd io:vss
* STAGE 1: TOP PLATE OPENS, THEN THE INPUT SWITCHES, THEN THE DAC TAKES THE BOTTOM PLATES
M1 ab trk1 vss vss nfet_01v8 W=0.42 L=0.15 ; input buffer, light load on the logic
M2 ab trk1 vdd vdd pfet_01v8 W=0.84 L=0.15
M3 a ab vss vss nfet_01v8 W=0.84 L=0.15 ; buffered trk1
M4 a ab vdd vdd pfet_01v8 W=1.68 L=0.15
M5 ad a vss vss nfet_01v8 W=0.42 L=0.6 ; delay step, long channel: 0.3 to 1 ns a step over corners
M6 ad a vdd vdd pfet_01v8 W=0.84 L=0.6
M7 a1 ad vss vss nfet_01v8 W=0.42 L=0.6 ; second half of the delay step
M8 a1 ad vdd vdd pfet_01v8 W=0.84 L=0.6
M9 a1d a1 vss vss nfet_01v8 W=0.42 L=0.6 ; next delay step
M10 a1d a1 vdd vdd pfet_01v8 W=0.84 L=0.6
M11 a2 a1d vss vss nfet_01v8 W=0.42 L=0.6
M12 a2 a1d vdd vdd pfet_01v8 W=0.84 L=0.6
M13 top1b a x1 vss nfet_01v8 W=1 L=0.15 ; NAND: the top plate follows the early edge down
M14 x1 a1 vss vss nfet_01v8 W=1 L=0.15
M15 top1b a vdd vdd pfet_01v8 W=1 L=0.15
M16 top1b a1 vdd vdd pfet_01v8 W=1 L=0.15
M17 top1 top1b vss vss nfet_01v8 W=1 L=0.15 ; drives two top-plate gates
M18 top1 top1b vdd vdd pfet_01v8 W=2 L=0.15
M19 smp1b a1 vss vss nfet_01v8 W=1 L=0.15 ; input switches follow one step later
M20 smp1b a1 vdd vdd pfet_01v8 W=2 L=0.15
M21 smp1 smp1b vss vss nfet_01v8 W=1 L=0.15 ; drives both bootstraps
M22 smp1 smp1b vdd vdd pfet_01v8 W=2 L=0.15
M23 t1o a vss vss nfet_01v8 W=0.42 L=0.15 ; NOR: the DAC waits for the late edge
M24 t1o a2 vss vss nfet_01v8 W=0.42 L=0.15
M25 t1o a t1s vdd pfet_01v8 W=1.68 L=0.15
M26 t1s a2 vdd vdd pfet_01v8 W=1.68 L=0.15
M27 trkd1 t1o vss vss nfet_01v8 W=1 L=0.15 ; drives four NOR gates and the dummy
M28 trkd1 t1o vdd vdd pfet_01v8 W=2 L=0.15
* AMPLIFIER: RESET AND AMPLIFICATION NEVER OVERLAP
M29 rb rst_amp vss vss nfet_01v8 W=0.42 L=0.15 ; input buffer
M30 rb rst_amp vdd vdd pfet_01v8 W=0.84 L=0.15
M31 r rb vss vss nfet_01v8 W=0.84 L=0.15
M32 r rb vdd vdd pfet_01v8 W=1.68 L=0.15
M33 rd r vss vss nfet_01v8 W=0.42 L=0.6 ; delay step, long channel
M34 rd r vdd vdd pfet_01v8 W=0.84 L=0.6
M35 r1 rd vss vss nfet_01v8 W=0.42 L=0.6
M36 r1 rd vdd vdd pfet_01v8 W=0.84 L=0.6
M37 rstb r x2 vss nfet_01v8 W=1 L=0.15 ; NAND: reset ends on the early edge, starts on the late one
M38 x2 r1 vss vss nfet_01v8 W=1 L=0.15
M39 rstb r vdd vdd pfet_01v8 W=1 L=0.15
M40 rstb r1 vdd vdd pfet_01v8 W=1 L=0.15
M41 rst rstb vss vss nfet_01v8 W=1 L=0.15 ; drives the amplifier shorts
M42 rst rstb vdd vdd pfet_01v8 W=2 L=0.15
M43 amp r vss vss nfet_01v8 W=1 L=0.15 ; NOR: amplification starts on the late edge, ends on the early one
M44 amp r1 vss vss nfet_01v8 W=1 L=0.15
M45 amp r x3 vdd pfet_01v8 W=4 L=0.15
M46 x3 r1 vdd vdd pfet_01v8 W=4 L=0.15
M47 ampb amp vss vss nfet_01v8 W=1 L=0.15 ; drives the Cf switches
M48 ampb amp vdd vdd pfet_01v8 W=2 L=0.15
* STAGE 2: TOP PLATE OPENS, THEN THE TRANSMISSION GATES, THEN THE DAC
M49 tb trk2 vss vss nfet_01v8 W=0.42 L=0.15 ; input buffer
M50 tb trk2 vdd vdd pfet_01v8 W=0.84 L=0.15
M51 t tb vss vss nfet_01v8 W=0.84 L=0.15
M52 t tb vdd vdd pfet_01v8 W=1.68 L=0.15
M53 td t vss vss nfet_01v8 W=0.42 L=0.6 ; delay step, long channel
M54 td t vdd vdd pfet_01v8 W=0.84 L=0.6
M55 t1 td vss vss nfet_01v8 W=0.42 L=0.6
M56 t1 td vdd vdd pfet_01v8 W=0.84 L=0.6
M57 t1d t1 vss vss nfet_01v8 W=0.42 L=0.6 ; next delay step
M58 t1d t1 vdd vdd pfet_01v8 W=0.84 L=0.6
M59 t2 t1d vss vss nfet_01v8 W=0.42 L=0.6
M60 t2 t1d vdd vdd pfet_01v8 W=0.84 L=0.6
M61 top2b t x4 vss nfet_01v8 W=1 L=0.15 ; NAND: the top plate follows the early edge down
M62 x4 t1 vss vss nfet_01v8 W=1 L=0.15
M63 top2b t vdd vdd pfet_01v8 W=1 L=0.15
M64 top2b t1 vdd vdd pfet_01v8 W=1 L=0.15
M65 top2 top2b vss vss nfet_01v8 W=1 L=0.15 ; drives two top-plate gates
M66 top2 top2b vdd vdd pfet_01v8 W=2 L=0.15
M67 g1 t1 vss vss nfet_01v8 W=0.84 L=0.15 ; taper toward fourteen PMOS gates
M68 g1 t1 vdd vdd pfet_01v8 W=1.68 L=0.15
M77 g2 g1 vss vss nfet_01v8 W=2.5 L=0.15 ; taper, three times a stage
M78 g2 g1 vdd vdd pfet_01v8 W=5 L=0.15
M79 tg2b g2 vss vss nfet_01v8 W=8 L=0.15 ; 180 fF of PMOS gates in under 200 ps
M80 tg2b g2 vdd vdd pfet_01v8 W=16 L=0.15
M69 tg2 tg2b vss vss nfet_01v8 W=2 L=0.15 ; fourteen NMOS gates, 40 fF
M70 tg2 tg2b vdd vdd pfet_01v8 W=4 L=0.15
M71 t2o t vss vss nfet_01v8 W=0.42 L=0.15 ; NOR: the DAC waits for the late edge
M72 t2o t2 vss vss nfet_01v8 W=0.42 L=0.15
M73 t2o t t2s vdd pfet_01v8 W=1.68 L=0.15
M74 t2s t2 vdd vdd pfet_01v8 W=1.68 L=0.15
M75 trkd2 t2o vss vss nfet_01v8 W=1 L=0.15 ; drives six NOR gates and the dummy
M76 trkd2 t2o vdd vdd pfet_01v8 W=2 L=0.15
* WIRE ESTIMATES
Cw1 top1 vss 4f ; to both stage-1 top-plate gates
Cw2 top1b vss 4f ; same
Cw3 smp1 vss 6f ; to both bootstraps
Cw4 smp1b vss 6f ; same
Cw5 trkd1 vss 6f ; along the stage-1 switch bank
Cw6 rst vss 5f ; into the amplifier
Cw7 rstb vss 5f ; same
Cw8 amp vss 5f ; same
Cw9 ampb vss 5f ; same
Cw10 top2 vss 4f ; to both stage-2 top-plate gates
Cw11 top2b vss 4f ; same
Cw12 tg2 vss 10f ; along fourteen transmission gates
Cw13 tg2b vss 10f ; same
Cw14 trkd2 vss 8f ; along the stage-2 switch bank
Cw15 ad vss 2f ; delay nodes
Cw16 a1 vss 2f
Cw17 a1d vss 2f
Cw18 a2 vss 2f
Cw19 rd vss 2f
Cw20 r1 vss 2f
Cw21 td vss 2f
Cw22 t1 vss 2f
Cw23 t1d vss 2f
Cw24 t2 vss 2f
