# Comparator strobe moved later for the routed logic

The converter runs used to take the logic's clock-to-output as 0.3 to 0.6 ns, and the comparator
strobe came 0.44 ns after the falling clock edge at ss_cold (0.30 ns at tt, 0.24 ns at ff_hot). The
routed sar_ctrl needs up to 1.86 ns from the rising edge at its slow Liberty corner, so at ss_cold
a bit's capacitors would be asked to move 1.86 ns after the edge and read 3.6 ns later, less the
0.3 ns of the switch drivers. That is short of the 3.5 ns that the switch banks are sized for.

clkbuf now ORs the buffered clock with a copy delayed by two inverters of 0.4 um channel length,
and both comparator clocks are gated by that OR. The strobe therefore starts after the delayed copy
falls, while the comparators are still reset as soon as the clock rises. A deck of clkbuf alone
(20 fF on each comparator clock) gave these strobe delays from the falling clock edge:

| Corner | Before | After |
|---|---|---|
| ss_cold | 0.44 ns | 0.96 ns |
| tt | 0.30 ns | 0.66 ns |
| ff_hot | 0.24 ns | 0.52 ns |

At ss_cold the strobe is now 5.96 ns after the rising edge, so the DAC keeps 3.8 ns after the routed
1.86 ns and 0.3 ns of drivers, and the comparator keeps 4.0 ns before the next rising edge for its
3 ns decision and the latch. Four inverters gave 1.3 ns at ss_cold, which would have left the
comparator too little, so two were kept. dac1_settle and dac2_settle now ask for the move at the
routed delay after the clock edge and read the error at the strobe itself.
