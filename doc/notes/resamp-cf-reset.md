# Cf reset level

The first `amp_step` at tt printed `final_v` = 0.8207 against an ideal 0.8. Cf then sat on the outputs, which were 26 mV apart at the end of reset: the live top plates steer the input pair, and its current crossed the 1 um first-stage short and was amplified against the output switches. At ss_cold the outputs sat at 0.91 and 0.70 V in reset. Both plates of Cf are now switched, to vcm in reset and to the summing node and the output in amplification, and the first-stage short is a 16 um tgate. The final value became 0.7945, short of 0.8 only by the finite loop gain, and at ss_cold the outputs now stay within 70 mV of vcm in reset and within 25 mV at its end.
