residue amplifier in the converter's own amplification window behind the real first stage, one step of each sign

* The same two conversions as amp_step, each amplified for its 80 ns, so the run ends with the value that
* stage 2 samples from conversion B. The model takes its gain and time constant from it.
.param ta=150n tb=350n tend=550n
.include amp_replay.inc

.control
save v(xcore.tg2) v(xcore.xs2.bp5) v(xcore.xs2.bn5) v(ideal)
tran 0.1n 560n 0 0.2n
wrdata amp_replay.dat v(xcore.tg2) v(xcore.xs2.bp5) v(xcore.xs2.bn5) v(ideal)
.endc
.end
