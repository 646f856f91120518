# kobsar datasheet

kobsar converts a 1.6 Vpp differential input around 0.8 V into a 10-bit offset-binary code at
5 MS/s from a 100 MHz clock. A code leaves the converter one conversion after its sample was taken.
The residue amplifier, the bias, the transmission gate, the comparator and its latch, the bootstrap and
both capacitor arrays are drawn, and every bench simulates their extracted layouts (capacitance only).
The switch banks, the clock buffer and the phase generator are simulated from their schematics, with
estimated wire loads between the cells.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one domain for analog and logic |
| vinp, vinn | input | 0.4 to 1.2 V | differential input, 0.8 V common mode |
| vrefp, vrefn | input | 1.2 V, 0.4 V | DAC references |
| vcm | input | 0.8 V | DAC mid level, top-plate reset and amplifier output common mode |
| clk | input | 100 MHz | conversion clock, 20 cycles a sample |
| rst_n | input | logic | asynchronous reset, released through two flip-flops, held low at power-up (Timing) |
| test_en, test_code[3:0] | input | logic | test mode: the first-stage code is forced to test_code |
| dout[9:0] | output | logic | code, offset binary; the raw second-stage code on dout[6:0] in test mode |
| dvalid | output | logic | high for one clock with each new code, from the second conversion after reset |

## Timing

| Cycles | Stage 1 | Residue amplifier | Stage 2 |
|---|---|---|---|
| 0, first half | holds its code | amplifies | top plates open, then its gates |
| 0.5 to 6 | tracks the input | reset | 7 decisions |
| 7 to 10 | 4 decisions | reset | bottom plates at vcm |
| 11 | last capacitor switched | reset | idle at vcm |
| 12 to 19 | holds its code | amplifies | tracks the amplifier |

dout and dvalid change on the rising edge of cycle 7. The code is Dout = 32 S1 + D2 + 448,
clipped to 0..1023, where S1 is the odd first-stage value (-15 to 15) and D2 the raw 7-bit
second-stage code.

The comparators strobe 0.5 to 1 ns after the falling clock edge (doc/notes/comparator-strobe-delay.md),
so that each DAC keeps 3.5 ns after the routed logic's clock-to-output and the switch drivers.

Hold rst_n low for at least 2 us after vdd reaches 90%, the longest bias start-up that the
bias_start row allows. A reset released soon after a fast supply ramp can give wrong first codes,
because the residue amplifier's bias, which the bias cell charges, settles well after the cell's own
current. The converter benches start from the operating point and do not show this.

## Test mode

While test_en is high at the rising edge of cycle 7, the sample taken in that frame skips the
first-stage comparisons and takes test_code as its first-stage code. One frame later dout[6:0]
carries its raw second-stage code D2 and dout[9:7] is 0. A production tester reads the inter-stage
gain from two adjacent forced codes: the same input gives raw codes 64 apart for a gain of exactly 8,
and the gain is 8 times the mean raw-code step over 64. The transistors are noiseless in transient,
so the bench steps the input across one stage-2 code (1.5625 mV) in eight steps at each code and
averages, which resolves the gain to 0.2%.

| Corner | Mean raw-code step | Inter-stage gain | Run |
|---|---|---|---|
| tt | 64.250 | 8.031 | adc_gain, CI run |
| ss_cold | 64.000 | 8.000 | make gain-corners |
| ff_hot | 63.875 | 7.984 | make gain-corners |

The tt figure is from adc_gain in the CI run named in the README, ss_cold and ff_hot from
`make gain-corners` (doc/gain_corners.md) on commit a6956ff, whose circuit is the one of that CI
run. Entering and leaving the test mode gave the right code on the sample after each change.

## Conditions of the figures

- Inputs, clock and controls through 50 ohm with 100 ps edges; supplies and references through
  1 ohm with 100 pF of decoupling.
- The logic runs as RTL in d_cosim. Each output follows the clock edge that launched it by the
  routed clock-to-output of the corner (OpenSTA on the routed netlist: 1.86 and 1.67 ns after the
  rising and falling edges at the slow Liberty corner, 0.95 and 0.83 ns at typical, 0.66 and
  0.57 ns at fast), chosen by the supply.
- Every figure of the model comes from block simulations at the same corner, without mismatch
  (scripts/model_bench.py). Its noise is an estimate from .noise, because ngspice has no periodic
  noise analysis and its devices are silent in transient.

## Results

