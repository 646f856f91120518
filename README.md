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

All figures in the table come from one whole `make test` on a clean clone (the CI run of 2026-12-24
at 17:26 UTC on commit 9b4444f, the last change to a circuit, bench, script or configuration), which
runs `signoff run` on signoff/analog.toml and signoff/kobsar.toml; `make results` writes the table
from that run's values. The residue amplifier is drawn (layout/resamp.tcl), and every bench that holds it
simulates its extracted layout (capacitance only); every other cell is simulated from its schematic
with junction areas and estimated wire loads. The sign-off command calls these verdicts "on the
schematic", because it gives an extracted verdict only when every cell of a bench is drawn. Rows
with samples use 30 fixed-seed mismatch samples at tt; the others run at tt, ss_cold (ss, 1.62 V,
-40 C, high R and C) and ff_hot (ff, 1.98 V, 110 C, low R and C), or where the row says.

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

Beside the rows:

- The inter-stage gain through the test mode (adc_gain, eight sub-code steps at forced first-stage
  codes 7 and 8) is 7.953 at tt in the same run (mean raw-code step 63.625, 0.59% low), and 7.984
  at ss_cold and 7.953 at ff_hot from `make gain-corners` (doc/gain_corners.md), run on an earlier
  state of the circuit (before the routed delays and the stage-2 gate resize). Entering and leaving
  the test mode gave the right code on the next sample each time.
- The model (model/kobsar_model.sv) takes its parameters from block runs at each corner
  (scripts/model_bench.py). On a -0.5 dBFS sine at 2.4988 MHz over 4096 samples its SNDR is 60.6 dB
  at tt, 61.1 dB at ss_cold and 60.3 dB at ff_hot, with noise estimated from .noise; its largest
  DNL and INL on a slow ramp are 0.19 and 0.30 LSB at tt, 0.06 and 0.06 LSB at ss_cold and 0.25 and
  0.41 LSB at ff_hot, with no missing code. adc_dc runs the model on the converter's own eight
  inputs; where the two differ by 1 LSB, the input lies 0.04 to 0.42 LSB from a model transition.
- The routed sar_ctrl (stock OpenROAD flow, sky130hd) has 0.14 ns of setup slack at the slow corner
  and 0.16 ns of hold slack at the fast corner with a 5% derate, and no routing violation. Its
  clock-to-output, 0.57 to 1.86 ns by edge and corner, is what the converter runs use.
- Power at tt is 0.837 mW for the transistors and 0.314 mW for the routed logic, 1.151 mW in all.
- The drawn amplifier is 21747 um2 with 1675 fF of extracted wiring; its DRC (KLayout and Magic)
  and LVS are clean. All four planted faults were caught in the same run: both Miller capacitors one
  size short in the schematic and the layout (the phase margins on amp_loop in signoff/analog.toml),
  crossed pair drains in the layout (LVS), a stage-1 MSB one unit short (the model's SNDR), and a
  stage-1 decision registered a cycle late (the logic bench).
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
| layout/ | Magic script of the drawn residue amplifier; make writes build/layout/resamp.gds |
| tools/ | generators of schematics and regular netlists, the crossing and mismatch runs, and the bench times of a sign-off run |
| signoff/ | the sign-off configurations (kobsar, and analog for the drawn cells), the locked limits and the pending list |
| doc/ | the design review and design notes |

Leaf cells are drawn in xschem, with each size's reason written beside its device. The regular
arrays are the exception: tools/schgen.py types them out from device lists, and the lists of the MIM
arrays and the switch banks come from tools/cdacgen.py and tools/dacswgen.py. For these, edit the
generator's input, not its output.

## Run time

The CI run named above (`/usr/bin/time -v bash .ci/run` in a fresh clone with shared/ beside it, an
empty HOME and CI=true, on 8 cores) took 24 min 59 s of wall time and 143.5 CPU minutes (8517.6 s of
user and 93.9 s of system time), against 30 minutes and 200 CPU minutes. On a machine of 2 cores the
same work needs about 72 minutes if both are kept busy. Two earlier clean-clone runs of the same
circuits took 23 min 29 s and 134.2 CPU minutes (commit 24b3fcc) and 23 min 52 s and 139.2 CPU
minutes (commit bd44db3), which shows how much the figures move from run to run. The parts of the run
of 9b4444f:

| Part | Minutes |
|---|---|
| benches of signoff/kobsar.toml (below) | 132.7 |
| planted faults of signoff/kobsar.toml: model_sndr at three corners, the logic bench | 8.9 |
| build, flow, unit and logic tests, signoff/analog.toml with its two faults | the rest, about 1.9 |

Each bench's minutes are summed over its runs by `python3 tools/bench_times.py
build/signoff/kobsar`. A run is timed from the creation of its simulator or command log to the last
file written in its folder, so the time a run waits for a core is left out. Every bench runs one
ngspice at a time and `make test` never starts more runs than cores, so these minutes are CPU
minutes to within the machine's own load.

| Bench | Runs | Minutes | Longest run, minutes |
|---|---|---|---|
| stage1 | 30 | 35.1 | 1.4 |
| adc_dc (converter, then the model's block decks and the model) | 3 | 28.5 | 9.8 |
| offset | 30 | 15.8 | 0.6 |
| adc_gain | 1 | 11.5 | 11.5 |
| model_sndr | 3 | 10.0 | 3.4 |
| amp_step | 3 | 9.7 | 3.3 |
| amp_gain | 3 | 6.2 | 2.5 |
| phasegen | 3 | 4.8 | 1.7 |
| logic_power | 1 | 4.2 | 4.2 |
| stage1_corners | 3 | 3.7 | 1.4 |
| cmp_offset | 30 | 1.4 | 0.1 |
| every other bench | 22 | 1.8 | 0.3 |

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
