stimcal loop amplifier stability, loop broken between the amplifier output and Y
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../spice/bias.spice
.include ../spice/dac.spice
.include ../spice/cccs.spice
.param vdd=3.3
.param code=0 trim=16 rnd=1

* SUPPLIES AND BENCH SOURCES
Vavdd avdd 0 {vdd}
Vvmid vmid_src 0 {vdd/2}
Rvmid vmid_src vmid 5
Ibias ibias 0 25u
Ribias ibias 0 1G
Vout out vmid 0

* GATE LINES
* The switch gates sit at the AVDD rails through a level shifter's output resistance, as the
* shifters hold them for a code. Without the shifters' latches the operating point has one solution.
.subckt gate_line LINE LINEB level=0
Vtrue true 0 {vdd*level}
Rtrue true LINE 500
Vcomplement complement 0 {vdd*(1-level)}
Rcomplement complement LINEB 500
.ends gate_line
Xp0 p0 pb0 gate_line level={code<0 ? floor((-code)/1)-2*floor((-code)/2) : 0}
Xp1 p1 pb1 gate_line level={code<0 ? floor((-code)/2)-2*floor((-code)/4) : 0}
Xp2 p2 pb2 gate_line level={code<0 ? floor((-code)/4)-2*floor((-code)/8) : 0}
Xp3 p3 pb3 gate_line level={code<0 ? floor((-code)/8)-2*floor((-code)/16) : 0}
Xp4 p4 pb4 gate_line level={code<0 ? floor((-code)/16)-2*floor((-code)/32) : 0}
Xp5 p5 pb5 gate_line level={code<0 ? floor((-code)/32)-2*floor((-code)/64) : 0}
Xn0 n0 nb0 gate_line level={code>0 ? floor((code)/1)-2*floor((code)/2) : 0}
Xn1 n1 nb1 gate_line level={code>0 ? floor((code)/2)-2*floor((code)/4) : 0}
Xn2 n2 nb2 gate_line level={code>0 ? floor((code)/4)-2*floor((code)/8) : 0}
Xn3 n3 nb3 gate_line level={code>0 ? floor((code)/8)-2*floor((code)/16) : 0}
Xn4 n4 nb4 gate_line level={code>0 ? floor((code)/16)-2*floor((code)/32) : 0}
Xn5 n5 nb5 gate_line level={code>0 ? floor((code)/32)-2*floor((code)/64) : 0}
Xt0 t0 tb0 gate_line level={floor((trim)/1)-2*floor((trim)/2)}
Xt1 t1 tb1 gate_line level={floor((trim)/2)-2*floor((trim)/4)}
Xt2 t2 tb2 gate_line level={floor((trim)/4)-2*floor((trim)/8)}
Xt3 t3 tb3 gate_line level={floor((trim)/8)-2*floor((trim)/16)}
Xt4 t4 tb4 gate_line level={floor((trim)/16)-2*floor((trim)/32)}
Xrnd rnd rndb gate_line level={rnd}

* BIAS AND DAC
Xbias avdd 0 pg pc isrc isnk itail icasn icasp bias
Xdac avdd 0 ibias pg pc x vmid p0 p1 p2 p3 p4 p5 pb0 pb1 pb2 pb3 pb4 pb5 n0 n1 n2 n3 n4 n5 nb0 nb1 nb2 nb3 nb4 nb5 dac
Cw_x x 0 30f
Cw_y y 0 20f

* LOOP BREAK
* Middlebrook's double injection at the amplifier output: a series voltage between AMP and Y and a
* shunt current into AMP, each in its own AC run, so that Y keeps its real load at every frequency.
.param va=1 ia=0
Xcccs avdd 0 x vmid out amp y isrc isnk itail icasn icasp t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 rnd rndb cccs
Vinj y amp dc 0 ac {va}
Iinj 0 amp dc 0 ac {ia}
.save v(amp) v(y) i(Vinj)

.control
ac dec 40 1k 1g
let tv = -v(amp)/v(y)
set voltage_plot = $curplot
let tv_re = real(tv)
let tv_im = imag(tv)

alterparam va = 0
alterparam ia = 1
reset
ac dec 40 1k 1g
let ti = -(i(Vinj) + 1)/i(Vinj)
let tv = {$voltage_plot}.tv_re + j({$voltage_plot}.tv_im)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=unity_hz
let phase_margin_deg = 180 + phase_deg
let unity_gain_mhz = unity_hz/1e6
let loop_gain_db = loop_db[0]
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_mhz = $&unity_gain_mhz"
echo "loop_gain_db = $&loop_gain_db"
.endc
.end
