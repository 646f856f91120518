kobsar DC conversion of eight inputs near the first-stage transitions
.include adc_dc.inc
.end
