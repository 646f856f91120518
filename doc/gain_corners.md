# Inter-stage gain at the extreme corners

The adc_gain bench measures the inter-stage gain through the test mode, from the mean raw-code step
between forced first-stage codes 7 and 8 over eight inputs that step across one stage-2 code.
CI runs it at tt alone. `make gain-corners` runs it at ss_cold and ff_hot and writes this record,
failures included. The drawn cells are simulated from their extracted layouts, and the switch
banks, the clock buffer and the phase generator from their schematics. Each run is the command
below, with its own output folder.

    signoff sim signoff/kobsar.toml adc_gain --corner CORNER -j 1

| Corner | step_codes | gain (V/V) | gain_error_pct | mode_errors | Exit status | CPU time (min) |
|---|---|---|---|---|---|---|
| ss_cold | 64.000 | 8.0000 | 0.000 | 0 | 0 | 10.6 |
| ff_hot | 63.875 | 7.9844 | 0.195 | 0 | 0 | 9.2 |

A non-zero exit status marks a missed row or a run that gave no figure (none). Its log is
CORNER.log in the output folder of `make gain-corners` (GAIN_OUT, build/gain by default).
