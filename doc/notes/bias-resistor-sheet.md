# Bias resistor three times too large

The first bias cell drew 0.5 uA instead of 10 uA at tt. Its resistor had been sized for about
325 ohm a square, but res_high_po at 0.35 um width measures about 1 kohm a square in the kit's
model (28.8 kohm for 28 um). The resistor is now 10.1 um long, about 10 kohm, which gives 11 uA at
tt.
