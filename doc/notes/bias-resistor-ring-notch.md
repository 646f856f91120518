# Metal1 notch in the bias resistor's ring

With metal asked for on the left, top and bottom sides of the resistor's guard ring, both DRC decks
flagged metal1 narrower than 0.14 um at the two left corners (m1.1 in KLayout, met1.1 in Magic).
The generator ends the left side's metal short of the top and bottom strips, which leaves a thin
step at each corner. A small metal1 patch over each corner fills the step, and both decks are clean.
