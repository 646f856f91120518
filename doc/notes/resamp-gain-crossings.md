# Open-loop gain at the low-supply crossings

`amp_gain` gave 58.9 dB at ff, 1.62 V, 110 C and 61.7 dB at ss, 1.62 V, 110 C, against the 63 dB
that holds the gain error to 0.7%. At the top of the range (outp = 1.2 V) the 80/1 um driver kept
only 0.11 V over saturation (0.31 V of saturation voltage at 165 uA), and the first stage gave only
33.5 dB, with the input pair (8.6 uS), the loads (4.8 uS) and the control devices (3.3 uS) on gn.

The gain error turned out to have two parts. With the summing node 0.3 to 0.39 pF of parasitic
against 1.0 pF of array, about 0.5% is the finite loop gain. The rest, 0.2 to 0.3%, is charge that
the input pair's gate-drain capacitance takes as gn moves by Vout/A2, so it falls only with the
second stage's gain. A larger input pair raises A1 but lowers the feedback factor, and the error
then grows.

Tries, each run with `amp_gain` at the two crossings, `amp_loop` at ff_hot and ss_cold and
`amp_step` at ff_hot and ss_cold on the schematic (gain at ff, 1.62 V, 110 C; final value of
0.8 V ideal at ff_hot; smallest margin at ff_hot):

| Try | Change | Gain at the crossing | Final value | Margins dm / cm |
|---|---|---|---|---|
| 0 | as landed | 58.9 dB | 0.7932 V | 65.4 / 63.8 deg |
| 1 | driver 120/1, pair 44/1, loads 48/2, control 8/1 | 60.8 dB | | 65.1 / 56.9 deg |
| 2 | try 1 with loads 96/2 | 62.1 dB | 0.7931 V | 64.7 / 53.2 deg |
| 3 | try 2 with a 88/2 pair | 63.4 dB | 0.7921 V at ss_cold | 74.2 / 56.2 deg |
| 4 | try 2 with the driver at 1.5 um | 64.4 dB | 0.7947 V | 52.5 / 44.6 deg |
| 5 | loads 96/2, driver 120/1, sinks 176/4, pair and control as landed | 62.4 dB | 0.7946 V | 63.2 / 57.8 deg |

Try 5 is the cell now. At the corners it gives 68.1, 67.7 and 65.9 dB (tt, ss_cold, ff_hot) and
a final value 0.55, 0.54 and 0.68% short, and at ss, 1.62 V, 110 C it gives 65.7 dB. At ff, 1.62 V,
110 C it still misses 63 dB by 0.6 dB at the edges of the range, where the driver keeps 0.16 V over
saturation. A longer driver (try 4) meets it but takes the common-mode margin to 45 degrees, and a
larger pair (try 3) meets it with a larger gain error. The case stays listed as unmet.
