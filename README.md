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

All figures below come from one whole `make test` on a clean clone (the CI run of 2026-12-24,
`signoff run` on signoff/resamp.toml and signoff/kobsar.toml), except the crossings and the
mismatch run, which are make targets outside CI. The residue amplifier is drawn
(layout/resamp.tcl), and every bench that holds it simulates its extracted layout (capacitance
only); every other cell is simulated from its schematic with junction areas and estimated wire
loads. The sign-off command calls these verdicts "on the schematic", because it gives an extracted
verdict only when every cell of a bench is drawn. Mismatch rows use 30 fixed-seed samples at tt; the
other rows run at tt, ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 110 C, low
R and C).

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| DC error, eight inputs near first-stage transitions | 3 LSB | 0.72 | 0.52 | 0.72 | amplifier extracted |
| Same, 10 mismatch samples at tt (`make mismatch`), worst | 3 LSB | 2.80 | | | amplifier extracted |
| Power at 5 MS/s, transistors (logic not included) | 1.6 mW (1.3 own) | 0.83 | | | amplifier extracted |
| Input-referred offset, mean -3 sigma / +3 sigma | +-10 LSB | -4.9 / 5.0 | | | amplifier extracted, 30 samples |
| Full-scale residue settling to 0.1% | 80 ns | 48.6 | 39.1 | 41.6 | amplifier extracted |
| Differential loop phase margin | 55 deg | 63.5 | 67.7 | 59.3 | amplifier extracted |
| Differential loop crossover | 20 MHz min | 26.2 | 22.0 | 29.6 | amplifier extracted |
| Common-mode loop phase margin | 55 deg | 66.1 | 71.9 | 57.4 | amplifier extracted |
| Common-mode loop crossover | 25 MHz | 11.6 | 9.8 | 13.2 | amplifier extracted |
| Amplifier open-loop gain over +-0.4 V | 63 dB min | 68.2 | 67.8 | 65.9 | amplifier extracted |
| Amplifier gain error behind the real stage 1 | 0.7 % | 2.31 (unmet) | 2.09 (unmet) | 2.63 (unmet) | amplifier extracted |
| Memory of the last residue, at the input | 0.15 mV | 0.032 | 0.014 | 0.011 | amplifier extracted |
| Bias start-up after the supply reaches 90% | 2 us | 0.045 | 0.085 | 0.045 | schematic |
| Bias gm at the reference's current density | 154 to 196 uS | 175 | 159 | 193 | schematic |
| Cycle-0 guard, stage-2 top plate to the first gate that moves the residue | 0.3 ns min | 5.00 | 5.02 | 5.00 | amplifier extracted |
| Phase generator, shortest / longest step | 0.3 / 1 ns | 0.53 / 0.61 | 0.69 / 0.82 | 0.43 / 0.49 | amplifier extracted |
| Worst residue 1 mV past a transition | 0.8 V | 0.38 | 0.38 | 0.38 | amplifier extracted |
| Same, 30 mismatch samples (worst) | 0.8 V | 0.42 | | | amplifier extracted |
| Stage-1 DAC error at the strobe | 10 mV | 1.09 | 1.78 | 0.46 | amplifier extracted |
| Same, 30 mismatch samples (worst) | 10 mV | 1.35 | | | amplifier extracted |
| Stage-1 switch bank, 3.5 ns after the request | 10 mV | 2.46 | 0.41 | 0.98 | schematic |
| Stage-2 switch bank, 3.5 ns after the request | 3 mV | 0.51 | 2.73 | 0.09 | schematic |
| Break before make, stage 1 / stage 2 | 0.05 ns min | 0.22 / 0.16 | 0.34 / 0.24 | 0.16 / 0.12 | schematic |
| lvt transmission gate at 0.8 V | 10 kohm | | 5.9 | | schematic |
| Bootstrapped switches, worst over 0.4 to 1.2 V | 300 ohm | 170 | 193 | 170 | schematic |
| Bootstrap, largest voltage across a device | 1.98 V | 1.86 | 1.90 | 2.05 (unmet) | schematic |
| Comparator decision, 1 mV input | 3 ns | 0.76 | 1.27 | 0.56 | schematic |
| Comparator offset sigma | 6 mV | 4.16 | | | schematic, 30 samples |
| Unknown logic outputs after reset; d_cosim figures off the frame table | 0; 0 | 0; 0 | | | RTL |
| SNDR near Nyquist, model | 56 dB | not built | | | |
| Model against transistors | 1 LSB | not built | | | |
| Logic bench around the model, routed slack and violations | 0, 0 ns, 0 | not built | | | |
| Inter-stage gain from the test mode | | not built | | | |

