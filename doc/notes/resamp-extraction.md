# Residue amplifier on its extraction

The drawn amplifier (layout/resamp.tcl) is 21747 um2 and carries 1675 fF of extracted wiring
capacitance (`signoff run signoff/analog.toml`; the configuration was signoff/resamp.toml then). Put back into the settling bench at tt, its first
extraction (21866 um2, 1679 fF) gave a final value of 0.7455 V against 0.8 V, a gain error of 6.9% where the schematic
gives 0.5%, and the common-mode margin at ff_hot fell to 54.8 degrees.

## Gain

- Magic puts 3.05 fF between the plates of each 5.44 um MIM unit of the kit's generator, beyond the
  MIM model (a lone unit, extracted alone, gives the same). It counts the metal4 over the bottom plate
  as wiring. The two units of Cf carry 6.1 fF of it, 4.9% of Cf, while the undrawn stage-1 array
  carried nothing, so the ratio of 16 to 2 units was lost. We cannot tell from the tools here whether
  the 3.05 fF is real, so cdac1 and cdac2 now carry the same plate-to-plate capacitance per unit
  (3.05 fF and 0.28 fF, from the same lone-unit extraction) as wire estimates. The ratio then holds
  whichever way it turns out, as it will once the arrays are drawn from the same unit.
- With that, the extraction gives 2.3% at tt and 2.6% at ff_hot. About 1.1% is the wiring from the
  summing-node side of Cf to the output side (fn to bn 0.7 fF, to outn, sn and zn another 0.8 fF),
  and about 0.4% the finite loop gain. The rest is not yet explained.
- Moving the Cf switches into rows of their own, away from the output switches, gave 2.8% and
  0.57 mV of memory, so it was dropped.

The 0.7% row on the gain error stays unmet on the extraction. The converter's DC error on the same
extraction is 2.04 LSB at tt, under its 3 LSB row.

## Common-mode loop

The sense node picked up 27 fF of wiring to ground, which takes a fifth of the common-mode loop gain
above the corner of the sense divider, and gn and gp carry about 160 fF of wiring each. The bypass
capacitors across the sense resistors grew from 5 by 5 um to 6 by 6 um (76 fF), and the margin at
ff_hot went from 54.8 to 60.1 degrees. A longer degeneration resistor (16 kOhm) gave only 55.6
degrees.

## Crossover

On the extraction the differential crossover fell to 18.8 MHz at ss, 1.62 V, 110 C and 19.0 MHz with
fast devices against high R and C, under the 20 MHz that keeps 0.1% settling inside 60 ns. The Miller
capacitors went from 12.2 to 11.4 um a side (about 0.27 pF), which gives 20.4 and 20.7 MHz there and
costs 4 degrees of differential and 3 of common-mode margin at ff_hot (59.3 and 57.4 degrees).
