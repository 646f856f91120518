# Bias reference stuck at ss_cold

The first bias_start run at ss_cold settled at 0.29 uA instead of about 8 uA. The start-up
transistor pulled the mirror gate down into the core diode's node, so once it conducted the two
nodes sat together at 0.55 V. With PMOS thresholds near 1 V at -40 C, the mirror then carried
almost nothing and the start-up never let go. The start-up transistor now pulls the mirror gate to
ground, which turns the mirror fully on until the core conducts and the sense transistor switches
the start-up off. The reference now starts at every corner (0.04 to 0.09 us after the supply
reaches 90%).
