stage-2 bottom-plate switches: largest capacitor from vcm to the references, request at the routed clock-to-output, error at the comparator strobe
.options klu
.include supplies.inc

* CLOCK AND STROBE
* The comparator clock comes from the real clock buffer, enabled for this stage, and drives a comparator on
* the top plates, so the error is read when the strobe really rises.
vclk clk_s 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clk_s clk 50
ven en_s 0 {vdd}
ren en_s en 50
xclk clk en en clko ck1 ck2 vdd 0 clkbuf
xcmp ck2 topp topn outp outn vdd 0 strongarm

* CONTROL, AS THE ROUTED LOGIC GIVES IT
* The largest capacitor is asked up at the routed clock-to-output of the supply's corner after the edge at
* 10 ns reaches the logic, taken here as 0.3 ns after the clock source, which bounds the receiver's delay.
.include ../spice/logic_timing.spice
.param request = {10.3n + logic_rise}
vup up_s 0 pwl(0 0 {request} 0 {request + 0.1n} {vdd})
rup up_s up5 50
vzero zero_s 0 0
rzero zero_s z 50
rdn zero_s dn5 50

* SWITCHES AND BOTH ARRAYS, TOP PLATES FLOATING FROM VCM (64 units of 5 fF a side)
xsw up5 z z z z z dn5 z z z z z z bp5 bp4 bp3 bp2 bp1 bp0 bpd bn5 bn4 bn3 bn2 bn1 bn0 bnd vrefp vrefn vcm vdd 0 dacsw2
xdp topp bp5 bp4 bp3 bp2 bp1 bp0 bpd 0 cdac2
xdn topn bn5 bn4 bn3 bn2 bn1 bn0 bnd 0 cdac2
* 20 fF stands for the top-plate wiring
ctopp topp 0 20f
ctopn topn 0 20f

* The top plates float from vcm as they do after sampling; 1 GOhm to vcm gives them a DC level
* without moving them in the 20 ns of the run.
rtopp topp vcm 1g
rtopn topn vcm 1g

.tran 10p 20n
.control
run
* DAC error referred to the stage input, against the settled levels
let d5 = v(bp5) - v(bn5)
let d4 = v(bp4) - v(bn4)
let d3 = v(bp3) - v(bn3)
let d2 = v(bp2) - v(bn2)
let d1 = v(bp1) - v(bn1)
let d0 = v(bp0) - v(bn0)
let error = (32 * (d5 - 0.8) + 16 * d4 + 8 * d3 + 4 * d2 + 2 * d1 + d0) / 64 * 1000
meas tran supply avg v(vdd) from=0 to=1n
let half = supply / 2
meas tran t_clko when v(clko)=half rise=1 td=9n
meas tran t_request when v(up5)=half rise=1
* The error is read as the strobe starts to rise, at a tenth of the supply, before the comparator's tail
* turns on and kicks the top plates.
let start = supply / 10
meas tran t_strobe when v(ck2)=start rise=1 td=12n
meas tran dac_error_signed find error at=t_strobe
let window = (t_strobe - t_request) * 1e9
let request_delay = (t_request - t_clko) * 1e9
echo "request_ns = $&request_delay"
echo "window_ns = $&window"
let dac_error = abs(dac_error_signed)
echo "dac_error_mv = $&dac_error"

* BREAK BEFORE MAKE: BOTH VCM GATES OFF BEFORE EITHER REFERENCE GATE OPENS, AT HALF SUPPLY
meas tran t_vcm_n when v(xsw.mid5)=half fall=1
meas tran t_vcm_p when v(xsw.midb5)=half rise=1
meas tran t_ref_p when v(xsw.upb5)=half fall=1
meas tran t_ref_n when v(xsw.upn5)=half rise=1
let break = (min(t_ref_p, t_ref_n) - max(t_vcm_n, t_vcm_p)) * 1e9
echo "break_ns = $&break"
.endc
.end
