# Phase generator steps under the real loads

Each delay step of the phase generator is now two inverters whose slow edge is a long NMOS
(L = 1.2 and 1.8 um, with short PMOS pull-ups), followed by two short inverters that square the
ramp. Every switch phase is two gates after a sharp chain node, and each driver is sized for the
gates that it carries in the converter. The `phasegen` bench drives trk1, rst_amp and trk2 as
sar_ctrl gives them over one conversion, with stage 1, stage 2, the residue amplifier and the bias
cell as loads, and prints every step between two gates that must move in order.

| Step | tt | ss_cold | ff_hot |
|---|---|---|---|
| stage 1, end of tracking: top1 to smp1 | 0.55 | 0.77 | 0.44 |
| stage 1, end of tracking: smp1 to trkd1 | 0.53 | 0.72 | 0.44 |
| stage 1, start of tracking: trkd1 to smp1 | 0.59 | 0.77 | 0.48 |
| stage 1, start of tracking: trkd1 to top1 | 0.57 | 0.75 | 0.46 |
| amplifier, end (cycle 0): amp to rst | 0.60 | 0.81 | 0.49 |
| amplifier, start (cycle 12): rst to amp | 0.58 | 0.79 | 0.47 |
| stage 2, end of tracking (cycle 0): top2 to tg2 | 0.55 | 0.74 | 0.45 |
| stage 2, end of tracking: tg2 to trkd2 | 0.55 | 0.77 | 0.45 |
| stage 2, start of tracking: trkd2 to tg2 | 0.53 | 0.69 | 0.44 |
| stage 2, start of tracking: trkd2 to top2 | 0.53 | 0.69 | 0.43 |

All figures are in ns, from the schematic. The complementary gates (top1b, smp1b, rstb, ampb, top2b,
tg2b) lag or lead their true gates by one inverter. Taking the later gate of the switch that opens
and the earlier gate of the switch that closes, the smallest gap is 0.40 ns at ff_hot, 0.50 ns at tt
and 0.68 ns at ss_cold (one run a corner with the same deck and the complementary gates saved).

## Cause

Behind the real neighbours the first cell gave 0.13 to 0.99 ns at tt, 0.38 to 1.52 ns at ss_cold
and -0.01 to 0.79 ns at ff_hot, well outside the figures in "Phase generator steps too long", and
amplification began before the reset had ended at ff_hot. There were three reasons:

- rstb came straight from a NAND of 1 um devices into 44 um of PMOS gates at L = 0.35, and ampb
  from a 1/2 um inverter into 40 um. The reset fell up to 0.74 ns after r, while amp rose 0.1 to
  0.3 ns after r1, which shortened the step before amplification and stretched the one after it.
- The late edges came off the second long-channel inverter as slow ramps. At the start of
  tracking the NAND and the input-switch inverter switched late on them, while the NOR that
  releases the DAC switched early on the sharp first edge, which added up to 0.3 ns.
- tg2 was four gates after t1 and top2 two gates after t, so the two stage-2 steps at the end of
  tracking came out at 1.00 and 0.76 ns at ss_cold.

## Tries

| Try | Change | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 0 | first cell, two L = 0.6 um inverters a step | 0.13 to 0.99 | 0.38 to 1.52 | -0.01 to 0.79 |
| 1 | long-NMOS steps with squaring inverters; rst, rstb, amp and ampb through sized NAND-inverter pairs, amplification from rb and an inverted r1; tg2 two gates after t1, tg2b one after tg2 | 0.48 to 0.60 | 0.63 to 0.81 | 0.39 to 0.49 |
| 2 | try 1 with 2 um top-plate NANDs | 0.52 to 0.60 | 0.69 to 0.81 | 0.43 to 0.49 |
| 3 | try 2 after stage 1 moved to four top-plate gates a side | 0.42 to 0.62 | 0.62 to 0.81 | 0.32 to 0.50 |
| 4 | try 3 with a 4 um stage-1 top-plate NAND and a 3/6 um inverter | 0.53 to 0.60 | 0.69 to 0.81 | 0.43 to 0.49 |

Try 4 is the cell. The reset NAND uses r and r1, and the amplification NAND uses rb, one gate
before r, and r1n, one gate after r1. Amplification then loses a gate at each end, and both
amplifier steps stay equal instead of one growing while the other shrinks. The late edges now
arrive earlier than before: at ss_cold trkd1 and trkd2 fall about 0.3 ns sooner after their
requests, which leaves the switch banks that much more time before the first strobe.

## Crossings

The bench was run once at the crossings, outside CI:

| Crossing | Steps, ns |
|---|---|
| ss, 1.62 V, 110 C | 0.83 to 0.95 |
| ff, 1.62 V, 110 C | 0.56 to 0.65 |
| ff, 1.98 V, -40 C | 0.35 to 0.41 |

The slowest case is ss at 110 C rather than at -40 C, which we read as the long NMOS losing more to
mobility when hot than it gains from its lower threshold. Over the whole range the steps span 0.35 to 0.95 ns, so
both ends of the 0.3 to 1 ns window are within 0.05 ns. The row holds the 0.3 ns minimum only.
