# Hysteresis from the stored bit

After the latch fix, a binary search like that of `cmp_offset`, run at tt without mismatch, found +0.39 mV of offset with the latch starting with q low and -0.44 mV with q high. The PMOS inputs of the NAND latch still loaded the comparator outputs by an amount that depended on the stored bit, because the device whose drain sat at vdd was in triode and the other in saturation. We now drive the latch through an inverter on each comparator output and use a NOR latch behind them. The same search then gives under 1 uV from either start state.
