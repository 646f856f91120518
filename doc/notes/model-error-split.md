# Where the transistor converter's DC error comes from

Before the real-number model was given its terms, we split the error of the transistor converter at each of the eight DC inputs into three parts:

- the stage-1 decision, as the code B1 against the code an ideal first stage would choose,
- the residue at the amplifier output when stage 2 samples it, against eight times the ideal residue of that B1, referred to the input,
- the stage-2 conversion of that residue, as the raw code D2 against the ideal quantisation of the sampled residue.

The runs were the adc_dc deck with the residue, the stage-1 switch controls and the stage-2 top-plate gate saved (extracted amplifier, schematic elsewhere), at tt, ss_cold and ff_hot, before the comparator strobe was delayed. Each part is in LSB at the input. The code error includes quantisation, so it is the sum of the last two columns within half an LSB.

## Results

tt:

| Input (mV) | B1 | Ideal B1 | Residue (LSB) | Stage 2 (LSB) | Code error (LSB) |
|---|---|---|---|---|---|
| -698.4 | 0 | 1 | -0.78 | +0.26 | -0.52 |
| 697.6 | 15 | 14 | +0.81 | -0.77 | +0.04 |
| -501.3 | 2 | 2 | -0.73 | +1.06 | +0.33 |
| 397.2 | 11 | 11 | -0.66 | +0.95 | +0.29 |
| -298.9 | 4 | 5 | -0.75 | +0.55 | -0.20 |
| 201.9 | 10 | 10 | +0.72 | -1.43 | -0.72 |
| -102.6 | 6 | 6 | -0.69 | +0.86 | +0.16 |
| 0.7 | 8 | 8 | +0.72 | -0.67 | +0.05 |

ss_cold:

| Input (mV) | B1 | Ideal B1 | Residue (LSB) | Stage 2 (LSB) | Code error (LSB) |
|---|---|---|---|---|---|
| -698.4 | 0 | 1 | -0.62 | +0.10 | -0.52 |
| 697.6 | 15 | 14 | +0.64 | -0.60 | +0.04 |
| -501.3 | 2 | 2 | -0.61 | +0.95 | +0.33 |
| 397.2 | 11 | 11 | -0.67 | +0.96 | +0.29 |
| -298.9 | 4 | 5 | -0.62 | +0.42 | -0.20 |
| 201.9 | 10 | 10 | +0.67 | -0.38 | +0.28 |
| -102.6 | 6 | 6 | -0.60 | +0.76 | +0.16 |
| 0.7 | 8 | 8 | +0.68 | -0.63 | +0.05 |

ff_hot:

| Input (mV) | B1 | Ideal B1 | Residue (LSB) | Stage 2 (LSB) | Code error (LSB) |
|---|---|---|---|---|---|
| -698.4 | 0 | 1 | -0.96 | +0.44 | -0.52 |
| 697.6 | 15 | 14 | +0.97 | -0.93 | +0.04 |
| -501.3 | 2 | 2 | -0.89 | +1.22 | +0.33 |
| 397.2 | 11 | 11 | -0.77 | +1.07 | +0.29 |
| -298.9 | 4 | 5 | -0.91 | +0.71 | -0.20 |
| 201.9 | 10 | 10 | +0.85 | -1.56 | -0.72 |
| -102.6 | 6 | 6 | -0.83 | +0.99 | +0.16 |
| 0.7 | 8 | 8 | +0.85 | -0.80 | +0.05 |

## Reading

- Stage 1 chose a neighbouring code at three inputs, each within 3 mV of its transition. The redundancy takes this up, so the stage-1 decision carries no error of its own.
- The residue is short by 2.3 to 3.0% at every input, which is the amplifier's gain error on the extracted layout. Because every input sits near a stage-1 transition, the residue is close to plus or minus 50 mV at the input, and the shortfall shows as 0.6 to 1.0 LSB with the residue's sign. It is the model's gain G.
- The stage-2 conversion reads the residue 1.5 to 3% large, with the opposite sign, so the two parts mostly cancel. Its wrong bits are the last one or two decisions. A stage-2-only run at tt with the residue from a 50 ohm source showed the same wrong bits, with the top-plate voltage right at each strobe and a differential kick of 7 to 14 mV on the floating top plates as each strobe starts. The comparator decides as if the largest capacitor's step were 1.8% (tt) smaller, in both directions. With the latch preset either way and no earlier decision the threshold did not move, and equalising the comparator's internal nodes during reset, or adding cross-coupled dummy input devices, changed it by less than 1 mV. We have not isolated the mechanism. Our working explanation is that the strobe's kick meets half the array on the PMOS gates to vrefp and half on the NMOS gates to vrefn, which recover at different rates early in the integration.
- Offsets are below 0.1 LSB without mismatch.

Two terms exceed 0.2 LSB, and both got a parameter: the amplifier's settled gain G (from amp_step) and the scale of the stage-2 DAC as the comparator sees it (dac2_scale, from the dac2_decision deck, which finds the threshold of the second stage-2 decision after the largest capacitor moved up and after it moved down). With both, the model's codes at tt differ from the transistors' by at most 1 LSB, at inputs 0.2 and 0.4 LSB from a model transition.

If the explanation holds, reference gates of equal resistance or a preamplifier in front of the comparator would reduce it. Neither was tried. Its net effect on the inter-stage gain partly cancels the amplifier's shortfall.
