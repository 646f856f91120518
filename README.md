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

All figures come from one whole `signoff run signoff/kobsar.toml` on a clean clone (the CI run
of 2026-12-23), simulated on the transistor schematics with junction areas and estimated wire loads.
Nothing is drawn or extracted yet, so no figure comes from a layout. Mismatch rows use 30
fixed-seed samples at tt; the other rows run at tt, ss_cold (ss, 1.62 V, -40 C, high R and C) and
ff_hot (ff, 1.98 V, 110 C, low R and C).

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| DC error, eight inputs near first-stage transitions | 3 LSB | 1.29 | 0.95 | 1.29 | schematic |
| Power at 5 MS/s, transistors (logic not included) | 1.6 mW (1.3 own) | 0.78 | | | schematic |
| Input-referred offset, mean -3 sigma / +3 sigma | +-10 LSB | -4.5 / 4.0 | | | schematic, 30 samples |
| Full-scale residue settling to 0.1% | 80 ns | 26.5 | 36.4 | 28.0 | schematic |
| Differential loop phase margin | 55 deg | 68.5 | 69.6 | 65.4 | schematic |
| Differential loop crossover | 20 MHz min | 28.9 | 23.3 | 33.9 | schematic |
| Common-mode loop phase margin | 55 deg | 70.5 | 75.3 | 63.8 | schematic |
| Common-mode loop crossover | 25 MHz | 14.7 | 11.7 | 18.5 | schematic |
| Amplifier open-loop gain over +-0.4 V | 63 dB min | | | 63.7 | schematic |
| Bias start-up after the supply reaches 90% | 2 us | 0.045 | 0.085 | 0.045 | schematic |
| Bias gm at the reference's current density | 154 to 196 uS | 175 | 159 | 193 | schematic |
| Cycle-0 guard, stage-2 top plate to first reset | 0.3 ns min | 4.71 | 4.59 | 4.76 | schematic |
| Worst residue 1 mV past a transition | 0.8 V | 0.39 | 0.39 | 0.39 | schematic |
| Same, 30 mismatch samples (worst) | 0.8 V | 0.45 | | | schematic |
| Stage-1 DAC error at the strobe | 10 mV | 0.68 | 1.03 | 0.27 | schematic |
| Same, 30 mismatch samples (worst) | 10 mV | 0.80 | | | schematic |
| Stage-1 switch bank, 3.5 ns after the request | 10 mV | 1.19 | 0.15 | 0.45 | schematic |
| Stage-2 switch bank, 3.5 ns after the request | 3 mV | 0.21 | 1.60 | 0.03 | schematic |
| lvt transmission gate at 0.8 V | 10 kohm | | 5.9 | | schematic |
| Bootstrapped switches, worst over 0.4 to 1.2 V | 300 ohm | 161 | 183 | 163 | schematic |
| Comparator decision, 1 mV input | 3 ns | 0.76 | 1.27 | 0.56 | schematic |
| Comparator offset sigma | 6 mV | 4.38 | | | schematic, 30 samples |
| Unknown logic outputs after reset | 0 | 0 | | | RTL in Icarus |
| SNDR near Nyquist, model | 56 dB | not built | | | |
| Model against transistors | 1 LSB | not built | | | |
| Logic bench around the model, routed slack and violations | 0, 0 ns, 0 | not built | | | |
| Inter-stage gain from the test mode | | not built | | | |

The rows still open are listed, with their reasons, in signoff/pending. The datasheet
(doc/datasheet.md) has the ports, the timing and the main curves.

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
curves from the last sign-off run (it needs matplotlib). The project needs these tools, which come with the
machine: ngspice 45 with d_cosim, xschem with the SKY130 PDK in $PDK_ROOT, Magic, Netgen, KLayout, Icarus Verilog, Python
3 with numpy and pytest, and `signoff`, the project's sign-off command. Only a last line of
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

The whole CI run on a clean clone took 8 min 14 s on 8 cores (61 CPU minutes), of which the
sign-off's spec check took 487 s. The simulation time of each bench, summed over its runs and read
from the modification times in its run folders, was:

| Bench | Runs | Minutes | Longest run, minutes |
|---|---|---|---|
| stage1 | 30 | 38.2 | 1.6 |
| adc_dc | 3 | 11.5 | 3.9 |
| offset | 30 | 6.3 | 0.3 |
| stage1_corners | 3 | 3.9 | 1.4 |
| cmp_offset | 30 | 0.9 | 0.1 |
| every other bench | 24 | under 1 | |
