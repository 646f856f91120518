# Conversion control

The control (`rtl/sar_ctrl.sv`) counts a 20-cycle frame at 100 MHz and drives both SAR stages, the residue amplifier and the output code. Every output comes from a flip-flop, or from one gate after flip-flops whose inputs never switch together, so the switch drivers see no glitches. After synthesis with Yosys it is 50 flip-flops, one of them on the falling edge, and no latches.

## Frame

A cycle starts on a rising edge. Rising-edge events are registered from the next count, so an output that is high "in cycles a to b" is set at the edge that starts cycle a and cleared at the edge that starts cycle b + 1. The falling edge inside cycle 0 is covered by a single falling-edge flop (`late0`), high from that edge to the falling edge of cycle 1. It overlaps the rising-edge registers by half a cycle, which lets trk1, rst_amp and the stage-1 capacitor controls change at the falling edge without a second clock domain.

| Output | High |
|---|---|
| trk1 | falling edge of cycle 0 to rising edge of cycle 7 |
| up1[k], dn1[k] | decision edge (cycle 11 - k) to falling edge of cycle 0 |
| cmp1 | cycles 7 to 10, low for a sample in test mode |
| rst_amp | falling edge of cycle 0 to rising edge of cycle 12 |
| trk2 | cycles 12 to 19 |
| up2[k], dn2[k] | decision edge (cycle 6 - k) to rising edge of cycle 7 |
| cmp2 | cycles 0 to 6 |
| dvalid | cycle 7, from the second frame after reset |

Decisions are read as `dec === 1'b1`, so an unknown or mid-level latch output counts as 0.

## Output code

dout and dvalid update at the rising edge of cycle 7, the same edge that reads the last stage-2 decision b0. The code is 32 S1 + D2 + 448 with S1 = 2 B1 - 15, clipped to 0 to 1023, where B1 is the stage-1 code of the previous frame. D2 is taken from up2, which still holds b6 to b1 at that edge, with b0 from the latch. The path from dec2 is short because b0 enters only bit 0 of the sum, which has no carry, and the clip limits depend only on bits 10 to 5. dout then holds for a full frame, and dvalid is high for cycle 7 only.

## Reset

rst_n resets every register at once and is released through two flip-flops. The second rising edge after the release starts cycle 0 of the first frame. In reset, and through that first cycle 0, trk1 and rst_amp are high and every other output is 0. The first frame converts a stage-1 sample but no valid stage-2 residue, so dvalid is first high in cycle 7 of the second frame (270 ns after the cycle-0 edge) and dout stays 0 until then.

## Test mode

test_en is read once a sample, at the rising edge of cycle 7. A sample in test mode keeps cmp1 low and takes test_code[k] in place of the decision at the edge of cycle 11 - k, so up1 and dn1 switch exactly as for a decided code. Its output, one frame later at the usual edge, is dout = {000, D2}. Changing test_en in the middle of a frame therefore affects only the next sample.

## d_cosim wrapper

`rtl/sar_ctrl_cosim.sv` has one 9-bit input port and two output ports, because the Icarus side of d_cosim carries at most 32 bits a port. The instance lists the outputs as one run of 36 nodes, `switch[24]` first and `code[0]` last. Nodes are listed from the left index down.

| Input node | Bit | Signal |
|---|---|---|
| 1 | in[8] | clk |
| 2 | in[7] | rst_n |
| 3 | in[6] | test_en |
| 4 to 7 | in[5:2] | test_code[3:0] |
| 8 | in[1] | dec1 |
| 9 | in[0] | dec2 |

| Output node | Bit | Signal |
|---|---|---|
| 1 | switch[24] | trk1 |
| 2 to 5 | switch[23:20] | up1[3:0] |
| 6 to 9 | switch[19:16] | dn1[3:0] |
| 10 | switch[15] | cmp1 |
| 11 | switch[14] | rst_amp |
| 12 | switch[13] | trk2 |
| 13 to 18 | switch[12:7] | up2[5:0] |
| 19 to 24 | switch[6:1] | dn2[5:0] |
| 25 | switch[0] | cmp2 |
| 26 to 35 | code[10:1] | dout[9:0] |
| 36 | code[0] | dvalid |

The converter runs (spice/control.spice) delay each output by the routed clock-to-output of the edge that launched it, from spice/logic_timing.spice (doc/notes/logic-flow.md), and the wrapper stops a run if an output moves on an edge that those delays do not cover. `benches/logic_cosim.sp` keeps its own fixed 0.45 ns. The input bridges switch at half the supply with 5 ps delays, and the output bridges swing 0 to vdd with 100 ps edges. A deck needs `build/logic/sar_ctrl_cosim.vvp` (`make logic`), and its path in `sim_args` must stay lower-case.

## Verification

| Bench | Run | Result |
|---|---|---|
| `rtl/tb_reset.sv` | `make logic-reset` | unknowns = 0 |
| `rtl/tb_sequence.sv` | `make logic-sequence` | failures = 0 over 98 codes, 40 of them clipped |
| `benches/logic_cosim.sp` | `signoff sim signoff/kobsar.toml logic_cosim --corner tt` | see below |
| `model/tb_logic.sv` | `make logic-bench` | failures = 0, around the noiseless model (doc/notes/model.md) |

The reset testbench drives the latch inputs with 0, 1, X and Z, switches test mode on and off, and asserts reset again in the middle of a frame. It looks at every output bit four times a half cycle. The sequence testbench checks every output in both halves of every cycle against the frame table, with random, all-one and all-zero decisions, and with test mode on for some frames.

The bring-up deck plays the decisions of a DC input 188 LSB above mid-scale (B1 = 1010, D2 = 1011100, ideal code 700) and switches test mode on for the third sample, with test_code = 0110.

| Figure | Value | Expected |
|---|---|---|
| code (second conversion) | 700 | 700 |
| b1 (up1 after cycle 11) | 10 | 10 |
| test_b1 | 6 | 6 |
| raw_code (test sample) | 92 | 92 |
| code_normal (after test mode) | 700 | 700 |
| first_valid_ns | 315.57 | 315.05 plus output delay |
| clock_to_output_ns | 0.52 | 0.45 plus bridge delays |
| trk1_ns, rst_amp_ns, trk2_ns | 65.0, 115.0, 80.0 | 65, 115, 80 |
| cmp1_ns, cmp2_ns | 40.0, 70.0 | 40, 70 |
| cmp1_test_max | 0 | 0 |
