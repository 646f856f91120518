# Positive common-mode loop through the input pair

With the loads mirrored from a fixed PMOS reference, `amp_loop` at tt showed a common-mode loop gain of -35 at 10 kHz, the loop broken at the sense taps. The tail sits at 0.22 V, where its output conductance is 30 uS, so the input common mode, which follows the output through Cf by about 0.1, moves the tail current. That current reaches the outputs with the same sign, a positive loop of gain near 5 that the CMFB had to overcome, and the measured return ratio changed sign at low frequencies. The load reference is now a replica pair on the same tail and gates, so the loads follow the tail current and the measured loop gain is positive at every frequency.
