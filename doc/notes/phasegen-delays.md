# Phase generator steps too long

The first phase generator used long-channel delay inverters of 1 um, which put 1.1 to 2.9 ns
between its steps, against 0.3 to 1 ns. The stage-2 gate driver also rose in 0.78 ns into its
180 fF of PMOS gates. The delay inverters are now 0.6 um long, which gives 0.45 to 0.65 ns at tt,
0.32 to 0.7 ns at ff_hot and 0.57 to 1.24 ns at ss_cold, and the gate driver is a taper of three
inverters with edges of 0.17 ns at tt and 0.24 ns at ss_cold. The steps on the stage-2 side and the
end of amplification at ss_cold are still above 1 ns.

The delay steps were redrawn later, with the real loads in a bench of their own; see the note on the phase generator's steps.
