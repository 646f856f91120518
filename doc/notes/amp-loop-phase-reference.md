# amp_loop phase reference near -180 degrees

The first cut of the Miller-capacitor fault (8 um capacitors) made amp_loop's post script fail at
ff_hot with "the loop gain has the wrong sign at a crossing". The common-mode loop has two poles
below the 10 kHz start of the sweep and a zero from the sense resistor and its bypass capacitor, so
its phase starts close to -180 degrees and rises towards crossover. On the nominal amplifier the
first point sits at -179.7 degrees; on the faulty one it sat at -180.3 degrees, which the angle
reports as +179.7. The script took the branch nearest to zero, so every later phase was 360 degrees
high and the margin came out as 401 degrees.

The script now places the first point between 90 degrees of lead and 270 degrees of lag. Nominal
figures are unchanged (pm_cm 57.44 degrees at ff_hot), and the 8 um fault reads 41.7 degrees there.
tests/test_amp_loop.py holds a loop that starts 0.5 degrees either side of -180 degrees.
