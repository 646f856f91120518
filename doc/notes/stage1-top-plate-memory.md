# Stage-1 top-plate memory

The settling bench used to put four transmission gates on each stage-1 top plate and drive the
bottom plates from bench sources, while stage 1 itself has one gate a side. Replayed behind the real
stage 1 (bootstrap, dacsw1 through its control lines, phasegen and clkbuf), with one gate a side,
`amp_step` at ss_cold gave +0.79272 V for conversion A and -0.79159 V for conversion B, which tracks
right after A's amplification: 0.14 mV of memory at the input and a gain error of 1.05%.

The cause is the top-plate reset. At the start of tracking the bottom plates jump by up to 0.8 V, and
one lvt gate (about 6 kOhm at ss_cold) restores 1.3 pF of top plate with an 8 ns time constant, so
55 ns of tracking leave about 0.1% of the kick. Stage 1 now has four gates a side (2 ns), and the same
run gives +0.79571 V and -0.79571 V: no memory that the bench can see, and a gain error of 0.54%.
