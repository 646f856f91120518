# kobsar

kobsar is a 10-bit, 5 MS/s pipelined SAR ADC on SKY130 (1.8 V devices) that digitises the core
supply for a processor's adaptive clock controller. It takes a 1.6 Vpp differential input around
0.8 V (1 LSB = 1.56 mV) from a 1.62 to 1.98 V supply, -40 to 110 C, and has no trim.

A 4-bit first stage and a 7-bit second stage, both SARs with Vcm-based switching on differential
MIM arrays and bottom-plate sampling, share one bit of redundancy. A fully differential two-stage
Miller amplifier with a gain of 8 carries the first stage's residue to the second, using the
first-stage array as its input capacitor. The two stages work on successive samples, 20 clocks of
100 MHz a conversion, under a SystemVerilog controller that runs in ngspice through d_cosim.

```
 vinp,vinn ─► bootstrap ─► cdac1 (16u) ─┬─► strongarm ─► srlatch ─┐
                             ▲ Cin      │                           │
                             │     resamp (x8, Cf = 2u) ─► tgate ─► cdac2 (64u) ─► strongarm ─► srlatch ─┐
 vrefp,vrefn,vcm ─► dacsw1, dacsw2 ─────────────────────────────────────────────────────────────────────┤
 clk ─► clkbuf ─► sar_ctrl (SystemVerilog, d_cosim) ◄────────────────────────────────────────────────────┘
                     │ up/dn, tracking, reset ─► phasegen and drivers ─► switches      dout[9:0], dvalid
 bias (constant gm, start-up) ─► resamp
```

## Results

All figures in the table come from one whole `make test` on a clean clone (the CI run of 2026-12-25
at 10:13 UTC on commit 75e54fc), which runs `signoff run` on signoff/analog.toml and
signoff/kobsar.toml; `make results` writes the table from that run's values. Eight cells are drawn,
each by a Magic script of its own (layout/): the residue amplifier, the bias, the transmission gate,
the StrongARM and its latch, the bootstrap and both capacitor arrays. Every bench simulates their
extracted layouts (capacitance only). The switch banks, the clock buffer and the phase generator are
still simulated from their schematics, with estimated wire loads between the cells in the levels
above, so the sign-off command calls a verdict on a bench that holds one of them "on the schematic".
Rows with samples use 30 fixed-seed mismatch samples at tt; the others run at tt, ss_cold (ss,
1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 110 C, low R and C), or where the row says.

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

The drawn cells, from signoff/analog.toml in the same run. Each is DRC-clean in KLayout's deck and
Magic's full rules and matches its schematic in LVS; every figure here is from the extracted layout
(capacitance only), at tt, ss_cold and ff_hot. Wiring is the extracted capacitance that is not in
a device. The own row of each cell runs on a bench that holds only drawn cells; the residue
amplifier's is the locked phase-margin row on amp_loop.

| Cell | Area (um2) | Wiring (fF) | Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| resamp | 22119 | 1738 | pm_dm | at least 55 deg | 63.17 | 67.52 | 58.99 |
| bias | 474.7 | 56.0 | bias_start (1) | at most 2 us | 0.0371 | 0.0852 | 0.0187 |
| tgate | 30.1 | 6.4 | switch_ron | at most 10000 ohm | 902 | 5845 | 615 |
| strongarm | 334.0 | 47.2 | comparator_decision | at most 3 ns | 0.853 | 1.448 | 0.633 |
| srlatch | 102.8 | 25.4 | latch_decision | at most 3 ns | 0.853 | 1.448 | 0.633 |
| bootstrap | 892.6 | 93.4 | boot_ron | at most 300 ohm | 159.3 | 187.7 | 155.4 |
| cdac1 | 2181.5 | 179.9 | cdac1_msb_match | 0.9961 to 1.0039 | 1.0000 | 1.0000 | 1.0000 |
| cdac2 | 1533.4 | 175.9 | cdac2_msb_match | 0.9922 to 1.0078 | 1.0017 | 1.0013 | 1.0021 |

![The seven cells drawn besides the amplifier: bias, tgate, strongarm, srlatch, bootstrap, cdac1 and cdac2](doc/cells_layout.png)

Beside the rows:

