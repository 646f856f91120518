# Cf sized on the extraction

With every cell of the amplification network drawn, amp_step gave the amplifier 1.83% (ss_cold), 1.99%
(tt) and 2.27% (ff_hot) short of 8, and dac2_decision put the stage-2 scale at 1.0030, 1.0005 and
1.0045 once its own error was mended (doc/notes/stage2-dac-scale.md). The shortfall had three parts:

- The kit's MIM generator puts a metal4 strip on the bottom plate beside the top plate's metal4. On Cf
  it added 0.35 fF a unit beyond the 3.06 fF that a drawn stage-1 unit carries between its plates. The
  resamp script now erases the strip and reaches the bottom plate on metal3, which took fp to bp from
  6.81 to 6.20 fF, the stage-1 array's 3.1 fF a unit.
- 0.96 fF a side from the summing nodes to the output nets (0.33 fF to outp, 0.39 fF to sp, 0.15 fF to
  zp and 0.2 fF from inp). Listing each row's tracks against the risers showed where: every summing
  riser (fp, inp) was crossed by 14 output tracks (outp, bp, sp and zp) on its way up the cell, about
  0.07 fF a crossing. The summing nodes now rise in metal2 under a metal3 sheet that spans their two
  columns and joins the vcm riser beside them, with a hole where each summing track drops onto its
  riser. fp now sees 0.07 fF from outp and 0.14 fF from sp, 0.25 fF a side in all, and 16 fF to vcm.
- About 1.3% of loop error from the finite loop gain and the summing-node parasitic.

Cf is made of units of 5.39 um instead of 5.44 um, 1.8% less capacitance with the fringe, so that G over
the stage-2 scale is 8 with the spread of the corners split about it. amp_step on the drawn cells
(dacsw1, dacsw2, clkbuf and phasegen from their schematics), `signoff sim signoff/kobsar.toml amp_step
--corner CORNER -j 1`, first with 5.37 um units and no shield, then as built:

| Corner | gain_error_pct, 5.37 um | gain_error_pct, shield and 5.39 um | stage-2 scale | G over the scale |
|---|---|---|---|---|
| ss_cold | +0.601 | +0.487 | 1.0030 | 8.015 |
| tt | +0.478 | +0.439 | 1.0005 | 8.031 |
| ff_hot | +0.220 | +0.271 | 1.0045 | 7.986 |

The stage-2 scale here is 1 - msb_error_mv / 400 mV from dac2_decision on the same drawn cells, as the
model takes it; model_sndr prints the ratio of its own runs as stage_gain.
