.ports io:inp io:inn out:outp out:outn in:vcm in:rst in:rstb in:amp in:ampb in:ibias io:vdd io:vss

* BIAS
MB1 ibias ibias vss vss nfet_01v8 W=8 L=2 ; diode for the 10 uA reference, 2.5 uA per square like every NMOS mirror below
MB2 pb pb vdd vdd pfet_01v8_lvt W=64 L=2 nf=8 ; load reference, 20 uA from the replica pair, two thirds of a load at the same length

* INPUT STAGE
MT tail ibias vss vss nfet_01v8 W=80 L=2 nf=10 ; 100 uA tail, 0.11 V saturation voltage at ss_cold under an lvt pair
M1 gn inp tail vss nfet_01v8_lvt W=32 L=0.75 nf=8 ; 24 um2 for 1.1 mV offset sigma, weak inversion for gm and tail headroom
M2 gp inn tail vss nfet_01v8_lvt W=32 L=0.75 nf=8 ; matched to M1
* The replica fingers carry a fixed fifth of the tail whatever the differential input, and the loads mirror it.
* The loads then follow the tail when the input common mode moves it, which keeps the input pair from
* closing a positive common-mode loop through Cf around the low-voltage tail.
M1R pb inp tail vss nfet_01v8_lvt W=8 L=0.75 nf=2 ; replica, a quarter of M1, 6 um2 so its mismatch stays inside the CMFB range
M2R pb inn tail vss nfet_01v8_lvt W=8 L=0.75 nf=2 ; matched to M1R
M3 gn pb vdd vdd pfet_01v8_lvt W=96 L=2 nf=16 ; fixed load, 30 of the 40 uA; 2 um for gain, wide so that 0.23 V of saturation leaves room under M7 at ff, 1.62 V
M4 gp pb vdd vdd pfet_01v8_lvt W=96 L=2 nf=16 ; matched to M3
M5 gn cmfb vdd vdd pfet_01v8_lvt W=6 L=0.75 ; common-mode control, 10 uA nominal and 0 to 20 uA, short to keep the cmfb pole above 100 MHz
M6 gp cmfb vdd vdd pfet_01v8_lvt W=6 L=0.75 ; matched to M5

* OUTPUT STAGE
M7 outn gn vdd vdd pfet_01v8_lvt W=120 L=1 nf=24 ; 110 uA driver; wide for 0.26 V of saturation at outp = 1.2 V and 1.62 V, short to keep its gate load off the second pole
M8 outp gp vdd vdd pfet_01v8_lvt W=120 L=1 nf=24 ; matched to M7
M9 outn ibias vss vss nfet_01v8 W=176 L=4 nf=16 ; 110 uA sink, 4 um for output resistance down to 0.4 V; equal W/L to its 2 um diode, the CMFB takes up the mirror error
M10 outp ibias vss vss nfet_01v8 W=176 L=4 nf=16 ; matched to M9
RZ1 gn zn vss res_high_po W=1.41 L=8 ; 1.8 kOhm, above 1/gm of M7, puts the Miller zero in the left half plane
RZ2 gp zp vss res_high_po W=1.41 L=8 ; matched to RZ1
CC1 zn outn cap_mim_m3_1 W=12.2 L=12.2 ; 0.3 pF Miller capacitor for 27 MHz loop crossover at tt
CC2 zp outp cap_mim_m3_1 W=12.2 L=12.2 ; matched to CC1

* COMMON-MODE FEEDBACK
* The error pair is degenerated so that it can swing the control current over a quarter of the load
* either way while its transconductance, and with it the loop crossover, stays near that of an
* undegenerated pair at a quarter of the current.
MC1 cmfb sense cs1 vss nfet_01v8_lvt W=8 L=0.5 nf=2 ; sense side, weak inversion for headroom over its tail
MC2 cmo vcm cs2 vss nfet_01v8_lvt W=8 L=0.5 nf=2 ; reference side
RC1 cs1 cs2 vss res_high_po W=0.35 L=13 ; 12 kOhm degeneration, about 45 uS from sense to control current
MC3 cmfb cmfb vdd vdd pfet_01v8_lvt W=6 L=0.75 ; diode, 1:1 into M5 and M6
MC4 cmo cmo vdd vdd pfet_01v8_lvt W=6 L=0.75 ; diode, keeps MC2 at the same drain voltage
MCT1 cs1 ibias vss vss nfet_01v8 W=8 L=2 ; 10 uA half tail
MCT2 cs2 ibias vss vss nfet_01v8 W=8 L=2 ; 10 uA half tail
RS1 sp sense vss res_high_po W=0.35 L=540 ; 500 kOhm sense, ten times the output resistance
RS2 sn sense vss res_high_po W=0.35 L=540 ; matched to RS1
CS1 sp sense cap_mim_m3_1 W=5 L=5 ; 53 fF bypass, the sense divider is capacitive above 6 MHz
CS2 sn sense cap_mim_m3_1 W=5 L=5 ; matched to CS1