Every row of the sign-off at each corner, from the CI run named in the README (`make results`
writes this table from its values). Rows with samples are taken at tt over 30 fixed-seed mismatch
samples. "Extracted" means that every cell of the row's bench is drawn and simulated from its
extraction; "drawn cells extracted, the others from their schematics" means that the bench also holds
a switch bank, the clock buffer or the phase generator.

<!-- results table, written by scripts/results_table.py -->
| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| function_tt | at most 3 LSB | 0.716 | - | - | drawn cells extracted, the others from their schematics |
| dc_error | at most 3 LSB | 0.716 | 0.716 | 1.036 | drawn cells extracted, the others from their schematics |
| power | at most 1.6 mW | 0.8459 | - | - | drawn cells extracted, the others from their schematics |
| offset | at least -10, at most 10 LSB | -4.957 to 4.833 (3sigma of 30 samples) | - | - | extracted |
| settling | at most 80 ns | 49.89 | 39.8 | 43.21 | drawn cells extracted, the others from their schematics |
| pm_dm | at least 55 deg | 63.17 | 67.52 | 58.99 | extracted |
| pm_cm | at least 55 deg | 65.51 | 71.46 | 56.85 | extracted |
| bias_start (1) | at most 2 us | 0.03705 | 0.08525 | 0.01875 | extracted |
| sndr | at least 56 dB | 60.27 | 60.77 | 60.32 | model, parameters from block runs on the drawn cells' extraction |
| sndr_stretch | at least 59 dB (stretch) | 60.27 | 60.77 | 60.32 | model, parameters from block runs on the drawn cells' extraction |
| model_agree | at most 1 LSB | 0 | 1 | 1 | model against the transistors |
| logic_bench | at most 0 | 0 | - | - | RTL in Icarus around the model |
| logic_reset | at most 0 | 0 | - | - | RTL in Icarus around the model |
| flow_setup | at least 0 ns | 0.1399 | - | - | routed netlist, OpenSTA |
| flow_hold | at least 0 ns | 0.1573 | - | - | routed netlist, OpenSTA |
| flow_violations | at most 0 | 0 | - | - | routed netlist, OpenSTA |
| mode_errors | at most 0 | 0 | - | - | drawn cells extracted, the others from their schematics |
| guard | at least 0.3 ns | 4.867 | 4.794 | 4.893 | drawn cells extracted, the others from their schematics |
| power_transistors | at most 1.1 mW | 0.8459 | - | - | drawn cells extracted, the others from their schematics |
| residue | at most 0.8 V | 0.456 (worst of 30 samples) | - | - | drawn cells extracted, the others from their schematics |
| dac1_error | at most 10 mV | 1.996 (worst of 30 samples) | - | - | drawn cells extracted, the others from their schematics |
| amp_gain | at least 63 dB | 68.16 | 67.8 | 65.91 | extracted |
| amp_gain_error | at most 0.7 % | 0.439 | 0.487 | 0.271 | drawn cells extracted, the others from their schematics |
| amp_memory | at most 0.15 mV | 0.015 | 0.007 | 0.012 | drawn cells extracted, the others from their schematics |
| switch_ron | at most 10000 ohm | - | 5845 | - | extracted |
| boot_ron | at most 300 ohm | 159.3 | 187.7 | 155.4 | extracted |
| boot_stress | at most 1.98 V | 1.907 | 1.895 | 2.057 | extracted |
| bias_gm_low | at least 154 uS | 175.1 | 159.1 | 192.5 | extracted |
| bias_gm_high | at most 196 uS | 175.1 | 159.1 | 192.5 | extracted |
| comparator_decision | at most 3 ns | 0.8526 | 1.448 | 0.6332 | extracted |
| comparator_offset | at most 6 mV | 4.24 | - | - | extracted |
| dac1_error_corners | at most 10 mV | 1.724 | 4.604 | 0.8579 | drawn cells extracted, the others from their schematics |
| residue_corners | at most 0.8 V | 0.3939 | 0.4104 | 0.3931 | drawn cells extracted, the others from their schematics |
| dac1_settle | at most 10 mV | 1.053 | 0.7814 | 0.03854 | drawn cells extracted, the others from their schematics |
| dac2_settle | at most 3 mV | 0.5695 | 0.8481 | 0.494 | drawn cells extracted, the others from their schematics |
| dm_crossover | at least 20 MHz | 25.66 | 21.55 | 28.94 | extracted |
| cm_crossover | at most 25 MHz | 11.48 | 9.711 | 13.1 | extracted |
| phase_step | at least 0.3 ns | 0.5052 | 0.6867 | 0.4169 | drawn cells extracted, the others from their schematics |
| dac1_break | at least 0.05 ns | 0.2171 | 0.3435 | 0.1641 | drawn cells extracted, the others from their schematics |
| dac2_break | at least 0.05 ns | 0.1995 | 0.3105 | 0.1516 | drawn cells extracted, the others from their schematics |
| logic_cosim | at most 0 | 0 | - | - | RTL in d_cosim |
| phase_step_max | at most 1 ns | 0.6116 | 0.8176 | 0.5002 | drawn cells extracted, the others from their schematics |
| gain_ratio | at least 7.944, at most 8.056 | 8.032 | 8.015 | 7.987 | model, parameters from block runs on the drawn cells' extraction |
| logic_power | at most 0.5 mW | 0.3141 | - | - | routed netlist on the standard-cell SPICE |

