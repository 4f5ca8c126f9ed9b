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
.param vdd=3.3 vddl=1.2
.include dac_cccs.sp

* LOOP BREAK
* The inductor closes the loop for the operating point and opens it for the AC run; the test signal
* enters at Y through the large capacitor, and the loop gain is the return at AMP.
Xcccs avdd 0 x vmid out amp y isrc isnk itail icasn icasp t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 rnd rndb cccs
Lbreak amp y 1T
Cinject y inject 1
Vinject inject 0 dc 0 ac 1

.control
ac dec 40 10 1g
let gain = -v(amp)/v(y)
let gain_db = db(gain)
let gain_deg = 180/pi*cph(gain)
meas ac unity_hz when gain_db=0 fall=1
meas ac phase_deg find gain_deg when gain_db=0 fall=1
meas ac low_gain_db find gain_db at=10
let margin = 180 + phase_deg
let unity_mhz = unity_hz/1e6
echo "phase_margin_deg = $&margin"
echo "unity_gain_mhz = $&unity_mhz"
echo "loop_gain_db = $&low_gain_db"
.endc
.end
