comparator input-referred noise, from the input pair's noise over its integration time
* The StrongARM's input pair integrates its noise current on the drain nodes until the latch takes over,
* so its input-referred noise is the white density of the pair over twice the integration time. Both
* come from this deck: the density from .noise with the clock high and the drains held where they sit
* in mid integration, and the integration time from one decision, up to the first output leaving vdd.
.param vcm=0.8 drop=0.25

* SUPPLY
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1
cdec vdd 0 100p

* DIFFERENTIAL INPUT
vcmsrc vcm 0 {vcm}
vd ind 0 dc 0 ac 1
einp inp vcm ind 0 0.5
einn inn vcm ind 0 -0.5

* PAIR IN MID INTEGRATION
* The drains are held through zero-volt sources whose currents are summed into one output voltage.
vclk clk 0 {vdd}
xcmp clk inp inn outp outn vdd 0 strongarm
vdn dnhold 0 {vdd - drop}
vdp dphold 0 {vdd - drop}
vsensen dnhold xcmp.dn 0
vsensep dphold xcmp.dp 0
hdiff diff 0 ccvs vsensen 1k
hsum out diff ccvs vsensep -1k

* ONE DECISION
vclk2 clk2_s 0 pulse(0 {vdd} 1n 100p 100p 5n 20n)
rclk2 clk2_s clk2 50
xcmp2 clk2 inp2 inn2 outp2 outn2 vdd 0 strongarm
vinp2 inp2 0 {vcm + 0.5m}
vinn2 inn2 0 {vcm - 0.5m}
cloadp outp2 0 5f
cloadn outn2 0 5f

.control
noise v(out) vd dec 10 100meg 1g
setplot noise1
let density = mean(inoise_spectrum * inoise_spectrum)
tran 5p 4n
let half = v(vdd)[0] / 2
let start_level = 0.9 * v(vdd)[0]
meas tran t_clock when v(clk2)=half rise=1
meas tran t_latch when v(outn2)=start_level fall=1
let t_int = t_latch - t_clock
let noise_mv = sqrt(noise1.density / (2 * t_int)) * 1e3
echo "t_int_ns = $&t_int"
echo "noise_mv = $&noise_mv"
.endc
.end
