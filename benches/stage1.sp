kobsar first stage 1 mV past two transitions, with mismatch
.param mc_mm_switch=1
.include stage1.inc
.end
