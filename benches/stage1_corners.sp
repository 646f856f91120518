kobsar first stage 1 mV past two transitions, nominal devices
.include stage1.inc
.end
