# Common-mode feedback range

In 30 mismatch samples of `amp_step` at tt, two settled in 164 and 169 ns and one drew 0.38 mW instead of 0.58 mW. The control devices then carried an eighth of the load current, 0 to 10 uA, and over 30 samples the needed control current had a sigma of 1.6 uA, mostly from the 3 um2 replica fingers, so those samples ran the CMFB into a limit. The replica is now 6 um2 (sigma 1.1 uA) and the control current spans 0 to 20 uA. A first try at keeping the common-mode crossover low with a strong-inversion error pair left its tail at 0.12 V, in triode at ff_hot. The error pair is now in weak inversion with 12 kOhm of degeneration, the crossover stays near 14 MHz, and the 30 samples settle in 28.0 to 46.4 ns.
