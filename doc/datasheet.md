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
| rst_n | input | logic | asynchronous reset, released through two flip-flops |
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
| tt | 63.625 | 7.953 | adc_gain, CI run |
| ss_cold | 63.875 | 7.984 | make gain-corners |
| ff_hot | 63.625 | 7.953 | make gain-corners |

The tt figure is from adc_gain in the CI run named in the README, ss_cold and ff_hot from
`make gain-corners` (doc/gain_corners.md), which ran on an earlier state of the circuit, before
the routed logic delays and the resized stage-2 reference gates, and was not run again. All three
simulate the extracted amplifier. Entering and
leaving the test mode gave the right code on the sample after each change.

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
| function_tt | at most 3 LSB | 0.716 | - | - | schematic, amplifier extracted |
| dc_error | at most 3 LSB | 0.716 | 0.524 | 0.716 | schematic, amplifier extracted |
| power | at most 1.6 mW | 0.837 | - | - | schematic, amplifier extracted |
| offset | at least -10, at most 10 LSB | -4.912 to 5.009 (3sigma of 30 samples) | - | - | schematic, amplifier extracted |
| settling | at most 80 ns | 48.49 | 39.14 | 41.64 | schematic, amplifier extracted |
| pm_dm | at least 55 deg | 63.46 | 67.7 | 59.3 | schematic, amplifier extracted |
| pm_cm | at least 55 deg | 66.08 | 71.9 | 57.44 | schematic, amplifier extracted |
| bias_start | at most 2 us | 0.04499 | 0.08523 | 0.04484 | schematic |
| sndr | at least 56 dB | 60.56 | 61.11 | 60.26 | model, parameters from block runs with the amplifier extracted |
| sndr_stretch | at least 59 dB (stretch) | 60.56 | 61.11 | 60.26 | model, parameters from block runs with the amplifier extracted |
| model_agree | at most 1 LSB | 1 | 0 | 1 | model against the transistors, amplifier extracted |
| logic_bench | at most 0 | 0 | - | - | RTL in Icarus around the model |
| logic_reset | at most 0 | 0 | - | - | RTL in Icarus around the model |
| flow_setup | at least 0 ns | 0.1399 | - | - | routed netlist, OpenSTA |
| flow_hold | at least 0 ns | 0.1573 | - | - | routed netlist, OpenSTA |
| flow_violations | at most 0 | 0 | - | - | routed netlist, OpenSTA |
| mode_errors | at most 0 | 0 | - | - | schematic, amplifier extracted |
| guard | at least 0.3 ns | 4.877 | 4.812 | 4.902 | schematic, amplifier extracted |
| power_transistors | at most 1.1 mW | 0.837 | - | - | schematic, amplifier extracted |
| residue | at most 0.8 V | 0.4227 (worst of 30 samples) | - | - | schematic, amplifier extracted |
| dac1_error | at most 10 mV | 1.472 (worst of 30 samples) | - | - | schematic, amplifier extracted |
| amp_gain | at least 63 dB | 68.16 | 67.8 | 65.91 | schematic, amplifier extracted |
| amp_gain_error | at most 0.7 % | 2.305 | 2.093 | 2.62 | schematic, amplifier extracted |
| amp_memory | at most 0.15 mV | 0.029 | 0.014 | 0.004 | schematic, amplifier extracted |
| switch_ron | at most 10000 ohm | - | 5892 | - | schematic |
| boot_ron | at most 300 ohm | 169.8 | 193.3 | 169.8 | schematic |
| boot_stress | at most 1.98 V | 1.864 | 1.899 | 2.05 | schematic |
| bias_gm_low | at least 154 uS | 175.3 | 159.2 | 192.7 | schematic |
| bias_gm_high | at most 196 uS | 175.3 | 159.2 | 192.7 | schematic |
| comparator_decision | at most 3 ns | 0.7588 | 1.267 | 0.5614 | schematic |
| comparator_offset | at most 6 mV | 4.161 | - | - | schematic |
| dac1_error_corners | at most 10 mV | 1.231 | 3.232 | 0.5355 | schematic, amplifier extracted |
| residue_corners | at most 0.8 V | 0.3827 | 0.3989 | 0.3817 | schematic, amplifier extracted |
| dac1_settle | at most 10 mV | 0.3942 | 0.909 | 0.2487 | schematic |
| dac2_settle | at most 3 mV | 0.5714 | 2.146 | 0.8633 | schematic |
| dm_crossover | at least 20 MHz | 26.22 | 21.96 | 29.64 | schematic, amplifier extracted |
| cm_crossover | at most 25 MHz | 11.56 | 9.766 | 13.21 | schematic, amplifier extracted |
| phase_step | at least 0.3 ns | 0.53 | 0.6889 | 0.4352 | schematic |
| dac1_break | at least 0.05 ns | 0.2171 | 0.3435 | 0.1641 | schematic |
| dac2_break | at least 0.05 ns | 0.157 | 0.239 | 0.1202 | schematic |
| logic_cosim | at most 0 | 0 | - | - | RTL in d_cosim |
| phase_step_max | at most 1 ns | 0.6116 | 0.8176 | 0.4954 | schematic |
| logic_power | at most 0.5 mW | 0.3141 | - | - | routed netlist on the standard-cell SPICE |
<!-- end of results table -->

## Power

Power at 5 MS/s and tt, for the transistors averaged over eight conversions (adc_dc) and for the
logic over one frame (logic_power), both in the CI run named in the README:

| Part | Power (mW) | Source |
|---|---|---|
| Transistors, from vdd | 0.808 | adc_dc, schematic with the amplifier extracted |
| Transistors, from vcm | 0.027 | adc_dc |
| Transistors, from vrefp and vrefn | 0.002 | adc_dc |
| Transistors in all (own row power_transistors, 1.1 mW) | 0.837 | adc_dc |
| Logic, routed sar_ctrl on the standard-cell SPICE (own row logic_power, 0.5 mW) | 0.314 | logic_power |
| Sum (goal, 1.6 mW) | 1.151 | |

The transistor figure is not split further by block, because every block shares the one vdd pin.
At ss_cold the transistors take 0.586 mW and at ff_hot 1.297 mW. The constant-gm bias sets
its current by its resistor and the devices' mobility, and the amplifier's current follows it:
amp_step, which holds the analog path without the logic, draws 0.56, 0.81 and 1.23 mW from vdd at
ss_cold, tt and ff_hot.

## Curves

![Code error of the eight DC inputs at each corner, adc_dc with the amplifier extracted](adc_dc_error.png)

![Settling of a full-scale residue step at each corner, amp_step with the amplifier extracted](amp_settling.png)

![Loop gain and phase of the differential and common-mode loops, amp_loop with the amplifier extracted](amp_loops.png)

![Output spectrum of the model at each corner, model_sndr](model_spectrum.png)

![DNL and INL of the model at each corner, model_sndr](model_linearity.png)

All plots are made by `make plots` (scripts/plots.py) from the run folders of the CI run named in
the README.

## Layout of the residue amplifier

![Residue amplifier, drawn by layout/resamp.tcl](resamp_layout.png)

The cell is 21747 um2 with 1675 fF of extracted wiring capacitance (the CI run named in the README). The input pair and its replicas
are one common-centroid group in two cross-coupled rows, the loads and the common-mode control
devices are interdigitated, and the output stage, the Miller, Cf and sense capacitors are mirrored
about the vertical axis.
