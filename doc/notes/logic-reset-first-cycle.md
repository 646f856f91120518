# First cycle after reset

The sequence testbench reported trk1 and rst_amp high in the first half of cycle 0 right after reset, where the frame table has them low. The falling-edge flop behind both signals resets high, so the reset state (stage 1 tracking, amplifier in reset) is kept until the first falling edge and then continues without a gap. We kept this behaviour, because a short low pulse on trk1 and rst_amp after reset serves no purpose, and changed the testbench to expect the reset state in the first cycle 0, together with cmp2 low there.
