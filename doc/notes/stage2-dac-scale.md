# Why stage 2 read its DAC small

The dac2_decision deck found that the second stage-2 decision flips as if b5's step were 1.7 to 2.3%
small, in both directions (dac2_scale 0.977 to 0.983). It is not a charge error. We probed the same two
conversion steps with the threshold search replaced by fixed samples of +0.4 and -0.4 V, which is what
benches/dac2_kick.sp now does (`signoff sim signoff/kobsar.toml dac2_kick --corner CORNER -j 1`; it
holds no row).

## What the probes showed

With the previous switch bank (vrefp gate 0.052 um a unit, vcm gates 0.09 and 0.18 um a unit) and
every cell from its schematic at tt:

- At the sample on the threshold the top plates were level to 0.6 mV just before the second strobe,
  so the charge on them was right.
- In the first 200 ps of the strobe the StrongARM's input pair pulled both top plates down by 38 mV of
  common mode. The top plates are floating, so the kick passes through the array to the bottom plates,
  and each bottom plate recovers through its own switch.
- After b5 moved up, the p side's b5 plate hangs on the lvt PMOS to vrefp and the n side's on the NMOS
  to vrefn. The PMOS plate dipped 32 mV and the NMOS plate 20 mV. Half the array then sits on plates
  that recover at different rates, and the top plates showed 5.8 mV of differential by the time the
  comparator decided. After b5 moved down the two gates trade sides, so the error changes sign with the
  step and reads as a scale error.

Swapping in a PMOS three times as wide, with nothing else changed, took msb_error_mv at tt from 6.94 to
0.61 mV, which confirms the mechanism. Earlier tries on the comparator (equalised internal nodes, latch
preset, cross-coupled dummy inputs) did not move it, because they act on the differential kick and not
on the unequal recovery of a common-mode one.

## The mend

The kick cannot be removed from a bare StrongARM without a preamplifier, so the two reference gates are
made to recover alike over the corners:

- The vrefp PMOS is 2.35 times wider (0.122 um a unit). Alone this balances the gates at ss_cold, but
  the NMOS to vrefn gets its drive from vdd - 0.4 V while the PMOS gets a fixed 1.2 V, so at tt and
  ff_hot the NMOS is relatively stronger.
- An lvt NMOS beside the PMOS (0.05 um a unit, gate on the up signal) conducts only when vdd - 1.2 V
  clears its threshold, so it adds drive to the vrefp side where the vrefn side gained it.
- The vcm gates are twice as wide (0.18 and 0.36 um a unit). With the faster b5 step the plates on vcm,
  kicked through the top plates, became the slowest part of dac2_settle at ss_cold (9.3 mV).

msb_error_mv from dac2_decision, schematic cells and the trial estimates of the stage-2 array:

| Switch bank | tt | ss_cold | ff_hot |
|---|---|---|---|
| previous | 6.94 | 8.96 | 7.86 |
| PMOS x2.4 | | -1.97 | 2.88 |
| PMOS x3.0 | 0.61 | -4.14 | 1.47 |
| PMOS x2.35, lvt NMOS 0.05 | 1.91 | -1.83 | -1.39 |
| PMOS x2.35, lvt NMOS 0.05, vcm gates x2 | 0.26 | -0.76 | -1.04 |

The last row puts dac2_scale within 0.26% of 1 at all three corners. dac2_settle on the schematic then
gave 0.37 mV at tt, 0.68 mV at ss_cold, 0.34 mV at ff_hot and 2.87 mV at the slow-hot crossing
(x_ss_1v62_110, where it was 6.1 mV), against 3 mV.

On the drawn cells (stage-2 array, gates, comparator and latch extracted, switch bank from its
schematic), dac2_kick at tt gives a top-plate error of 0.64 and -0.50 mV before the strobe and a
change of -0.74 and 0.23 mV during it, with b5's plates dipping 16.5 mV on vrefp and 15.7 mV on vrefn.
The previous bank on the same drawn cells gave 22.5 and 18.4 mV of dip, and 3.6 mV of charge error,
because the drawn array's bottom-plate wiring slowed its b5 step.