(1) Bias cell alone into a two-diode load. In the converter, the amplifier's bias, which this cell charges, settles later (rst_n under Timing in the datasheet).
<!-- end of results table -->

## Power

Power at 5 MS/s and tt, for the transistors averaged over eight conversions (adc_dc) and for the
logic over one frame (logic_power), both in the CI run named in the README:

| Part | Power (mW) | Source |
|---|---|---|
| Transistors, from vdd | 0.816 | adc_dc |
| Transistors, from vcm | 0.027 | adc_dc |
| Transistors, from vrefp and vrefn | 0.002 | adc_dc |
| Transistors in all (own row power_transistors, 1.1 mW) | 0.846 | adc_dc |
| Logic, routed sar_ctrl on the standard-cell SPICE (own row logic_power, 0.5 mW) | 0.314 | logic_power |
| Sum (goal, 1.6 mW) | 1.160 | |

The transistor figure is not split further by block, because every block shares the one vdd pin.
At ss_cold the transistors take 0.593 mW and at ff_hot 1.309 mW. The constant-gm bias sets its
current by its resistor and the devices' mobility, and the amplifier's current follows it:
amp_step, which holds the analog path without the logic, draws 0.56, 0.81 and 1.23 mW from vdd at
ss_cold, tt and ff_hot.

## Curves

![Code error of the eight DC inputs at each corner, adc_dc with the drawn cells extracted](adc_dc_error.png)

![Settling of a full-scale residue step at each corner, amp_step with the drawn cells extracted](amp_settling.png)

![Loop gain and phase of the differential and common-mode loops, amp_loop, extracted](amp_loops.png)

![Output spectrum of the model at each corner, model_sndr](model_spectrum.png)

![DNL and INL of the model at each corner, model_sndr](model_linearity.png)

All plots are made by `make plots` (scripts/plots.py) from the run folders of the CI run named in
the README.

## Layout

![Residue amplifier, drawn by layout/resamp.tcl](resamp_layout.png)

The residue amplifier is 22119 um2 with 1738 fF of extracted wiring capacitance (the CI run named in
the README). The input pair and its replicas are one common-centroid group in two cross-coupled
rows, the loads and the common-mode control devices are interdigitated, and the output stage, the
Miller, Cf and sense capacitors are mirrored about the vertical axis. The summing nodes rise in
metal2 under a metal3 sheet held at vcm, so that the output tracks crossing them see the sheet.

![Bias, tgate, strongarm, srlatch, bootstrap, cdac1 and cdac2, each drawn by its own layout script](cells_layout.png)

| Cell | Area (um2) | Wiring (fF) | Drawing |
|---|---|---|---|
| bias | 474.7 | 56.0 | mirror devices interdigitated between dummies, dummy resistor segments at both ends |
| tgate | 30.1 | 6.4 | one NMOS and one PMOS, each in its guard ring |
| strongarm | 334.0 | 47.2 | input pair as a cross-quad, latch and reset devices mirrored, matched output routes |
| srlatch | 102.8 | 25.4 | mirrored about the axis |
| bootstrap | 892.6 | 93.4 | one row under a track channel, each switch beside an off dummy from the other input |
| cdac1 | 2181.5 | 179.9 | 4 by 4 common-centroid core, ring of 20 shorted dummies, b3 fed from both sides |
| cdac2 | 1533.4 | 175.9 | 8 by 8 common-centroid core, ring of 36 shorted dummies, b5 fed from both sides |
