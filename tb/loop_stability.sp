stimcal loop amplifier stability, loop broken between the amplifier output and Y
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include sg13g2_stdcell.spice
.include ../spice/bias.spice
.include ../spice/dac.spice
.include ../spice/cccs.spice
.include ../spice/level_up.spice
.include ../spice/dvdd_good.spice
.param vdd=3.3 vddl=1.2
.include dac_cccs.sp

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
