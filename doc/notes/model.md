# Real-number model

The model (`model/kobsar_model.sv`) replaces the analog path of kobsar with a few real-number equations and leaves the conversion control to the sar_ctrl RTL itself. `kobsar_analog` takes sar_ctrl's switch controls and clock and returns the two latch outputs dec1 and dec2. `kobsar_model` wires it to sar_ctrl and has the converter's ports, with vin as a real. Every voltage is differential and in volts.

## Equations

We write s_k = +1 for a capacitor whose up line is high, -1 for dn and 0 for neither, and Vref = 0.8 V (vrefp - vrefn).

- Stage 1 samples vs1 = vin + n_ktc1 when trk1 falls.
- At each falling edge of clk with cmp1 high, v_res1 = vs1 - Vref Σ (c1[k] / c1_total) s_k and dec1 = (a1 v_res1 + os1 + n1 > 0), with a1 = c1_total / (c1_total + c1_parasitic).
- At the fall of trk2 the amplifier gives v_amp = G v_res1 (1 - exp(-t / τ)) + vos_amp + n_amp, where t is the time since rst_amp fell. With rst_amp still high, only the offset and noise remain.
- Stage 2 samples vs2 = v_amp + n_ktc2 at that instant and decides at each falling edge with cmp2 high, dec2 = (a2 v_res2 + os2 + n2 > 0), with v_res2 = vs2 - k2 Vref Σ (c2[k] / c2_total) s_k. The scale k2 is the stage-2 DAC as the comparator sees it at its strobe, about 0.98 on the transistors (doc/notes/model-error-split.md).

The top-plate parasitic, Cf included, only scales what the comparator sees, because both stages sample on the bottom plates. Each noise term is a fresh Gaussian draw at its event, from one seed. With the ideal parameters and the noise off, the model gives floor(vin / LSB + 512), clipped to 0..1023 (LSB = 1.6 V / 1024), for every input that is not exactly on a transition. At a transition the comparator reads 0 as a low decision.

## Parameters

Every parameter is a plusarg of the simulation and defaults to its ideal value.

| Plusarg | Unit | Default | Meaning |
|---|---|---|---|
| gain | | 8 | amplifier gain G |
| tau_ns | ns | 0 | amplifier time constant τ; 0 or less settles completely |
| amp_offset_mv | mV | 0 | amplifier offset, at its output |
| amp_noise_mv | mV rms | 0 | amplifier noise, at its output |
| cmp1_offset_mv, cmp2_offset_mv | mV | 0 | comparator offset, at its input |
| cmp1_noise_mv, cmp2_noise_mv | mV rms | 0 | comparator noise, at its input, for each decision |
| ktc1_uv | µV rms | 0 | sampling noise on vs1 |
| ktc2_uv | µV rms | 0 | sampling noise on vs2 |
| c1_0_ff to c1_3_ff | fF | 62.5, 125, 250, 500 | stage-1 capacitors switched by up1[k] and dn1[k] |
| c1_total_ff | fF | 1000 | stage-1 sampling capacitance, dummy unit included |
| c1_parasitic_ff | fF | 0 | stage-1 top-plate parasitic, Cf included |
| c2_0_ff to c2_5_ff | fF | 5, 10, 20, 40, 80, 160 | stage-2 capacitors switched by up2[k] and dn2[k] |
| c2_total_ff | fF | 320 | stage-2 sampling capacitance, dummy unit included |
| c2_parasitic_ff | fF | 0 | stage-2 top-plate parasitic |
| dac2_scale | | 1 | k2, the stage-2 DAC scale at the comparator's strobe |
| noise | 0 or 1 | 0 | 1 draws every noise term, 0 sets all of them to zero |
| seed | integer | 1 | seed of the $dist_normal draws |

A value that does not parse as a number stops the run. Note that the noise is off by default, so a run with noise needs +noise=1. A misspelt plusarg is ignored by the simulator, so every run prints the parameter set that it used.

A new error term needs a variable with its ideal default, one `read_real` line and its place in one of the equations.

## Running the model

`make model` builds `build/model/model_run.vvp` from `model/model_run.sv`, the model and the RTL. It is run as

```
vvp -n build/model/model_run.vvp +inputs=INPUTS +codes=CODES [+gain=7.95 +noise=1 +seed=3 ...]
```

INPUTS holds one differential input in volts a line, and blank lines are skipped. The runner resets the converter, runs the clock at 100 MHz and applies each input from the falling edge of cycle 0 (start of stage-1 tracking) to the sampling edge of cycle 7. It takes one code at each dvalid, which comes one frame after its sample and never for the first frame after reset, so CODES holds one code a line in input order. A missing or empty input file, a line that is not one number, a missing plusarg, an unknown output code or a count of codes that differs from the count of inputs stops the run with a FATAL line and exit code 1, and no codes file is written. A 4096-sample run takes about 3 s.

## Logic testbench

`model/tb_logic.sv` checks sar_ctrl around the model with its ideal parameters and no noise. Each code is compared with the ideal code of its own sample, and in test mode with the raw stage-2 code that the model's equations give for the forced code, floor(8 (vin - 0.05 S1) / 12.5 mV + 64) clipped to 0..127 with S1 = 2 test_code - 15. dvalid is checked at every cycle and dout must hold between codes. The cases are these:

- the first two samples after reset
- a ramp of 0.75 LSB steps from 28 LSB below the range to 28 LSB above it
- clip limits, half an LSB inside and outside both ends and up to ±1.2 V
- 1000 seeded random inputs
- 300 samples with test mode entered or left every fourth sample, first around the cycle-7 edge where it is read and then at random half cycles, with forced codes next to the decided code or random
- reset asserted during the stage-1 decisions, the stage-2 decisions, the output cycle and the release of the stage-1 code (the last in test mode), each followed by its first samples

The testbench prints `failures = N` and the first 20 failures, and ends normally whatever the count, so that the sign-off row judges the figure. `make logic-model` runs it alone and fails on a count above 0. `make logic-bench` runs it and then the reset testbench, and is the command of the `logic` bench.

| Figure | Value |
|---|---|
| codes | 2759 |
| test_codes | 161 |
| clipped | 163 |
| resets | 4 |
| failures | 0 |
| unknowns (reset testbench) | 0 |

The planted fault `tests/faults/sar_ctrl_decision_late.patch` registers each stage-1 decision one edge late, so bit 0 repeats the decision of bit 1. The code is still right wherever the two bits agree or the wrong residue stays within the stage-2 range, and the testbench reports 627 failures, all in the stage-1 codes whose last two bits differ.

## Parameters at a corner

`scripts/model_bench.py` (the model_sndr bench, and the adc_dc bench after its converter run) takes every parameter from block decks that it runs one after another at the corner with mismatch off: G, τ and the output offset from amp_replay, which repeats amp_step's two conversions in the converter's own 80 ns window and reads the value that stage 2 samples (τ is the one pole that settles to 0.1% in the measured time, because the step rings), the comparator offset from cmp_offset, the comparator noise from cmp_noise (the input pair's white density over twice its integration time), the amplifier noise from .noise of the amp_loop network at the stage-2 plates from 100 kHz to 10 GHz, the capacitors and kT/C from array_caps, and dac2_scale from dac2_decision. The same comparator figures serve both stages.
