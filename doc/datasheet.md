# kobsar datasheet

kobsar converts a 1.6 Vpp differential input around 0.8 V into a 10-bit offset-binary code at
5 MS/s from a 100 MHz clock. A code leaves the converter one conversion after its sample was taken.
The table of results, with the run and the source of each figure, is in the README. The residue
amplifier is drawn, and every bench that holds it simulates its extracted layout (capacitance
only); every other cell is simulated from its schematic with estimated wire loads.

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

## Conditions of the figures

- Inputs, clock and controls through 50 ohm with 100 ps edges; supplies and references through
  1 ohm with 100 pF of decoupling.
- The logic runs as RTL in d_cosim. Its clock-to-output is taken as 0.45 ns at tt, 0.6 ns at the
  low supply and 0.3 ns at the high supply, not yet from routed timing, and its own power is not
  in the power figure.
- The inter-stage gain from the test mode is not measured yet. On the extracted amplifier the
  residue comes out 2.1% (ss_cold) to 2.6% (ff_hot) short of eight times the sampled residue, against
  0.5% on the schematic (doc/notes/resamp-extraction.md).

## Curves

![Code error of the eight DC inputs at each corner, adc_dc with the amplifier extracted](adc_dc_error.png)

![Settling of a full-scale residue step at each corner, amp_step with the amplifier extracted](amp_settling.png)

Both plots are made by `make plots` (scripts/plots.py) from the run folders of the CI run named in
the README.

## Layout of the residue amplifier

![Residue amplifier, drawn by layout/resamp.tcl](resamp_layout.png)

The cell is 21747 um2 with 1675 fF of extracted wiring capacitance (the CI run named in the README). The input pair and its replicas
are one common-centroid group in two cross-coupled rows, the loads and the common-mode control
devices are interdigitated, and the output stage, the Miller, Cf and sense capacitors are mirrored
about the vertical axis.