- The inter-stage gain through the test mode (adc_gain, eight sub-code steps at forced first-stage
  codes 7 and 8) is 8.031 at tt in the same run (mean raw-code step 64.25, 0.39% high), and 8.000
  at ss_cold and 7.984 at ff_hot from `make gain-corners` (doc/gain_corners.md, commit a6956ff,
  the same circuit). Entering and leaving the test mode gave the right code on the next sample each
  time. The gain is 8 by design: stage 2 reads its DAC within 0.45% of its scale since its vrefp
  and vrefn gates recover alike from the comparator's kick (doc/notes/stage2-dac-scale.md), and Cf
  is sized on the extraction with the summing nodes shielded from the outputs
  (doc/notes/resamp-cf-sizing.md). The model's blocks put G at 8.037, 8.039 and 8.023 and G over
  the stage-2 scale (row gain_ratio) at 8.032, 8.015 and 7.987 at tt, ss_cold and ff_hot.
- The model (model/kobsar_model.sv) takes its parameters from block runs at each corner
  (scripts/model_bench.py). On a -0.5 dBFS sine at 2.4988 MHz over 4096 samples its SNDR is 60.3 dB
  at tt, 60.8 dB at ss_cold and 60.3 dB at ff_hot, with noise estimated from .noise; its largest
  DNL and INL on a slow ramp are 0.38 and 0.46 LSB at tt, 0.25 and 0.30 LSB at ss_cold and 0.19 and
  0.30 LSB at ff_hot, with no missing code. adc_dc runs the model on the converter's own eight
  inputs. They agree at tt; they differ by 1 LSB at one input at ss_cold and at three at ff_hot,
  each 0.015 to 0.415 LSB from a model transition.
- The routed sar_ctrl (stock OpenROAD flow, sky130hd) has 0.14 ns of setup slack at the slow corner
  and 0.16 ns of hold slack at the fast corner with a 5% derate, and no routing violation. Its
  clock-to-output, 0.57 to 1.86 ns by edge and corner, is what the converter runs use.
