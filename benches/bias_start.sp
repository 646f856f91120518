bias reference start-up from a 1 us supply ramp
.options klu
vsup vdd_s 0 pwl(0 0 1u {vdd})
rsup vdd_s vdd 1
csup vdd 0 100p
xbias ibias vdd 0 bias
* load matched to the core diode's current density, two 4/1 devices for 10 uA
vmeas ibias load 0
xload1 load load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload2 load load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* a 0.2 uA step into the load after start-up gives its gm
istep 0 load pwl(0 0 6u 0 6.01u 0.2u)
.tran 2n 7u
.control
run
meas tran i_final avg i(vmeas) from=5.5u to=6u
meas tran v_before avg v(load) from=5.8u to=6u
meas tran v_after avg v(load) from=6.8u to=7u
let band = 0.99 * i_final
meas tran t_in when i(vmeas)=band cross=LAST
let start = (t_in - 0.9u) * 1e6
let current = i_final * 1e6
let transconductance = 0.2u / (v_after - v_before) * 1e6
echo "start_us = $&start"
echo "i_ua = $&current"
echo "gm_us = $&transconductance"
.endc
.end
