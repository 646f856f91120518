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

RESULTS_TABLE

Figures marked schematic come from the transistor schematics with junction areas and estimated
wire loads; nothing is drawn or extracted yet. What is not met or not built is listed in
signoff/pending.

## Use

Two commands do everything on a fresh machine with the tools below:

```
make sim     # builds the cells and the logic, then converts the eight DC inputs at tt
make test    # builds, runs the unit tests and the logic tests, then signoff run, whole
```

`make test` is what CI runs (`.ci/run`). The project needs these tools, which come with the
machine: ngspice 45 with d_cosim, xschem with the SKY130 PDK in $PDK_ROOT, Icarus Verilog, Python
3 with numpy and pytest, and `signoff`, the project's sign-off command. Only a last line of
SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed is
on the pending list.

## Layout of the repository

| Folder | Content |
|---|---|
| cells/ | leaf cells: device lists (.cir) and the xschem schematics typed out from them (.sch) |
| spice/ | hand-written levels: stage1, stage2, control and the top kobsar |
| rtl/ | sar_ctrl, its d_cosim wrapper and its Icarus tests |
| benches/ | ngspice decks, one a bench |
| scripts/ | measurement scripts run after a deck, with tests in tests/ |
| tools/ | generators of schematics and regular netlists |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review and design notes |

The schematics are typed out by tools/schgen.py from the device lists, which carry each size and
its reason; the MIM arrays and the switch banks are regular and come from tools/cdacgen.py and
tools/dacswgen.py. Edit the generator's input, not its output.
