# Open-loop gain at ff_hot

`amp_gain` at ff_hot printed 62.8 dB, under the 63 dB row, with the worst point at the edges of the +-0.4 V range. There the 110 uA sink at L = 1 um sits at 0.4 V and its output conductance rises to 15 uS. The NMOS mirrors are now at L = 2 um, 12 uS at the same point. Later, moving to 10 uA control devices at L = 0.5 um added 4.4 uS on each first-stage output and took the gain back to 63.2 dB, so they are now 6/0.75 um, and the gain is 63.8 dB.
