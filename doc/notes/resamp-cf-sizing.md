# Cf sized on the extraction

With every cell of the amplification network drawn, amp_step gave the amplifier 1.83% (ss_cold), 1.99%
(tt) and 2.27% (ff_hot) short of 8, and dac2_decision put the stage-2 scale at 1.0030, 1.0005 and
1.0045 once its own error was mended (doc/notes/stage2-dac-scale.md). The shortfall had three parts:

- The kit's MIM generator puts a metal4 strip on the bottom plate beside the top plate's metal4. On Cf
  it added 0.35 fF a unit beyond the 3.06 fF that a drawn stage-1 unit carries between its plates. The
  resamp script now erases the strip and reaches the bottom plate on metal3, which took fp to bp from
  6.81 to 6.20 fF, the stage-1 array's 3.1 fF a unit.
- 0.96 fF a side from the summing nodes to the output nets (0.33 fF to outp, 0.39 fF to sp, 0.15 fF to
  zp and 0.2 fF from inp), where the output tracks of each row cross the summing-node risers. This is
  0.7% of Cf and is not shielded yet.
- About 1.3% of loop error from the finite loop gain and the summing-node parasitic.

Cf is made of units of 5.37 um instead of 5.44 um, 2.3% less capacitance with the fringe, so that G over
the stage-2 scale is 8 with the spread of the corners split about it. amp_step on the drawn cells
(dacsw1, dacsw2, clkbuf and phasegen from their schematics), `signoff sim signoff/kobsar.toml amp_step
--corner CORNER -j 1`:

| Corner | gain_error_pct | G | stage-2 scale | G over the scale |
|---|---|---|---|---|
| ss_cold | +0.601 | 8.048 | 1.0030 | 8.024 |
| tt | +0.478 | 8.038 | 1.0005 | 8.034 |
| ff_hot | +0.220 | 8.018 | 1.0045 | 7.982 |

The stage-2 scale here is from dac2_decision on the same drawn cells with the model's own formula.