* SENSE TAPS
* The taps are closed in both phases and open only in the gap between them, where a testbench can insert a probe.
MS1 outp rst sp vss nfet_01v8_lvt W=2 L=0.15 ; reset-phase tap
MS2 outp rstb sp vdd pfet_01v8_lvt W=4 L=0.35 ; reset-phase tap
MS3 outp amp sp vss nfet_01v8_lvt W=2 L=0.15 ; amplification-phase tap
MS4 outp ampb sp vdd pfet_01v8_lvt W=4 L=0.35 ; amplification-phase tap
MS5 outn rst sn vss nfet_01v8_lvt W=2 L=0.15 ; reset-phase tap
MS6 outn rstb sn vdd pfet_01v8_lvt W=4 L=0.35 ; reset-phase tap
MS7 outn amp sn vss nfet_01v8_lvt W=2 L=0.15 ; amplification-phase tap
MS8 outn ampb sn vdd pfet_01v8_lvt W=4 L=0.35 ; amplification-phase tap

* FEEDBACK CAPACITORS
* Both plates are switched, so the reset level of Cf does not depend on how well the outputs are held.
CF1 fp bp cap_mim_m3_1 W=5.44 L=5.44 ; Cf unit 1 of 2, top plate on the summing side
CF2 fp bp cap_mim_m3_1 W=5.44 L=5.44 ; Cf unit 2 of 2
CF3 fn bn cap_mim_m3_1 W=5.44 L=5.44 ; Cf unit 1 of 2
CF4 fn bn cap_mim_m3_1 W=5.44 L=5.44 ; Cf unit 2 of 2
MF1 fp amp inp vss nfet_01v8_lvt W=4 L=0.15 nf=2 ; Cf to the summing node, two tgates wide for 3 kOhm at ss_cold
MF2 fp ampb inp vdd pfet_01v8_lvt W=8 L=0.35 nf=2 ; Cf to the summing node
MF3 fn amp inn vss nfet_01v8_lvt W=4 L=0.15 nf=2 ; Cf to the summing node
MF4 fn ampb inn vdd pfet_01v8_lvt W=8 L=0.35 nf=2 ; Cf to the summing node
MF5 bp amp outp vss nfet_01v8_lvt W=4 L=0.15 nf=2 ; Cf to the output, two tgates wide
MF6 bp ampb outp vdd pfet_01v8_lvt W=8 L=0.35 nf=2 ; Cf to the output
MF7 bn amp outn vss nfet_01v8_lvt W=4 L=0.15 nf=2 ; Cf to the output
MF8 bn ampb outn vdd pfet_01v8_lvt W=8 L=0.35 nf=2 ; Cf to the output
MF9 fp rst vcm vss nfet_01v8_lvt W=1 L=0.15 ; Cf reset, small for little charge injection
MF10 fp rstb vcm vdd pfet_01v8_lvt W=2 L=0.35 ; Cf reset
MF11 fn rst vcm vss nfet_01v8_lvt W=1 L=0.15 ; Cf reset
MF12 fn rstb vcm vdd pfet_01v8_lvt W=2 L=0.35 ; Cf reset
MF13 bp rst vcm vss nfet_01v8_lvt W=1 L=0.15 ; Cf reset
MF14 bp rstb vcm vdd pfet_01v8_lvt W=2 L=0.35 ; Cf reset
MF15 bn rst vcm vss nfet_01v8_lvt W=1 L=0.15 ; Cf reset
MF16 bn rstb vcm vdd pfet_01v8_lvt W=2 L=0.35 ; Cf reset

* RESET
MR1 gn rst gp vss nfet_01v8_lvt W=16 L=0.15 nf=4 ; first-stage short, under 1 kOhm so a fully steered pair moves gn and gp apart by tens of mV
MR2 gn rstb gp vdd pfet_01v8_lvt W=16 L=0.35 nf=4 ; first-stage short, carries it when gn sits high at ff_hot
MR3 outp rst outn vss nfet_01v8_lvt W=2 L=0.15 ; output short
MR4 outp rstb outn vdd pfet_01v8_lvt W=4 L=0.35 ; output short
MR5 outp rst vcm vss nfet_01v8_lvt W=2 L=0.15 ; output to vcm
MR6 outp rstb vcm vdd pfet_01v8_lvt W=4 L=0.35 ; output to vcm
MR7 outn rst vcm vss nfet_01v8_lvt W=2 L=0.15 ; output to vcm
MR8 outn rstb vcm vdd pfet_01v8_lvt W=4 L=0.35 ; output to vcm