The drawn amplifier is 21747 um2 with 1675 fF of extracted wiring; its DRC (KLayout and Magic)
and LVS are clean, and both of its planted faults (one-sided common-mode sensing, caught by the
settling row; crossed pair drains in the layout, caught by LVS) were caught. `make mismatch` (run on
2026-12-24 on the same commit's circuit) gave 1.20, 2.72, 0.84, 1.96, 2.80, 2.29, 2.67, 1.29, 1.29
and 1.72 LSB over its ten samples; none failed. The crossings, each
block's shortest benches at six corners that cross supply, temperature and passives, are in
doc/crossings.md; their misses are listed in signoff/pending. The rows still open, with their
reasons and best figures, are in signoff/pending. The datasheet (doc/datasheet.md) has the ports,
the timing and the main curves.

## Use

Two commands do everything on a fresh machine with the tools below:

```
make sim     # builds the cells and the logic, then converts the eight DC inputs at tt
make test    # builds, runs the unit tests and the logic tests, then signoff run on both configurations
```

`make test` is what CI runs (`.ci/run`). Runs too long for CI are make targets whose output is
kept: `make crossings` runs each block's shortest benches at six crossings of supply, temperature
and passives and writes doc/crossings.md, and `make mismatch` converts the eight inputs over ten
fixed-seed mismatch samples at tt (build/mismatch/adc_dc.txt). `make plots` draws the datasheet's
curves from the last sign-off run (it needs matplotlib).

The project needs these tools, which come with the machine: ngspice 45 with d_cosim, xschem with
the SKY130 PDK in $PDK_ROOT, Magic, Netgen, KLayout, Icarus Verilog, Python 3 with numpy and
pytest, and `signoff`, the project's sign-off command. Only a last line of
SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed is
on the pending list.

## Layout of the repository

| Folder | Content |
|---|---|
| cells/ | leaf cells: xschem schematics (.sch), and device lists (.cir) for the regular arrays |
| spice/ | hand-written levels: stage1, stage2, control and the top kobsar |
| rtl/ | sar_ctrl, its d_cosim wrapper and its Icarus tests |
| benches/ | ngspice decks, one a bench |
| scripts/ | measurement scripts run after a deck, with tests in tests/ |
| layout/ | Magic script of the drawn residue amplifier; make writes build/layout/resamp.gds |
| tools/ | generators of schematics and regular netlists, and the crossing and mismatch runs |
| signoff/ | the sign-off configurations (kobsar, and resamp for the drawn amplifier), the locked limits and the pending list |
| doc/ | the design review and design notes |

Leaf cells are drawn in xschem, with each size's reason written beside its device. The regular
arrays are the exception: tools/schgen.py types them out from device lists, and the lists of the MIM
arrays and the switch banks come from tools/cdacgen.py and tools/dacswgen.py. For these, edit the
generator's input, not its output.

## Run time

The whole CI run on a clean clone took 26 min 43 s on 8 cores, of which the spec check of
signoff/kobsar.toml took 1220 s and its planted fault 206 s. The simulation time of each bench of
signoff/kobsar.toml, summed over its runs and read from the modification times in its run folders
(153 CPU minutes in all), was:

| Bench | Runs | Minutes | Longest run, minutes |
|---|---|---|---|
| stage1 | 30 | 80.2 | 3.3 |
| adc_dc | 3 | 24.2 | 8.6 |
| offset | 30 | 16.4 | 0.6 |
| phasegen | 3 | 9.2 | 3.4 |
| stage1_corners | 3 | 8.1 | 2.8 |
| amp_step | 3 | 7.8 | 3.0 |
| amp_gain | 3 | 5.4 | 2.1 |
| every other bench | 48 | under 2 | |
