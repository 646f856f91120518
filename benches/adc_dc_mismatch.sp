kobsar DC conversion of eight inputs near the first-stage transitions, with device mismatch
.param mc_mm_switch=1
.include adc_dc.inc
.end
