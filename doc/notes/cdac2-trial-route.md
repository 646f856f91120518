# Trial route of the stage-2 array

Before the whole stage-2 array was drawn we routed b5 and b4 alone with the array's final geometry
(layout/cdac2.tcl with the other bits' units left out) and extracted it with Magic, C only.

## First trial

Tracks of every bit ran the full column height at a 0.42 um pitch, b5 beside b4 in every column. b5
carried 61 fF to b4 and 87 fF of bottom-plate load in all, against the 9.6 fF estimate of the generator
(0.3 fF a unit) and 190 fF of units. The load is on the b5 switch whether or not b4 moves, because b4's
plate is driven too.

## Second trial

- The slot beside b5's track is left empty, tracks are 0.14 um wide with pads only at the vias, and only
  b5 runs the full height to a second trunk above the ring. Its two trunks are strapped on the left, so
  each b5 track is fed from both ends.
- The smaller bits stop at their highest unit and have one trunk below.

b5 then carried 52 fF besides its units (24.5 fF to the substrate, 9.4 fF to the dummy ring, 16.3 fF to
b4) and b4 36 fF. Between the plates of a unit there was 0.43 fF beyond the MIM model. These went into
tools/cdacgen.py as 1.6 fF a unit and 0.43 fF a unit, and the stage-2 switch bank was sized against
them at ss_cold and at the slow-hot crossing (doc/notes/stage2-dac-scale.md).

The drawn array (1533 um2) gives 176 fF of wiring in all, and array_caps puts b5 at 1.0013 to 1.0021 of
half the array's bottom-plate capacitance over the three corners.