- Power at tt is 0.846 mW for the transistors and 0.314 mW for the routed logic, 1.160 mW in all.
- All four planted faults were caught in the same run: both Miller capacitors one size short in the
  schematic and the layout (the phase margins on amp_loop in signoff/analog.toml), crossed pair
  drains in the amplifier's layout (LVS), a stage-1 MSB one unit short in the generator and the
  drawn array (the model's SNDR), and a stage-1 decision registered a cycle late (the logic bench).
- stage1 reads its DAC error at each of the four comparator strobes of a conversion, as the strobe
  starts to rise.
- `make mismatch` (ten samples, run before the strobe delay and the routed delays) gave a worst of
  2.80 LSB, and the crossings are in doc/crossings.md, run on the same earlier circuit. Neither was
  run again on this one (crossings-rerun in signoff/pending).

The rows still open, with their reasons and best figures, are in signoff/pending. The datasheet
(doc/datasheet.md) has the ports, the timing, the test mode, the power and the main curves.

## Use

Two commands do everything on a fresh machine with the tools below:

```
make sim     # builds everything, then converts the eight DC inputs at tt and prints them as a table
make test    # builds, runs the unit tests and the logic tests, then signoff run on both configurations
```

`make sim` runs the plain converter deck (benches/adc_dc.sp) through a small configuration of its
own. `make test` runs signoff/analog.toml and then signoff/kobsar.toml, each on every core, and
prints signoff/pending.

`make test` is what CI runs (`.ci/run`). Runs too long for CI are make targets whose output is
kept: `make crossings` runs each block's shortest benches at six crossings of supply, temperature
and passives and writes doc/crossings.md, and `make mismatch` converts the eight inputs over ten
fixed-seed mismatch samples at tt (build/mismatch/adc_dc.txt), and `make gain-corners` measures the
inter-stage gain through the test mode at ss_cold and ff_hot (doc/gain_corners.md). `make plots`
draws the datasheet's curves and `make results` writes the table of rows from the last sign-off run
(the plots need matplotlib). After a change to sar_ctrl or its flow, `make logic-timing` writes the
routed clock-to-output into spice/logic_timing.spice, which is committed.

The project needs these tools, which come with the machine: ngspice 45 with d_cosim, xschem with
the SKY130 PDK in $PDK_ROOT, Magic, Netgen, KLayout, Icarus Verilog, OpenROAD with the stock flow
scripts in $FLOW_HOME, Yosys, OpenSTA, Python 3 with numpy and pytest, and `signoff`, the project's
sign-off command. Only a last line of
SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed is
on the pending list.

## Layout of the repository

| Folder | Content |
|---|---|
| cells/ | leaf cells: xschem schematics (.sch), and device lists (.cir) for the regular arrays |
| spice/ | hand-written levels: stage1, stage2, the analog core, control and the top kobsar |
| rtl/ | sar_ctrl, its d_cosim wrapper and its Icarus tests |
| model/ | the real-number model of the analog path, its runner and the logic bench around it |
| flow/ | the OpenROAD flow script, SDC and timing scripts of sar_ctrl |
| benches/ | ngspice decks, one a bench |
| scripts/ | measurement scripts run after a deck, with tests in tests/ |
| layout/ | one Magic script for each drawn cell; `make layout` writes build/layout/CELL.gds |
| tools/ | generators of schematics and regular netlists, the crossing and mismatch runs, and the bench times of a sign-off run |
| signoff/ | the sign-off configurations (kobsar, and analog for the drawn cells), the locked limits and the pending list |
| doc/ | the design review and design notes |

Leaf cells are drawn in xschem, with each size's reason written beside its device. The regular
arrays are the exception: tools/schgen.py types them out from device lists, and the lists of the MIM
arrays and the switch banks come from tools/cdacgen.py and tools/dacswgen.py. For these, edit the
generator's input, not its output.

## Run time

The last clean-clone CI run (`/usr/bin/time -v bash .ci/run` in a fresh clone with shared/ beside
it, an empty HOME and CI=true, on 8 cores), on commit d1968f4, took 31 min 14 s of wall time and
185.2 CPU minutes (11011.4 s of user and 102.3 s of system time), against 30 minutes and 200 CPU
minutes. It ended green with the same verdicts and the same figures as the run named above: analog
SIGNOFF PASS, kobsar SIGNOFF OPEN with boot_stress its only failed row. The wall time is over 30
minutes, so ci-time stands in signoff/pending. The same circuit and decks took 28 min 35 s and 169.5
CPU minutes on 75e54fc (the run named above), 24 min 44 s and 151.8 on 82c3a97 and 27 min 9 s and
162.7 on ad161ad, so the same work moves by a fifth from run to run on this machine. On a machine of
2 cores it needs about 75 to 95 minutes if both are kept busy. The last run before the seven cells
were drawn took 24 min 59 s and 143.5 CPU minutes (commit 9b4444f). The extracted cells cost most
in stage1, whose 30 samples took 35.1 minutes before and 45 to 53 minutes since.

Each bench's minutes are summed over its runs by `python3 tools/bench_times.py
build/signoff/kobsar`, 167.6 minutes in all for the run of d1968f4. A run is timed from the creation
of its simulator or command log to the last file written in its folder, so the time a run waits for
a core is left out. Every bench runs one ngspice at a time and `make test` never starts more runs
than cores, so these minutes are CPU minutes to within the machine's own load.

| Bench | Runs | Minutes | Longest run, minutes |
|---|---|---|---|
| stage1 | 30 | 48.4 | 1.9 |
| adc_dc (converter, then the model's block decks and the model) | 3 | 34.4 | 11.7 |
| offset | 30 | 16.6 | 0.6 |
| adc_gain | 1 | 15.9 | 15.9 |
| amp_step | 3 | 12.5 | 4.5 |
| model_sndr | 3 | 11.3 | 4.0 |
| phasegen | 3 | 8.6 | 3.0 |
| amp_gain | 3 | 6.1 | 2.1 |
| logic_power | 1 | 5.2 | 5.2 |
| stage1_corners | 3 | 4.9 | 1.9 |
| cmp_offset | 30 | 1.7 | 0.1 |
| every other bench | 22 | 2.1 | 0.4 |

The design review timed a clean-clone run of the previous landing at 55 min and 380 CPU minutes.
Single runs at tt of the benches that changed, on one core each, before (commit 1e8dd2a) and after
(the decks as they are now, measured while the change was made), in CPU seconds:

| Bench at tt | Before | After | What changed |
|---|---|---|---|
| model_agree, now part of adc_dc | 966 | | a second converter run and the model's blocks beside it |
| adc_dc | about 568 for the deck alone | 584 with the model | KLU; the converter deck alone took 348 s (`make sim`) |
| model_sndr | 397 | 194 | blocks one after another; the amplifier replay in the converter's 80 ns window instead of amp_step |
| amp_step | 261 | 222 | KLU |
| stage1, one sample | 171 | 53 | KLU; the first conversion counts from the settled bias, 425 ns instead of 665 ns |
| phasegen | 224 | 108 at ss_cold, where a 10 ps ceiling took 202 | KLU; a 20 ps step ceiling |

The 568 s of the deck alone is the figure recorded for the default solver when the plan was reviewed;
the other before figures were measured here on commit 1e8dd2a. adc_dc's 584 s and model_sndr's 194 s
were measured before dac2_decision got its 20 ps step ceiling, which halved that deck's 100 s.
