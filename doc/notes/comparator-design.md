# Comparator

Both SAR stages decide with the same pair of cells: a StrongARM latch (`strongarm`) followed by an SR latch (`srlatch`). The StrongARM evaluates while its clk is high and resets both outputs to vdd while clk is low. The SR latch holds the last decision through the reset phase, so the logic can read it on the next rising edge of the system clock. A comparator that does not decide leaves the latch in its old state.

## Ports

| Cell | Port | Direction | Function |
|---|---|---|---|
| strongarm | clk | in | high evaluates, low resets |
| strongarm | inp, inn | in | top plates of the DAC |
| strongarm | outp, outn | out | precharged to vdd; outn falls when v(inp) > v(inn), outp falls when v(inn) > v(inp) |
| srlatch | sb | in | wired to outn; q rises when it falls |
| srlatch | rb | in | wired to outp; q falls when it falls |
| srlatch | q, qb | out | q = 1 means inp > inn; q drives the logic through the digital bridge |
| both | vdd, vss | io | supply |

## Design

- The input pair is nfet_01v8_lvt, 8/0.5 um in four fingers. The 0.8 V common mode leaves little overdrive for standard-threshold devices at ss_cold. With the kit's lvt mismatch of 5.5 mV um, 4 um2 per device gives about 3.9 mV sigma for the pair.
- The cross-coupled devices are standard-threshold at L = 0.3 um, so their offset divided by the pair's gain adds little to the total.
- All four internal nodes (outp, outn and both drains of the pair) are precharged, so a large input in one cycle leaves no memory for the next.
- The SR latch sees the StrongARM outputs only through two inverters. Their state at the start of every evaluation is the same, so the stored bit cannot load one output more than the other. Behind the inverters sits a NOR latch, which gives the ports the behaviour of a NAND SR latch with active-low inputs.
- Wire estimates are 2 fF on each StrongARM output and 10 fF on q for the route to the logic.

## Benches

`cmp_decide` drives the comparator from 0.32 pF plates set through 50 Ohm and released about 0.5 ns before clk rises, so kickback is held on the plates as in the converter. The input alternates between +1 mV and -1 mV for seven decisions out of 20 cycles of 10 ns, the stage-2 duty. It prints the worst delay from clk rising to q crossing vdd/2 (`tdec_ns`), the common-mode drop of the plates during evaluation (`kick_mv`) and the average power from the supply and the clock source over one conversion (`power_uw`).

`cmp_offset` finds the input offset of one mismatch sample by a 16-step binary search over single decisions from reset, starting at +-50 mV. A search that ends at either limit prints no figure.

## Results

From `signoff sim signoff/kobsar.toml cmp_decide --corner CORNER`:

| Corner | tdec_ns | kick_mv | power_uw |
|---|---|---|---|
| tt | 0.759 | 41.0 | 8.86 |
| ss_cold | 1.267 | 33.9 | 6.51 |
| ff_hot | 0.561 | 47.9 | 13.1 |

From `signoff sim signoff/kobsar.toml cmp_offset --corner CORNER --samples 30`, mean and sigma of `offset_mv` over the 30 samples:

| Corner | Mean (mV) | Sigma (mV) |
|---|---|---|
| tt | -0.07 | 4.38 |
| ss_cold | -0.04 | 4.30 |
| ff_hot | -0.08 | 4.40 |

The decision time leaves more than half of the 3 ns budget at ss_cold. Power at the stage-2 duty is under 15 uW at every corner, so both comparators together stay well below 0.1 mW.

Note that the kickback is mostly common mode and large. On the 0.32 pF stage-2 plates the common mode drops by about 40 mV for the length of the evaluation and comes back during reset. On the 1.0 pF stage-1 plates the same charge gives about 13 mV. The differential part follows from mismatch and is included in the offset figures, since the plates float in `cmp_offset` too.

Input-referred noise has no bench yet.
