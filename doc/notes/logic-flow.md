# Conversion control through the stock flow

sar_ctrl goes from RTL to a routed layout in the stock OpenROAD flow for sky130hd (`make flow`, which `make all` runs). `flow/run_flow.sh` calls the flow with `flow/config.mk` and writes everything under `build/flow`. The routed block has 311 cells, 50 of them flip-flops, besides taps and fill, and the run takes about two minutes on two cores.

The flow repairs timing at two Liberty corners at once (CORNERS = slow fast, ss_n40C_1v60 and ff_100C_1v95) with a hold margin of 0.1 ns. Timing repair after clock tree synthesis is moved into `flow/post_cts.tcl`, which sources the SDC again once the tree exists so that the clock is propagated.

## Constraints

The SDC (`flow/sar_ctrl.sdc`) clocks clk at 10 ns and derates every cell and net delay by 5% early and late. Port budgets are counted from the clk port, so the tree's latency is part of every switch path and helps every input path.

| Ports | Budget | Reason |
|---|---|---|
| trk1, up1, dn1, cmp1, rst_amp, trk2, up2, dn2, cmp2 | 2.0 ns from the launching edge, 25 fF | the logic's share of the bit cycle at the slow corner; the load is the largest driver gate with its wiring |
| trk1, rst_amp, up1, dn1 | also 2.0 ns from the falling edge | late0 moves them on the falling edge of cycle 0 |
| dec1, dec2 | arrive 8.8 ns after the rising edge, no earlier than 5.0 ns | strobe 5.8 ns after the edge plus 3 ns of decision; the strobe is delayed from the falling edge |
| rst_n, test_en, test_code | 3.0 ns input delay | driven by registers of the same clock elsewhere on the die |
| dout, dvalid | 3.0 ns output delay, 20 fF | read by a register of the same clock elsewhere on the die |

The switch outputs are captured by two virtual clocks, one a period after the rising edge and one a period after the falling edge, each with an output delay of 8.0 ns. A false path from the falling edge to the rising capture, and one from the rising edge to the falling capture, keep each edge on its own budget. Without them an output launched on the falling edge looks 5 ns late against the rising edge.

## What closes the switch budget

The first route, with this SDC and the flow's defaults for synthesis, port buffers and the tree, gave 2.4 ns from the rising edge and 3.0 ns from the falling edge at the slow corner. Four settings close it.

- late0 resets high, and the set flip-flop that synthesis picked took 1.5 ns from clock to output at ss_n40C_1v60. The set flip-flops are excluded, so late0 becomes a falling-edge flop with reset and inverted data.
- Port buffers cost 0.3 ns, so the output gates drive the pins themselves.
- The tree has 0.76 ns of falling-edge latency at the slow corner, which late0 cannot afford. The post-CTS script connects late0's clock pin to the clk port ahead of the tree. Its only input is a half-cycle path from the cycle counter, which keeps 1.1 ns of slack at the slow corner.
- With the speed script, ABC put the decisions four gates deep (an or4 alone took 1.35 ns at the slow corner). The area script leaves them closer to the registers and meets the 1.2 ns that the decision inputs get.

## Routed timing

`python3 -m flow.figures` (the bench `flow`) runs OpenSTA on the routed netlist and SPEF, one Liberty corner a session, with the same SDC. It fails when a report is missing or unreadable, or when `check_setup` is not clean.

| Figure | Value |
|---|---|
| setup_slack_ns, ss_n40C_1v60 | 0.140 |
| hold_slack_ns, ff_100C_1v95 | 0.157 |
| violations after detailed routing | 0 |

At the slow corner the tightest path is a rising-edge switch output (up2[4], 1.86 ns). The falling-edge outputs keep 0.33 ns and the decision inputs 0.26 ns.

## Delays for the converter runs

`make logic-timing` times the switch outputs at three corners and writes `spice/logic_timing.spice`. Slow and fast come from the flow's Liberty corners, typical from tt_025C_1v80, all on the routed netlist and SPEF with the 5% derate. Each figure is the largest clock-to-output over the outputs that an edge launches, counted from the clk port.

| Corner | From the rising edge (ns) | From the falling edge (ns) |
|---|---|---|
| slow, ss_n40C_1v60 | 1.860 | 1.673 |
| typical, tt_025C_1v80 | 0.948 | 0.830 |
| fast, ff_100C_1v95 | 0.663 | 0.568 |

The converter runs pick the row by supply (below 1.7 V slow, above 1.9 V fast, otherwise typical) in `spice/control.spice`. Behind d_cosim, each output passes an XSPICE buffer whose rise and fall delays are those of the edges that launch its transitions.

| Outputs | Rising transition | Falling transition |
|---|---|---|
| trk1, rst_amp | falling edge (late0 sets them) | rising edge |
| up1, dn1 | rising edge | falling edge (late0 clears them) |
| cmp1, trk2, up2, dn2, cmp2, dout, dvalid | rising edge | rising edge |

This table is a property of the RTL. `rtl/sar_ctrl_cosim.sv` checks every output transition against it, from the clock level at the moment the output moves, and stops the simulation on any other. d_cosim carries the first 0.3 ns of each delay and the buffers the rest. The bridges add about 0.05 ns, so at 1.62 V the simulated outputs cross mid-supply 1.91 ns after a rising edge and 1.75 ns after a falling edge.

We first put the delays inside Icarus, read from plusargs in sim_args. That fails twice. sim_args takes literal strings only, so the corner had to be chosen with `.if`, and `.if` makes ngspice evaluate the kit's model parameters before they are defined. A delay inside Icarus also lets the Verilog run ahead of ngspice, which cannot take it back after a rejected step ("XSPICE time is behind vtime" and "time reversal" in adc_dc). The same messages came with a d_cosim delay of 1 ps. With 0.3 ns, a whole adc_dc run at tt gave none.

With these delays, adc_dc at tt (`signoff sim signoff/kobsar.toml adc_dc --corner tt`) converted the eight inputs within 0.716 LSB and kept a cycle-0 guard of 4.88 ns. The slow and fast corners have not been run with them yet.

The committed file is not rebuilt by `make all`. After a change to the RTL or the flow, run `make logic-timing` and commit the file with the new route.

## Power

`make flow` also writes `build/flow/sar_ctrl.spice` (`flow/spice_netlist.py`). It instantiates the kit's standard-cell SPICE for every cell of the routed netlist and puts each net's routed capacitance from the SPEF to ground as one capacitor. Fill, tap and decap cells are not in the routed Verilog and are left out, which drops only their leakage.

`benches/logic_power.sp` clocks the netlist at 100 MHz through 50 ohm with 100 ps edges, releases reset, and plays the decisions of a DC input 188 LSB above mid-scale on dec1 and dec2. It averages the vdd source's power over frame 1, the first whole conversion after reset, and prints it only if that frame converts to code 700. The outputs carry the SDC's loads.

| Corner | power_mw |
|---|---|
| tt | 0.314 |

The flow's own estimate at tt, with its default activity, is 0.52 mW.
