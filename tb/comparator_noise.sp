comparator input-referred noise estimate from the input pair at the decision instant

.lib cornerMOShv.lib mos_tt
.include ../spice/comparator.spice
.param vdd=3.3 vddl=1.2
* KLU breaks .noise, so this deck keeps to the Sparse solver.
.option sparse

* SUPPLIES AND INPUTS
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vddl}
Vcm inn 0 {vdd/2}
Vin inp inn dc 0 ac 1

* BIAS JUST AFTER THE CLOCK EDGE
* The tail is on while the four latch nodes still stand at AVDD, where the precharge left them.
* Sources on the inner nets hold them there, and the pair's drain currents flow out through them.
Vclk clk 0 {vdd}
Vdp avdd xdut.dp 0
Vdn avdd xdut.dn 0
Vop avdd xdut.op 0
Von avdd xdut.on 0

Xdut inp inn clk out avdd dvdd 0 comparator

* INTEGRATION WINDOW FROM A SECOND, FREE COMPARATOR
* The pair integrates from the clock edge until the latch PMOS turn on, when the common mode of OP
* and ON has fallen by about their threshold, taken as 0.7 V.
Vclkt clkt 0 pulse(0 {vdd} 100n 2n 2n 400n 1u)
Vint intp inn 0.5m
Xtr intp inn clkt outt avdd dvdd 0 comparator

* DIFFERENCE OF THE DRAIN CURRENTS, 1 V PER A
* Controlled sources carry no noise of their own, unlike a sense resistor.
Hp ip 0 Vdp 1
Hn idiff ip Vdn -1

.control
tran 0.1n 300n
let vdd = v(avdd)[0]
let clk_half = vdd/2
let latch_on = vdd - 0.7
let op_on = (v(xtr.op) + v(xtr.on))/2
meas tran t_edge WHEN v(clkt)=$&clk_half RISE=1
meas tran t_end WHEN op_on=$&latch_on FALL=1
let t_int = t_end - t_edge
let t_int_ns = 1e9*t_int
echo "integration_ns = $&t_int_ns"

* PAIR NOISE
op
let i_pair = i(vdp) + i(vdn)
let i_pair = 1e6*i_pair
echo "pair_current_ua = $&i_pair"
noise v(idiff) vin dec 20 1k 10G
setplot noise1
* An integrator over T passes noise with the square of sinc(pi f T).
let t_int = tran1.t_int
let weight = (sin(pi*frequency*t_int)/(pi*frequency*t_int))^2
let weighted = inoise_spectrum^2*weight
let noise_var = integ(weighted)
let noise_uv = 1e6*sqrt(noise_var[length(noise_var)-1])
echo "noise_uv = $&noise_uv"
.endc

.end
