# Input feedthrough of the drawn bootstrap

With the bootstrap drawn, amp_step at tt could no longer give a final value: the bench steps the input
by 0.75 V a side 10 ns before the end of amplification, while the sampling switches are open, and the
amplifier output jumped 3 mV and was still recovering 10 ns later. With the bootstrap from its schematic
the output stayed flat to 2 uV.

## Cause

The extraction put 0.6 to 0.9 fF between vin and each plate output, 3.6 fF in all. Part is inside each
switch (its source and drain stripes and the gate riser between them, about 0.2 fF per um of width),
part was the input's riser standing beside the next switch's plate riser. The input step reaches the
stage-1 bottom plates through it while dacsw1 holds them, and the charge passes on to the summing
node until the plates recover. Removing only those capacitors from the extracted netlist removed the
jump; removing the 2 fF between vin and the boosted gate did not.

## Fix

- Each plate's switch now has an off dummy of the same size beside it (MX10 to MX14, gate on vss),
  whose drain is the other side's input (port vinx). The two share the plate's column, so that the plate
  riser stands between the two devices and each input riser stands beside an input riser.
- The extraction gives 1.89 fF from vin to the plates and 1.69 fF from vinx, matched within 0.04 fF on
  b3. A differential step then reaches both sides' plates alike.
- amp_step at tt gives its final value again (memory 0.014 mV). boot_ron at ss_cold went from 181.8 to
  187.7 ohm with the dummies' junctions on the plates.
